# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lef.tcl
# the abstract of build/layout/lna_core: each port a pin on its own metal, every other metal an obstruction
locking disable
gds readonly true
cd build/layout
load lna_core
lef write lna_core
quit -noprompt
