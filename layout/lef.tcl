# CELL=lna_core magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lef.tcl
# the abstract of build/layout/$CELL: each port a pin on its own metal, every other metal an obstruction
set cell $env(CELL)
locking disable
gds readonly true
cd build/layout
load $cell
lef write $cell
quit -noprompt
