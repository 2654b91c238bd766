# ports, in the schematic's order
proc subckt_ports {path cell} {
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set words {}
    set inside 0
    foreach line $lines {
        if {$inside && [regexp {^\+(.*)} $line - rest]} {
            lappend words {*}[regexp -all -inline {\S+} $rest]
        } elseif {$inside} {
            break
        } elseif {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)" $line - rest]} {
            set words [regexp -all -inline {\S+} $rest]
            set inside 1
        }
    }
    if {!$inside} {
        error "$path: no .subckt $cell"
    }
    return [lsearch -all -inline -not $words *=*]
}

# kit devices, drawn by the kit's PCells and kept in build/layout
proc kit_cell {device name params} {
    global kit
    file mkdir build/layout
    set tcl build/layout/$name.tcl
    if {[file exists $tcl]} {
        source $tcl
    }
    if {![info exists kit($name,params)] || $kit($name,params) ne $params
            || [file mtime $tcl] < [file mtime layout/pcell.py] || ![file exists build/layout/$name.gds]} {
        exec klayout -b -r layout/pcell.py -rd device=$device -rd name=$name -rd params=$params \
            -rd gds=build/layout/$name.gds -rd tcl=$tcl >@ stdout
        source $tcl
    }
}

# the top cell, with the kit's cells read as they are
proc open_top {cell kit_cells} {
    global top_cell
    set top_cell $cell
    cd build/layout
    locking disable
    drc off
    snap internal
    gds readonly true
    foreach name $kit_cells {
        gds read $name.gds
    }
    cellname create $cell
    load $cell
}

# geometry
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layers x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    foreach layer $layers {
        paint $layer
    }
}

# metals from level low to level high over one box, with the vias between
proc stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level <= $high} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        set inset [expr {$level == 5 ? 0.35 : $level == 6 ? 0.0 : 0.06}]
        rect via$level [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

proc text {name layer x y} {
    global labelled
    set labelled($name) 1
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
}

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
}

proc flattened {cell x y {orient 0}} {
    select cell [place $cell $x $y $orient]
    flatten -doinplace
    select clear
}

proc cell_box {cell} {
    load $cell
    select top cell
    set values [box values]
    global top_cell
    load $top_cell
    return $values
}

proc shifted {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# centre line of the top row of plates in a MIM block
proc mim_top_row {width count block} {
    global cap_space
    lassign [mim_plate $width $count] - - plate_l
    return [expr {[lindex $block 3] - ($plate_l + 1.2 + $cap_space) / 2.0 + $cap_space / 2.0}]
}

proc pin {nx name} {
    global kit
    return $kit(npn13G2_x$nx,$name)
}

# MIMs
# Magic's cap_cmim stops at 30 um, over which its metal6 rules want slots, so a
# larger MIM is drawn as plates in parallel, which LVS adds up by area. Magic
# writes a MIM's w and l in whole microns, so plates have whole-micron sides
# and the schematic's area to 0.3 %.
proc mim_plate {width {count 1}} {
    set area [expr {double($width) * $width * $count}]
    for {set side [expr {int(ceil($width / 30.0 - 1e-9)) * int(round(sqrt($count)))}]} {$side < 20} {incr side} {
        set best {}
        for {set a 2} {$a <= 30} {incr a} {
            set b [expr {int(round($area / ($side * $side * $a)))}]
            if {$b < $a || $b > 30} {
                continue
            }
            set error [expr {abs($side * $side * $a * $b / $area - 1.0)}]
            if {$best eq {} || $error < [lindex $best 2] - 1e-9
                    || ($error < [lindex $best 2] + 1e-9 && $b - $a < [lindex $best 1] - [lindex $best 0])} {
                set best [list $a $b $error]
            }
        }
        if {$best ne {} && [lindex $best 2] < 0.003} {
            return [list $side {*}[lrange $best 0 1]]
        }
    }
    error "no whole-micron plates for a MIM of side $width"
}

proc mim_size {width {count 1}} {
    global cap_space
    lassign [mim_plate $width $count] side plate_w plate_l
    return [list [expr {$side * ($plate_w + 1.2 + $cap_space) - $cap_space}] [expr {$side * ($plate_l + 1.2 + $cap_space) - $cap_space}]]
}

# count MIMs of side width as one block centred at x y, bottom plates joined on
# metal5; returns the block's box.
# Magic's full rules flag any metal6 that crosses a MIM's edge in a parent cell,
# the generator's own plate arrays too, so top plates are joined and reached
# through TopVia2 on topmetal2.
proc place_mim {width x y {count 1}} {
    global cap_space top_width
    lassign [mim_plate $width $count] side plate_w plate_l
    lassign [mim_size $width $count] size_x size_y
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $plate_w l $plate_l wmax 30 lmax 30 guard 0 doports 0]
    set pitch_x [expr {$plate_w + 1.2 + $cap_space}]
    set pitch_y [expr {$plate_l + 1.2 + $cap_space}]
    set left [expr {$x - $size_x / 2.0}]
    set bottom [expr {$y - $size_y / 2.0}]
    set via [expr {max(2.0, min(min($plate_w, $plate_l) / 2.0, 8.0)) / 2.0}]
    set half [expr {$top_width / 2.0}]
    for {set j 0} {$j < $side} {incr j} {
        set row [expr {$bottom + ($j + 0.5) * $pitch_y - $cap_space / 2.0}]
        for {set i 0} {$i < $side} {incr i} {
            set column [expr {$left + ($i + 0.5) * $pitch_x - $cap_space / 2.0}]
            flattened $cell $column $row
            rect {via6 m7} [expr {$column - $via}] [expr {$row - $via}] [expr {$column + $via}] [expr {$row + $via}]
        }
        rect m7 [expr {$left + 0.8}] [expr {$row - $half}] [expr {$left + $size_x - 0.8}] [expr {$row + $half}]
    }
    rect m5 $left $bottom [expr {$left + $size_x}] [expr {$bottom + $size_y}]
    rect m7 [expr {$x - $half}] [expr {$bottom + 0.8}] [expr {$x + $half}] [expr {$bottom + $size_y - 0.8}]
    return [list $left $bottom [expr {$left + $size_x}] [expr {$bottom + $size_y}]]
}

# resistors
proc resistor {kind width length} {
    return [magic::gencell_makecell sg13g2::$kind w $width l $length bar 0 guard 0 vias 0 doports 0]
}

proc resistor_length {kind width length} {
    lassign [cell_box [resistor $kind $width $length]] - bottom - top
    return [expr {$top - $bottom}]
}

# a resistor centred at x y along y, or along x when turned; returns the metal1
# boxes of its low and high heads (left and right when turned).
# Flattened, since the heads of a narrow one are under Metal1's area rule until wired.
proc place_resistor {kind width length x y {turned 0}} {
    set cell [resistor $kind $width $length]
    lassign [cell_box $cell] left bottom right top
    flattened $cell $x $y [expr {$turned ? 90 : 0}]
    set inset [expr {$width > 1.0 ? 0.1 : 0.02}]
    set heads {}
    foreach head [list [list $bottom 0.045 0.335] [list $top -0.335 -0.045]] {
        lassign $head end near far
        set y1 [expr {$end + $near}]
        set y2 [expr {$end + $far}]
        set x1 [expr {$left + $inset}]
        set x2 [expr {$right - $inset}]
        if {$turned} {
            # the two heads are alike, so the turn's sense does not matter
            lappend heads [list [expr {$x + $y1}] [expr {$y + $x1}] [expr {$x + $y2}] [expr {$y + $x2}]]
        } else {
            lappend heads [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
        }
    }
    return [lsort -real -index 0 [lsort -real -index 1 $heads]]
}

# a head widened away from the body into a metal1 pad
proc head_pad {head side length {width 0}} {
    lassign $head x1 y1 x2 y2
    if {$width > $x2 - $x1} {
        set middle [expr {($x1 + $x2) / 2.0}]
        set x1 [expr {$middle - $width / 2.0}]
        set x2 [expr {$middle + $width / 2.0}]
    }
    switch $side {
        up {set box [list $x1 $y1 $x2 [expr {$y2 + $length}]]}
        down {set box [list $x1 [expr {$y1 - $length}] $x2 $y2]}
        left {set box [list [expr {$x1 - $length}] $y1 $x2 $y2]}
        right {set box [list $x1 $y1 [expr {$x2 + $length}] $y2]}
    }
    rect m1 {*}$box
    return $box
}

# the outer part of a pad, clear of the head, for a via stack
proc pad_end {pad side length} {
    lassign $pad x1 y1 x2 y2
    switch $side {
        up {return [list $x1 [expr {$y2 - $length}] $x2 $y2]}
        down {return [list $x1 $y1 $x2 [expr {$y1 + $length}]]}
        left {return [list $x1 $y1 [expr {$x1 + $length}] $y2]}
        right {return [list [expr {$x2 - $length}] $y1 $x2 $y2]}
    }
}

# A kit MOS with its active's lower left at x y and its gate upright. Metal1 ears
# beyond the channel carry the vias, and with contact 1 a poly contact sits off the
# gate's top end. Returns the left and right ears and the contact's metal1.
proc mos {cell x y {contact 1}} {
    global kit
    place $cell $x $y
    lassign [shifted $kit($cell,left) $x $y] x1 y1 x2 y2
    set left [list [expr {$x1 - 0.62}] $y1 $x2 $y2]
    lassign [shifted $kit($cell,right) $x $y] x1 y1 x2 y2
    set right [list $x1 $y1 [expr {$x2 + 0.62}] $y2]
    rect m1 {*}$left
    rect m1 {*}$right
    if {!$contact} {
        return [list $left $right {}]
    }
    lassign [shifted $kit($cell,gate) $x $y] x1 y1 x2 y2
    set middle [expr {($x1 + $x2) / 2.0}]
    set contact_y [expr {$y2 + 0.42}]
    rect poly $x1 [expr {$y2 - 0.08}] $x2 $contact_y
    rect poly [expr {$middle - 0.15}] [expr {$contact_y - 0.15}] [expr {$middle + 0.15}] [expr {$contact_y + 0.15}]
    set gate [list [expr {$middle - 0.15}] [expr {$contact_y - 0.13}] [expr {$middle + 0.15}] [expr {$contact_y + 0.13}]]
    rect m1 {*}$gate
    rect pc [expr {$middle - 0.08}] [expr {$contact_y - 0.08}] [expr {$middle + 0.08}] [expr {$contact_y + 0.08}]
    return [list $left $right $gate]
}

# kit tap with its active's lower left at x y; returns its metal1
proc tap {cell x y} {
    global kit
    place $cell $x $y
    return [shifted $kit($cell,tie) $x $y]
}

# ports, numbered in the schematic's order, then the GDS
proc write_top {ports} {
    global top_cell labelled
    set order 1
    foreach name $ports {
        if {![info exists labelled($name)]} {
            puts "$top_cell: port $name has no label"
            quit -noprompt
        }
        findlabel $name
        port make $order
        incr order
    }

    select top cell
    lassign [box size] width height
    puts [format "%s: %.2f x %.2f um, %.0f um2" $top_cell $width $height [expr {$width * $height}]]
    writeall force
    gds write $top_cell.gds
    puts "$top_cell written"
}
