# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lna_ref.tcl
# from the project's root; reads the devices and ports from build/xschem/lna_ref.spice, writes build/layout/lna_ref.gds

source layout/common.tcl
set netlist build/xschem/lna_ref.spice
set ports [subckt_ports $netlist lna_ref]

# devices of the subcircuit, each a dict of name, nodes, model and parameters
proc subckt_devices {path cell} {
    set file [open $path]
    set text [regsub -all {\n\+} [read $file] " "]
    close $file
    set devices {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            return $devices
        } elseif {$inside && [regexp -nocase {^x} $line]} {
            set words [regexp -all -inline {\S+} $line]
            set params [dict create]
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {[regexp {^([^=]+)=(.*)$} $word - key value]} {
                    dict set params [string tolower $key] $value
                } else {
                    lappend nodes $word
                }
            }
            lappend devices [dict create name [string tolower [lindex $words 0]] \
                                 model [lindex $nodes end] nodes [lrange $nodes 0 end-1] params $params]
        }
    }
    error "$path: no whole .subckt $cell"
}

# a SPICE value in um
proc microns {value} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^([-+0-9.e]+?)([fpnum])$} $value - number suffix]} {
        set value [expr {$number * [dict get $scale [string tolower $suffix]]}]
    }
    return [expr {round($value * 1e9) / 1e3}]
}

set devices [subckt_devices $netlist lna_ref]
foreach device $devices {
    set nodes([dict get $device name]) [dict get $device nodes]
}
proc devices_of {models} {
    global devices
    set found {}
    foreach device $devices {
        if {[dict get $device model] in $models} {
            lappend found $device
        }
    }
    return $found
}

# floorplan, um
set unit_fingers 20
set device_gap 1.0
set row_gap 1.5
set track_pitch 1.0
set tie_gap 2.0
set strap_width 1.0
set strap_space 0.6
set column_gap 2.0
set spine_width 1.2
set npn_columns 6
set mirror_columns 2
set riser_pitch 1.0
set cap_space 2.0
set top_width 2.0

# kit devices
# The MOS devices are drawn as units of at most unit_fingers fingers, so the output
# mirrors fold into rows; LVS adds the units up.
set kit_cells {}
set mos_kinds {sg13_lv_nmos nmos sg13_lv_pmos pmos sg13_hv_nmos nmosHV sg13_hv_pmos pmosHV}
foreach device [devices_of [dict keys $mos_kinds]] {
    set params [dict get $device params]
    set fingers [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
    set units [expr {int(ceil(double($fingers) / $unit_fingers))}]
    while {$fingers % $units} {
        incr units
    }
    set unit_ng [expr {$fingers / $units}]
    set finger_w [expr {[microns [dict get $params w]] / $fingers}]
    set length [microns [dict get $params l]]
    set kind [dict get $mos_kinds [dict get $device model]]
    set cell [string map {. p} [format "%s_w%g_l%g_ng%d" $kind $finger_w $length $unit_ng]]
    if {$cell ni $kit_cells} {
        kit_cell $kind $cell [format "w=%gu,l=%gu,ng=%d" [expr {$finger_w * $unit_ng}] $length $unit_ng]
        lappend kit_cells $cell
    }
    set mos([dict get $device name]) [list $cell $units]
}
set npn_cells {}
foreach device [devices_of npn13G2] {
    set nx [dict get $device params nx]
    if {"npn13G2_x$nx" ni $kit_cells} {
        kit_cell npn13G2 npn13G2_x$nx Nx=$nx
        lappend kit_cells npn13G2_x$nx
        lappend npn_cells npn13G2_x$nx
    }
}
set npn_cell [lindex $npn_cells 0]
if {[llength $npn_cells] != 1} {
    error "$netlist: the delta-VBE groups must use one npn13G2 size, not $npn_cells"
}
lassign $kit($npn_cell,E) emitter_left - emitter_right -
kit_cell ptap1 ptap1_tie [format "w=%.2fu,l=1u" [expr {$emitter_right - $emitter_left + 0.32}]]
lappend kit_cells ptap1_tie

# channels
# Every inner net runs on a metal3 track of a channel between two rows. A row below
# the channel reaches it on metal2 stubs, a row above on metal4 stubs, so the two
# rows never cross. Tracks are drawn last, over the span of their stubs.
set stubs {}
proc channel {name bottom nets} {
    global track_pitch channels
    set index 0
    foreach net $nets {
        dict set channels $name $net y [expr {$bottom + 0.75 + $index * $track_pitch}]
        dict set channels $name $net xs {}
        incr index
    }
    return [expr {$bottom + 0.5 + $index * $track_pitch}]
}

proc track_y {name net} {
    global channels
    if {![dict exists $channels $name $net]} {
        error "net $net has no track in channel $name"
    }
    return [dict get $channels $name $net y]
}

proc reach {name net x1 x2} {
    global channels
    dict set channels $name $net xs [concat [dict get $channels $name $net xs] $x1 $x2]
}

# a stub from box (on metal level) to the net's track, from below on metal2 or from above on metal4
proc stub {name net box level from} {
    lassign $box x1 y1 x2 y2
    set y [track_y $name $net]
    set metal [expr {$from eq "below" ? 2 : 4}]
    if {$level < $metal} {
        stack $level $metal $x1 $y1 $x2 $y2
    }
    global stubs
    foreach other $stubs {
        lassign $other other_net other_from ox1 oy1 ox2 oy2
        if {$other_net ne $net && $other_from eq $from && $x1 < $ox2 + 0.3 && $ox1 < $x2 + 0.3
                && min($y1, $y) < max($oy1, $oy2) && min($oy1, $oy2) < max($y1, $y)} {
            error "stub of $net at $x1 $y1 meets the stub of $other_net at $ox1 $oy1"
        }
    }
    lappend stubs [list $net $from $x1 $y1 $x2 $y]
    if {$from eq "below"} {
        rect m2 $x1 $y1 $x2 [expr {$y + 0.25}]
        stack 2 3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    } else {
        rect m4 $x1 [expr {$y - 0.25}] $x2 $y2
        stack 3 4 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    }
    reach $name $net $x1 $x2
}

proc draw_tracks {} {
    global channels
    dict for {name nets} $channels {
        dict for {net track} $nets {
            set xs [dict get $track xs]
            if {![llength $xs]} {
                continue
            }
            set y [dict get $track y]
            rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 1.5}] [expr {$y - 0.25}] [tcl::mathfunc::max {*}$xs] [expr {$y + 0.25}]
        }
    }
}

# MOS units
# a box given from the active's lower left, turned over when the channel is below
proc framed {frame box} {
    lassign $frame x y width side
    lassign $box x1 y1 x2 y2
    if {$side eq "up"} {
        return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    }
    return [list [expr {$x + $x1}] [expr {$y + $width - $y2}] [expr {$x + $x2}] [expr {$y + $width - $y1}]]
}

# A kit MOS of one or more fingers with its active's lower left at x y, the gates
# toward the channel (side up or down). Sources, the even columns, join on a metal1
# bar on the far side, drains on a metal2 bar across the middle, gates on a poly bar
# on the near side with a metal1 line over its contacts. Returns the source bar and
# the tap boxes of source, drain and gate.
proc mos_unit {cell x y side} {
    global kit
    place $cell $x $y
    set columns $kit($cell,columns)
    set gates $kit($cell,gates)
    lassign [lindex $columns 0] - width_bottom - width_top
    set width [expr {$width_top - $width_bottom}]
    set right [lindex $columns end 2]
    lassign [lindex $gates 0] - gate_bottom - gate_top
    set near [expr {$side eq "up" ? $gate_top - $width : -$gate_bottom}]

    set frame [list $x $y $width $side]

    # gates
    set contact_y [expr {$width + $near + 0.43}]
    set first_gate [lindex $gates 0 0]
    set last_gate [lindex $gates end 2]
    foreach gate $gates {
        lassign $gate x1 - x2 -
        rect poly {*}[framed $frame [list $x1 [expr {$width + $near - 0.08}] $x2 [expr {$contact_y + 0.17}]]]
        set middle [expr {($x1 + $x2) / 2.0}]
        rect pc {*}[framed $frame [list [expr {$middle - 0.08}] [expr {$contact_y - 0.08}] [expr {$middle + 0.08}] [expr {$contact_y + 0.08}]]]
    }
    rect poly {*}[framed $frame [list $first_gate [expr {$contact_y - 0.17}] $last_gate [expr {$contact_y + 0.17}]]]
    set first_middle [expr {([lindex $gates 0 0] + [lindex $gates 0 2]) / 2.0}]
    rect m1 {*}[framed $frame [list [expr {$first_middle - 0.15}] [expr {$contact_y - 0.13}] [expr {$right + 1.2}] [expr {$contact_y + 0.13}]]]
    set gate_tap [framed $frame [list [expr {$right + 0.7}] [expr {$contact_y - 0.25}] [expr {$right + 1.2}] [expr {$contact_y + 0.25}]]]
    rect m1 {*}$gate_tap

    # sources
    set index 0
    foreach column $columns {
        lassign $column x1 - x2 -
        if {$index % 2 == 0} {
            rect m1 {*}[framed $frame [list $x1 -0.9 $x2 0.1]]
            set last_source $x2
        }
        incr index
    }
    set source [framed $frame [list -1.2 -1.2 $last_source -0.7]]
    rect m1 {*}$source
    set source_tap [framed $frame {-1.2 -1.2 -0.7 -0.7}]

    # drains
    set middle_y [expr {$width / 2.0}]
    set index 0
    set drains {}
    foreach column $columns {
        lassign $column x1 - x2 -
        if {$index % 2 == 1} {
            set middle [expr {($x1 + $x2) / 2.0}]
            set pad [framed $frame [list [expr {$middle - 0.25}] [expr {$middle_y - 0.25}] [expr {$middle + 0.25}] [expr {$middle_y + 0.25}]]]
            stack 1 2 {*}$pad
            lappend drains $pad
        }
        incr index
    }
    rect m2 [lindex $drains 0 0] [lindex $drains 0 1] [lindex $drains end 2] [lindex $drains end 3]
    set drain_tap [lindex $drains [expr {[llength $drains] / 2}]]

    return [list $source $source_tap $drain_tap $gate_tap]
}

# the width a unit takes in its row, with its source and gate taps
proc unit_width {cell} {
    global kit device_gap
    return [expr {[lindex $kit($cell,columns) end 2] + 2.4 + $device_gap}]
}

# A row of MOS units from x, the channel above (side up) or below (down), the
# active's near edge at near_y. The source bar of a unit whose source is the
# row's rail is joined to the rail at rail_y; every other terminal gets a stub.
# Returns the row's right end.
proc mos_row {units x near_y side channel_name rail rail_y} {
    global kit nodes
    set from [expr {$side eq "up" ? "below" : "above"}]
    foreach unit $units {
        lassign $unit name cell
        lassign $nodes($name) drain gate source -
        lassign [lindex $kit($cell,columns) 0] - - - width
        set unit_x [expr {$x + 1.2}]
        set unit_y [expr {$side eq "up" ? $near_y - $width : $near_y}]
        lassign [mos_unit $cell $unit_x $unit_y $side] source_bar source_tap drain_tap gate_tap
        if {$source eq $rail} {
            lassign $source_bar x1 y1 x2 y2
            if {$side eq "up"} {
                rect m1 $x1 $rail_y $x2 $y2
            } else {
                rect m1 $x1 $y1 $x2 $rail_y
            }
        } else {
            stub $channel_name $source $source_tap 1 $from
        }
        stub $channel_name $drain $drain_tap 2 $from
        stub $channel_name $gate $gate_tap 1 $from
        set x [expr {$x + [unit_width $cell]}]
    }
    return $x
}

proc units_of {names} {
    global mos
    set units {}
    foreach name $names {
        lassign $mos($name) cell count
        for {set i 0} {$i < $count} {incr i} {
            lappend units [list $name $cell]
        }
    }
    return $units
}

proc row_width {units} {
    set width 0
    foreach unit $units {
        set width [expr {$width + [unit_width [lindex $unit 1]]}]
    }
    return $width
}

# the far extent of a row's units beyond its near edge
proc row_depth {units} {
    global kit
    set depth 0
    foreach unit $units {
        set depth [expr {max($depth, [lindex $kit([lindex $unit 1],columns) 0 3] + 1.2)}]
    }
    return $depth
}

# device groups
set nmos_names {}
set pmos_names {}
set mirror_names {}
foreach device [devices_of [dict keys $mos_kinds]] {
    set name [dict get $device name]
    lassign [dict get $device nodes] drain
    if {[string match *nmos [dict get $device model]]} {
        lappend nmos_names $name
    } elseif {$drain in {iref1 iref2}} {
        lappend mirror_names $name
    } else {
        lappend pmos_names $name
    }
}
if {[llength $mirror_names] != 2} {
    error "$netlist: expected one PMOS output on each of iref1 and iref2, found $mirror_names"
}

# Output mirrors folded into rows of mirror_columns units on a checkerboard, so
# both outputs share one centroid. The core PMOS units fill rows of the same
# length in the netlist's order, the first row over channel 1.
set mirror_units {}
foreach name $mirror_names {
    lappend mirror_units [units_of $name]
}
set mirror_count [expr {[llength [lindex $mirror_units 0]] + [llength [lindex $mirror_units 1]]}]
set mirror_rows {}
set row {}
set taken {0 0}
for {set index 0} {$index < $mirror_count} {incr index} {
    set column [expr {$index % $mirror_columns}]
    set parity [expr {([llength $mirror_rows] + $column) % 2}]
    if {[lindex $taken $parity] >= [llength [lindex $mirror_units $parity]]} {
        set parity [expr {1 - $parity}]
    }
    lappend row [lindex $mirror_units $parity [lindex $taken $parity]]
    lset taken $parity [expr {[lindex $taken $parity] + 1}]
    if {[llength $row] == $mirror_columns || $index == $mirror_count - 1} {
        lappend mirror_rows $row
        set row {}
    }
}
set row_length 0
foreach row $mirror_rows {
    set row_length [expr {max($row_length, [row_width $row])}]
}

set core_rows {}
foreach unit [units_of $pmos_names] {
    set width [unit_width [lindex $unit 1]]
    set placed 0
    for {set index 0} {$index < [llength $core_rows]} {incr index} {
        if {[row_width [lindex $core_rows $index]] + $width <= $row_length + 1e-6} {
            lset core_rows $index [concat [lindex $core_rows $index] [list $unit]]
            set placed 1
            break
        }
    }
    if {!$placed} {
        lappend core_rows [list $unit]
    }
}
set units_n [units_of $nmos_names]

# rows above channel 1 in pairs around a channel of their own, rails between pairs
set units_1 [lindex $core_rows 0]
set upper_rows [concat [lrange $core_rows 1 end] $mirror_rows]
set pairs {}
for {set index 0} {$index < [llength $upper_rows]} {incr index 2} {
    lappend pairs [lrange $upper_rows $index [expr {$index + 1}]]
}

# substrate and well ties along the rows
set pmos_length $row_length
foreach row $core_rows {
    set pmos_length [expr {max($pmos_length, [row_width $row])}]
}
set nmos_length [row_width $units_n]
kit_cell ntap1 ntap1_rail [format "w=%.2fu,l=1u" $pmos_length]
kit_cell ptap1 ptap1_rail [format "w=%.2fu,l=1u" $nmos_length]
lappend kit_cells ntap1_rail ptap1_rail

open_top lna_ref $kit_cells

# the nets a channel carries: its rows' terminals but the supply
proc row_nets {rows} {
    global nodes
    set nets {}
    foreach row $rows {
        foreach unit $row {
            lassign $nodes([lindex $unit 0]) drain gate source
            lappend nets $drain $gate
            if {$source ne "vdd"} {
                lappend nets $source
            }
        }
    }
    return [lsort -unique $nets]
}

set upper_names [lsort -unique [lmap unit [join $upper_rows] {lindex $unit 0}]]
set inner {}
foreach device $devices {
    if {[dict get $device name] ni $upper_names} {
        lappend inner {*}[dict get $device nodes]
    }
}
set inner [lsort -unique [lsearch -all -inline -not -regexp $inner {^(vdd|gnd)$}]]
set pair_nets [lmap pair $pairs {row_nets $pair}]
set gnd_track 0
foreach name [concat $nmos_names $pmos_names] {
    lassign $nodes($name) drain gate
    if {"gnd" in [list $drain $gate]} {
        set gnd_track 1
    }
}
if {$gnd_track} {
    lappend inner gnd
}
set channel_1_top [channel 1 0 $inner]

# the near edge of a row beyond its gate lines
set gate_reach 0.9
proc ntap_rail {x y} {
    global kit
    place ntap1_rail $x $y
    return [shifted $kit(ntap1_rail,tie) $x $y]
}
lassign $kit(ntap1_rail,tie) - tie_bottom - tie_top

# first PMOS row over channel 1 under rail 1
set near_1 [expr {$channel_1_top + $row_gap + $gate_reach}]
set rail_1_y [expr {$near_1 + [row_depth $units_1] + 0.6 - $tie_bottom}]
set rail_1 [ntap_rail 0 $rail_1_y]
set rail_middle [expr {([lindex $rail_1 1] + [lindex $rail_1 3]) / 2.0}]
mos_row $units_1 0 $near_1 down 1 vdd $rail_middle
set rails [list $rail_1]
set pmos_top [lindex $rail_1 3]

set channel_names {1}
set index 2
foreach pair $pairs nets $pair_nets {
    lassign $pair up down
    set near_up [expr {$pmos_top + 0.6 + [row_depth $up]}]
    set channel_bottom [expr {$near_up + $gate_reach + $row_gap}]
    set channel_top [channel $index $channel_bottom $nets]
    mos_row $up 0 $near_up up $index vdd $rail_middle
    set pmos_top [expr {$near_up + $gate_reach}]
    if {[llength $down]} {
        set near_down [expr {$channel_top + $row_gap + $gate_reach}]
        set rail_y [expr {$near_down + [row_depth $down] + 0.6 - $tie_bottom}]
        set rail [ntap_rail 0 $rail_y]
        set rail_middle [expr {([lindex $rail 1] + [lindex $rail 3]) / 2.0}]
        mos_row $down 0 $near_down down $index vdd $rail_middle
        lappend rails $rail
        set pmos_top [lindex $rail 3]
    }
    lappend channel_names $index
    incr index
}
rect nwell -1.0 [expr {$channel_1_top + $row_gap - 0.5}] [expr {$pmos_length + 1.0}] [expr {$pmos_top + 0.8}]

# rails joined on metal4 at the left edge
set rail_x -3.0
foreach rail $rails {
    lassign $rail x1 y1 x2 y2
    rect m1 $rail_x $y1 $x1 $y2
    stack 1 4 $rail_x $y1 [expr {$rail_x + 1.0}] $y2
}
rect m4 $rail_x [lindex $rails 0 1] [expr {$rail_x + 1.0}] [lindex $rails end 3]

# delta-VBE groups
# The npn13G2 units of both groups share a grid of columns, the smaller group
# nearest the centre. Each unit is diode-connected, its base and collector taken
# to its group's strap (the larger group's on the left of every column, the
# smaller one's on the right), its emitter up to the ground spine down the column's
# middle, with a substrate tie in every gap.
set group_nets {}
foreach device [devices_of npn13G2] {
    dict lappend group_nets [lindex [dict get $device nodes] 0] [dict get $device name]
}
set group_nets [lsort -stride 2 -index 1 -command {apply {{a b} {expr {[llength $b] - [llength $a]}}}} $group_nets]
lassign [dict keys $group_nets] outer_net inner_net
set inner_count [llength [dict get $group_nets $inner_net]]
set npn_count [llength [devices_of npn13G2]]
set npn_rows [expr {int(ceil(double($npn_count) / $npn_columns))}]
lassign $kit($npn_cell,box) box_left box_bottom box_right box_top
set npn_pitch [expr {$box_top - $box_bottom + $tie_gap}]
set column_pitch [expr {2 * ($strap_width + $strap_space) + $box_right - $box_left + $column_gap}]
set places {}
for {set column 0} {$column < $npn_columns} {incr column} {
    for {set row 0} {$row < $npn_rows} {incr row} {
        set dx [expr {($column - ($npn_columns - 1) / 2.0) * $column_pitch}]
        set dy [expr {($row - ($npn_rows - 1) / 2.0) * $npn_pitch}]
        lappend places [list $column $row [expr {hypot($dx, $dy)}]]
    }
}
set places [lsort -real -index 2 [lsort -integer -index 1 [lsort -integer -index 0 $places]]]
set npn_top [expr {-$row_gap - 0.5}]
set npn_bottom [expr {$npn_top - $npn_rows * $npn_pitch - $tie_gap}]
set first_x [expr {$strap_width + $strap_space - $box_left}]
set inner_columns {}
set index 0
foreach place $places {
    lassign $place column row
    if {$index >= $npn_count} {
        break
    }
    set net [expr {$index < $inner_count ? $inner_net : $outer_net}]
    set x [expr {$first_x + $column * $column_pitch}]
    set y [expr {$npn_top - $tie_gap - $box_top - $row * $npn_pitch}]
    place $npn_cell $x $y
    lassign [shifted $kit($npn_cell,B) $x $y] bx1 by1 bx2 by2
    lassign [shifted $kit($npn_cell,C) $x $y] cx1 cy1 cx2 cy2
    if {$net eq $outer_net} {
        set strap_x [expr {$x + $box_left - $strap_space}]
        rect m1 $strap_x [expr {$by1 - 0.5}] [expr {$bx1 + 0.3}] $by2
        rect m1 $strap_x $cy1 [expr {$cx1 + 0.3}] [expr {$cy2 + 0.5}]
    } else {
        set strap_x [expr {$x + $box_right + $strap_space}]
        rect m1 [expr {$bx2 - 0.3}] [expr {$by1 - 0.5}] $strap_x $by2
        rect m1 [expr {$cx2 - 0.3}] $cy1 $strap_x [expr {$cy2 + 0.5}]
        lappend inner_columns $column
    }
    lassign [shifted $kit($npn_cell,E) $x $y] x1 y1 x2 y2
    rect m3 $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect {m3 via3 m4} [expr {$x - $spine_width / 2.0}] [expr {$y1 + 0.1}] [expr {$x + $spine_width / 2.0}] [expr {$y2 - 0.1}]
    incr index
}
lassign $kit(ptap1_tie,tie) tie_left tie_bottom - tie_top
set half_spine [expr {$spine_width / 2.0}]
for {set column 0} {$column < $npn_columns} {incr column} {
    set x [expr {$first_x + $column * $column_pitch}]
    for {set row 0} {$row <= $npn_rows} {incr row} {
        set gap_top [expr {$npn_top - $row * $npn_pitch}]
        set tie_y [expr {$gap_top - $tie_gap / 2.0 - ($tie_top + $tie_bottom) / 2.0}]
        place ptap1_tie [expr {$x + $emitter_left - $tie_left}] $tie_y
        stack 1 4 [expr {$x - $half_spine}] [expr {$tie_y + $tie_bottom + 0.05}] [expr {$x + $half_spine}] [expr {$tie_y + $tie_top - 0.05}]
    }
    rect {m3 m4} [expr {$x - $half_spine}] [expr {$npn_bottom + 0.5}] [expr {$x + $half_spine}] [expr {$npn_top - 0.5}]
    set strap_top [expr {$npn_top - $tie_gap}]
    set strap_bottom [expr {$npn_bottom + $tie_gap}]
    set left [expr {$x + $box_left - $strap_space - $strap_width}]
    stack 1 3 $left $strap_bottom [expr {$left + $strap_width}] $strap_top
    stub 1 $outer_net [list $left [expr {$strap_top - 0.5}] [expr {$left + $strap_width}] $strap_top] 2 below
    if {$column in $inner_columns} {
        set right [expr {$x + $box_right + $strap_space}]
        stack 1 3 $right $strap_bottom [expr {$right + $strap_width}] $strap_top
        stub 1 $inner_net [list $right [expr {$strap_top - 0.5}] [expr {$right + $strap_width}] $strap_top] 2 below
    }
}
set npn_right [expr {$first_x + ($npn_columns - 1) * $column_pitch + $box_right + $strap_space + $strap_width}]

# resistors beside the groups in the netlist's order, both heads up to channel 1
set resistor_right [expr {$npn_right + 1.0}]
foreach resistor [devices_of {rppd rsil}] {
    set kind [dict get $resistor model]
    lassign [dict get $resistor nodes] high_net low_net
    set resistor_w [microns [dict get $resistor params w]]
    set resistor_l [microns [dict get $resistor params l]]
    set resistor_x [expr {$resistor_right + 2.0 + $resistor_w / 2.0}]
    set resistor_top [expr {-$row_gap - 1.0}]
    set resistor_y [expr {$resistor_top - [resistor_length $kind $resistor_w $resistor_l] / 2.0}]
    lassign [place_resistor $kind $resistor_w $resistor_l $resistor_x $resistor_y] low high
    set pad [head_pad $high up 0.6]
    stub 1 $high_net [pad_end $pad up 0.5] 1 below
    # the low head's stub passes the body on its left, clear of the high head's pad
    lassign [head_pad $low down 0.8] x1 y1 x2 y2
    rect m1 [expr {$x1 - 1.6}] $y1 $x1 [expr {$y1 + 0.5}]
    stub 1 $low_net [list [expr {$x1 - 1.6}] $y1 [expr {$x1 - 1.1}] [expr {$y1 + 0.5}]] 1 below
    set resistor_right [expr {$resistor_x + $resistor_w / 2.0 + 1.0}]
}

# NMOS row under channel 1 on its ground rail
set near_n [expr {-$row_gap - $gate_reach}]
set nmos_x [expr {$resistor_right + 1.0}]
lassign $kit(ptap1_rail,tie) - tie_bottom - tie_top
set ptap_y [expr {$near_n - [row_depth $units_n] - 0.6 - $tie_top}]
place ptap1_rail $nmos_x $ptap_y
set ground_rail [shifted $kit(ptap1_rail,tie) $nmos_x $ptap_y]
set ground_middle [expr {([lindex $ground_rail 1] + [lindex $ground_rail 3]) / 2.0}]
set nmos_right [mos_row $units_n $nmos_x $near_n up 1 gnd $ground_middle]
if {$gnd_track} {
    lassign $ground_rail x1 y1 x2 y2
    rect m1 $x2 $y1 [expr {$x2 + 1.5}] $y2
    stub 1 gnd [list [expr {$x2 + 0.5}] $y1 [expr {$x2 + 1.0}] $y2] 1 below
}

# ground bus on metal5 under everything, with the spines and the NMOS rail
set bus_top [expr {$npn_bottom - 1.0}]
set bus_bottom [expr {$bus_top - 3.0}]
lassign $ground_rail x1 y1 x2 y2
for {set x [expr {$x1 + 1.0}]} {$x + 2.0 < $x2} {set x [expr {$x + 20.0}]} {
    stack 1 5 $x $y1 [expr {$x + 2.0}] $y2
    rect m5 $x $bus_bottom [expr {$x + 2.0}] $y2
}
for {set column 0} {$column < $npn_columns} {incr column} {
    set x [expr {$first_x + $column * $column_pitch}]
    rect m4 [expr {$x - $half_spine}] $bus_bottom [expr {$x + $half_spine}] [expr {$npn_bottom + 1.0}]
    stack 4 5 [expr {$x - $half_spine}] $bus_bottom [expr {$x + $half_spine}] $bus_top
}
rect m5 0 $bus_bottom [expr {$x2 + 2.0}] $bus_top
set ground_right [expr {$x2 + 2.0}]

# Gate-line MIM under channel 1 right of the NMOS row. Its bottom plate is reached
# from rail 1 by a metal5 strap over the first row and channel 1, its top plate by
# a topmetal2 link to the gate line's riser.
set capacitor [lindex [devices_of cap_cmim] 0]
lassign [dict get $capacitor nodes] plate_net bottom_net
if {$bottom_net ne "vdd"} {
    error "$netlist: the gate-line MIM's bottom plate is drawn to vdd, not $bottom_net"
}
set capacitor_w [microns [dict get $capacitor params w]]
lassign [mim_size $capacitor_w] capacitor_size -
set capacitor_x [expr {max($nmos_right, $ground_right) + 3.0 + $capacitor_size / 2.0}]
set capacitor_y [expr {-$row_gap - 1.0 - $capacitor_size / 2.0}]
set plate [place_mim $capacitor_w $capacitor_x $capacitor_y]
lassign $rail_1 x1 y1 x2 y2
if {$capacitor_x + 1.0 > $x2} {
    rect m1 $x2 $y1 [expr {$capacitor_x + 1.0}] $y2
}
stack 1 5 [expr {$capacitor_x - 1.0}] $y1 [expr {$capacitor_x + 1.0}] $y2
rect m5 [expr {$capacitor_x - 1.0}] [lindex $plate 3] [expr {$capacitor_x + 1.0}] $y2

# risers
# A net on more than one channel, and the gate line, gets a metal4 riser right
# of the rows through all its tracks; the gate line's is the outermost, since
# its link needs a 2 um stack.
set right_edge [expr {max($pmos_length, $nmos_right, [lindex $plate 2]) + 1.5}]
set track_channels [dict create]
dict for {name nets} $channels {
    dict for {net track} $nets {
        if {[llength [dict get $track xs]]} {
            dict lappend track_channels $net $name
        }
    }
}
set risers {}
dict for {net names} $track_channels {
    if {[llength $names] > 1 && $net ne $plate_net} {
        lappend risers $net
    }
}
lappend risers $plate_net
set riser_x $right_edge
foreach net $risers {
    set ys {}
    foreach name [dict get $track_channels $net] {
        set y [track_y $name $net]
        lappend ys $y
        stack 3 4 $riser_x [expr {$y - 0.25}] [expr {$riser_x + 0.5}] [expr {$y + 0.25}]
        reach $name $net $riser_x [expr {$riser_x + 0.5}]
    }
    if {$net eq $plate_net} {
        lappend ys $capacitor_y
        rect m7 $capacitor_x [expr {$capacitor_y - 1.0}] [expr {$riser_x + 2.0}] [expr {$capacitor_y + 1.0}]
        stack 4 7 $riser_x [expr {$capacitor_y - 1.0}] [expr {$riser_x + 2.0}] [expr {$capacitor_y + 1.0}]
    }
    rect m4 $riser_x [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {$riser_x + 0.5}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    set riser_x [expr {$riser_x + $riser_pitch}]
}

draw_tracks

# labels: ports, and every inner net on its track for the benches' probes
dict for {name nets} $channels {
    dict for {net track} $nets {
        set xs [dict get $track xs]
        if {[llength $xs] && $net ne "gnd" && ![info exists labelled($net)]} {
            text $net m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.75}] [dict get $track y]
        }
    }
}
text vdd m1 [expr {[lindex $rail_1 0] + 1.0}] [expr {([lindex $rail_1 1] + [lindex $rail_1 3]) / 2.0}]
text gnd m5 1.0 [expr {($bus_bottom + $bus_top) / 2.0}]

write_top $ports
quit -noprompt
