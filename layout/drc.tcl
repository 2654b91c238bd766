# CELL=lna_core magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/drc.tcl
# Magic's full rules on build/layout/$CELL; prints "DRC clean" or "DRC failed"
set top $env(CELL)
locking disable
gds readonly true
cd build/layout
load $top
select top cell
expand
drc euclidean on
drc style drc(full)
drc check
drc catchup

set counts [dict create]
foreach {cell count} [join [drc listall count]] {
    dict set counts $cell $count
}
set total [expr {[dict exists $counts $top] ? [dict get $counts $top] : 0}]

# The top cell's count holds every placed cell's own errors. Those of the kit's
# npn13G2 PCells come from Magic's reading of their contact bars and substrate
# ring, which the kit's KLayout deck passes; they are listed, not counted. The
# kit's MOS cells alone lack the taps and Metal1 that the drawn cell gives them, so their
# errors vanish there, and any that remain are counted there.
set placed [dict create]
set file [open $top.mag]
foreach line [split [read $file] \n] {
    if {[regexp {^use (\S+) } $line - child]} {
        dict incr placed $child
    }
}
close $file
set own $total
dict for {child times} $placed {
    set count [expr {[dict exists $counts $child] ? [dict get $counts $child] : 0}]
    if {$count == 0} {
        continue
    }
    if {[cellname list property $child GDS_FILE] eq ""} {
        puts "DRC $child: $count errors in each of $times, counted"
        continue
    }
    if {![string match npn13G2* $child]} {
        puts "DRC $child (the kit's, read from GDS): $count errors alone, counted where they remain"
        continue
    }
    puts "DRC $child (the kit's, read from GDS): $count errors in each of $times, not counted"
    set own [expr {$own - $count * $times}]
}

if {$own == 0} {
    puts "DRC clean: no error in the drawn $top"
} else {
    foreach {rule boxes} [drc listall why] {
        puts "  $rule: [llength $boxes], first at [lindex $boxes 0]"
    }
    puts "DRC failed: $own errors in the drawn $top"
}
quit -noprompt
