# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lna_core.tcl
# from the project's root; reads the ports from build/xschem/lna_core.spice, writes build/layout/lna_core.gds

source layout/common.tcl
set ports [subckt_ports build/xschem/lna_core.spice lna_core]

# stage and reference devices, npn13G2 Nx
set q1_count 5
set q2_count 6
set q1_nx 10
set q2_nx 10
set qr1_nx 2
set qr2_nx 1

# MIM sides, um
set cin_w 50
set cfb_w 30
set cfb_count 2
set c12_w 16
set cm_w 48
set cf_w 17
set cr1_w 30
set cr2_w 30
set cu_w 36
set cd_w 58
set cd_count 4
set cv_w 30
set cv_count 4

# resistor widths and lengths, um
set rfb_w 10
set rfb_l 0.96
set re_w 10
set re_l 2.2
set re_count 4
set rf_w 1
set rf_l 0.5
set rb1_w 2
set rb1_l 12.2
set rb1c_w 0.5
set rb1c_l 79
set r1_w 2
set r1_l 1.7
set rb2_w 1
set rb2_l 2
set rb2c_w 0.5
set rb2c_l 70
set re2_w 0.5
set re2_l 1.8
set rd_w 30
set rd_l 0.5
set rc1_w 10
set rc1_l 4.7
set rc2_w 20
set rc2_l 2

# enable inverter and reference switches, W and L in um
set switch_w 2
set inverter_n_w 0.5
set inverter_p_w 1
set gate_l 0.13

# floorplan, um
set tie_gap 2.0
set strap_width 3.0
set strap_space 0.6
set cap_space 2.0
set top_width 4.0
set spine_width 3.0
set rail_width 2.0
set bus_width 4.0
set feed_gap 20.0
set edge_gap 4.0

# kit devices
set kit_cells {}
foreach nx [lsort -unique -integer [list $q1_nx $q2_nx $qr1_nx $qr2_nx]] {
    kit_cell npn13G2 npn13G2_x$nx Nx=$nx
    lappend kit_cells npn13G2_x$nx
}
lassign $kit(npn13G2_x$q1_nx,E) emitter_left - emitter_right -
kit_cell ptap1 ptap1_tie [format "w=%.2fu,l=1u" [expr {$emitter_right - $emitter_left + 0.32}]]
lappend kit_cells ptap1_tie
foreach {device name width} [list nmos nmos_switch $switch_w nmos nmos_inverter $inverter_n_w pmos pmos_inverter $inverter_p_w] {
    kit_cell $device $name [format "w=%gu,l=%gu,ng=1" $width $gate_l]
    lappend kit_cells $name
}
# ntap1 draws nBuLay 0.48 um wider than its tap, and NBL.a wants 1 um of it
kit_cell ntap1 ntap1_well w=1u,l=1u
kit_cell ptap1 ptap1_mos w=1u,l=1u
lappend kit_cells ntap1_well ptap1_mos

open_top lna_core $kit_cells

# stage columns
# A column of count npn13G2 centred on y = 0, the reference device on top, a
# substrate tie in every gap, base and collector straps on either side, emitters
# on metal3 stripes joined by a metal4 spine, and the ties on two metal5 ground
# rails. The array col keeps its geometry.
proc column {name x count nx ref_nx} {
    upvar #0 $name col
    global kit tie_gap strap_width strap_space spine_width rail_width
    lassign $kit(npn13G2_x$nx,box) left bottom right top
    lassign [pin $nx E] emitter_left - emitter_right -
    lassign [pin $nx B] base_left base_bottom - base_top
    lassign [pin $nx C] collector_left collector_bottom collector_right collector_top
    set pitch [expr {$top - $bottom + $tie_gap}]
    set first [expr {-($top + $bottom) / 2.0 - ($count - 1) / 2.0 * $pitch}]
    set col(x) $x
    set col(origins) {}
    for {set i 0} {$i <= $count} {incr i} {
        set y [expr {$first + $i * $pitch}]
        place npn13G2_x[expr {$i < $count ? $nx : $ref_nx}] $x $y
        lappend col(origins) $y
    }

    # ties
    lassign $kit(ptap1_tie,tie) tie_left tie_bottom - tie_top
    for {set i 0} {$i <= $count + 1} {incr i} {
        set gap_bottom [expr {$first + $i * $pitch + $bottom - $tie_gap}]
        set tie_y [expr {$gap_bottom + $tie_gap / 2.0 - ($tie_top + $tie_bottom) / 2.0}]
        place ptap1_tie [expr {$x + $emitter_left - $tie_left}] $tie_y
        set y1 [expr {$tie_y + $tie_bottom + 0.05}]
        set y2 [expr {$tie_y + $tie_top - 0.05}]
        stack 1 5 [expr {$x + $emitter_left + 0.1}] $y1 [expr {$x + $emitter_left + $rail_width - 0.1}] $y2
        stack 1 5 [expr {$x + $emitter_right - $rail_width + 0.1}] $y1 [expr {$x + $emitter_right - 0.1}] $y2
    }
    set col(bottom) [expr {$first + $bottom - $tie_gap}]
    set col(top) [expr {$first + ($count + 1) * $pitch + $bottom}]
    set col(rails) [list [expr {$x + $emitter_left}] [expr {$x + $emitter_left + $rail_width}] \
                        [expr {$x + $emitter_right - $rail_width}] [expr {$x + $emitter_right}]]
    foreach {x1 x2} $col(rails) {
        rect m5 $x1 $col(bottom) $x2 $col(top)
    }

    # straps
    set strap_bottom [expr {$first + $bottom}]
    set strap_top [expr {$first + ($count - 1) * $pitch + $top}]
    set col(base) [list [expr {$x + $left - $strap_space - $strap_width}] $strap_bottom [expr {$x + $left - $strap_space}] $strap_top]
    set col(collector) [list [expr {$x + $right + $strap_space}] $strap_bottom [expr {$x + $right + $strap_space + $strap_width}] $strap_top]
    stack 1 3 {*}$col(base)
    stack 1 3 {*}$col(collector)

    # bars out to the straps, emitters up to the spine
    set spine_x [expr {$x + ($emitter_left + $emitter_right) / 2.0}]
    set col(spine) [list [expr {$spine_x - $spine_width / 2.0}] [expr {$spine_x + $spine_width / 2.0}]]
    for {set i 0} {$i < $count} {incr i} {
        set y [lindex $col(origins) $i]
        rect m1 [lindex $col(base) 2] [expr {$y + $base_bottom - 0.5}] [expr {$x + $base_left}] [expr {$y + $base_top}]
        rect m1 [expr {$x + $base_left}] [expr {$y + $base_bottom}] [expr {$x + $base_left + 0.3}] [expr {$y + $base_top}]
        rect m1 [expr {$x + $collector_right}] [expr {$y + $collector_bottom}] [lindex $col(collector) 0] [expr {$y + $collector_top + 0.5}]
        rect m1 [expr {$x + $collector_right - 0.3}] [expr {$y + $collector_bottom}] [expr {$x + $collector_right}] [expr {$y + $collector_top}]
        # The kit's collector line is 0.44 um of metal1 and gathers the whole device's current
        # toward the bar, over its rating, so line and bar are widened away from the emitter to
        # 2 um. Metal2 over the line would couple the collector to the emitter plate beside it.
        rect m1 [expr {$x + $collector_left}] [expr {$y + $collector_bottom}] [lindex $col(collector) 0] [expr {$y + $collector_bottom + 2.0}]
        lassign [shifted [pin $nx E] $x $y] x1 y1 x2 y2
        rect m3 $x1 $y1 $x2 $y2
        rect via2 [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
        rect {m3 via3 m4} [lindex $col(spine) 0] [expr {$y1 + 0.1}] [lindex $col(spine) 1] [expr {$y2 - 0.1}]
    }
    set first_e [lindex [shifted [pin $nx E] $x [lindex $col(origins) 0]] 1]
    set last_e [lindex [shifted [pin $nx E] $x [lindex $col(origins) [expr {$count - 1}]]] 3]
    rect {m3 m4} [lindex $col(spine) 0] $first_e [lindex $col(spine) 1] $last_e
    set col(spine_bottom) $first_e
}

proc reference_pin {name nx pin_name} {
    upvar #0 $name col
    return [shifted [pin $nx $pin_name] $col(x) [lindex $col(origins) end]]
}

# The reference device's base goes up on metal4 to the head of its resistor, its
# emitter through a resistor beside it to the right rail, and its collector out
# to the right; returns where the collector can rise.
proc reference {name nx base_x resistor_head kind width length} {
    upvar #0 $name col
    lassign [reference_pin $name $nx B] bx1 by1 bx2 by2
    lassign [reference_pin $name $nx C] cx1 cy1 cx2 cy2
    lassign [reference_pin $name $nx E] ex1 ey1 ex2 ey2
    set y [lindex $col(origins) end]

    rect m1 [expr {$base_x - 0.5}] [expr {$by1 - 0.5}] $bx1 $by2
    rect m1 $bx1 $by1 [expr {$bx1 + 0.3}] $by2
    stack 1 4 [expr {$base_x - 0.5}] [expr {$by1 - 1.0}] [expr {$base_x + 0.5}] $by2
    set pad [head_pad $resistor_head right 1.2 1.0]
    lassign [pad_end $pad right 1.0] px1 py1 px2 py2
    stack 1 4 $px1 $py1 $px2 $py2
    rect m4 [expr {$base_x - 0.5}] $by2 [expr {$base_x + 0.5}] $py2
    rect m4 [expr {$base_x - 0.5}] $py1 $px2 $py2

    set res_x [expr {[lindex $col(rails) 2] - 4.0}]
    lassign [place_resistor $kind $width $length $res_x [expr {$y - 1.4}]] low high
    set pad [head_pad $high up 0.8]
    lassign [pad_end $pad up 0.5] px1 py1 px2 py2
    stack 1 2 $px1 $py1 $px2 $py2
    rect m2 $ex1 [expr {$ey1 + 0.15}] $px2 $py2
    set pad [head_pad $low down 0.4]
    lassign $pad px1 py1 px2 py2
    rect m1 $px1 $py1 [lindex $col(rails) 3] [expr {$py1 + 0.6}]
    stack 1 5 [expr {[lindex $col(rails) 2] + 0.1}] $py1 [expr {[lindex $col(rails) 3] - 0.1}] [expr {$py1 + 0.6}]

    set rise [expr {$res_x + 2.0}]
    rect m1 [expr {$cx2 - 0.3}] $cy1 [expr {$rise + 1.0}] [expr {$cy2 + 0.5}]
    return [list $rise [expr {$cy2 + 0.5}]]
}

# floorplan, left to right on the feed line y = 0:
# C_FB, C_in, Q1, C_12, Q2, then C_M with C_F above it
lassign $kit(npn13G2_x$q1_nx,box) npn_left - - -
set half [expr {$top_width / 2.0}]
lassign [mim_size $cfb_w $cfb_count] cfb_size_x cfb_size_y
lassign [mim_size $cin_w] cin_size -
lassign [mim_size $c12_w] c12_size -
lassign [mim_size $cm_w] cm_size -
lassign [mim_size $cf_w] cf_size -

set cfb_plate [place_mim $cfb_w [expr {$cfb_size_x / 2.0}] 0 $cfb_count]
lassign $cfb_plate cfb_left cfb_bottom cfb_right cfb_top
set cin_x [expr {$cfb_right + 6.0 + $cin_size / 2.0}]
set cin_plate [place_mim $cin_w $cin_x 0]
set q1_x [expr {[lindex $cin_plate 2] + 4.0 + $strap_width + $strap_space - $npn_left}]
column q1 $q1_x $q1_count $q1_nx $qr1_nx
set c12_x [expr {[lindex $q1(collector) 2] + 5.0 + $c12_size / 2.0}]
set c12_plate [place_mim $c12_w $c12_x 0]
set q2_x [expr {[lindex $c12_plate 2] + 5.0 + $strap_width + $strap_space - $npn_left}]
column q2 $q2_x $q2_count $q2_nx $qr2_nx
lassign $q2(collector) - - c2_right -
set cm_x [expr {$c2_right + 5.0 + $cm_size / 2.0}]
set cm_plate [place_mim $cm_w $cm_x 0]
set cf_x [expr {$c2_right + 5.0 + $cf_size / 2.0}]
set cf_y [expr {[lindex $cm_plate 3] + $cap_space + $cf_size / 2.0}]
set cf_plate [place_mim $cf_w $cf_x $cf_y]

# b1: strap up to a topmetal2 feed over the tops of C_in and C_FB
lassign $q1(base) x1 - x2 -
stack 3 7 $x1 -$half $x2 $half
rect m7 [expr {($cfb_left + $cfb_right) / 2.0}] -$half $x2 $half

# c1: strap up to the top plate of C_12
lassign $q1(collector) x1 - x2 -
stack 3 7 $x1 -$half $x2 $half
rect m7 $x1 -$half $c12_x $half

# b2: bottom plate of C_12 across to the strap
lassign $q2(base) x1 - x2 -
stack 3 5 $x1 -$half $x2 $half
rect m5 [expr {[lindex $c12_plate 2] - 2.0}] -$half $x2 $half

# c2: strap up to the top plate of C_M; the bottom plate of C_F comes down
# beside the strap on metal5 to the same feed
lassign $q2(collector) x1 - x2 -
stack 3 7 $x1 -$half $x2 $half
rect m7 $x1 -$half $cm_x $half
set drop_x1 [expr {$x2 + 1.7}]
set drop_x2 [expr {$x2 + 3.7}]
stack 5 7 $drop_x1 -1.0 $drop_x2 1.0
rect m5 $drop_x1 -1.0 $drop_x2 [expr {[lindex $cf_plate 1] + 3.0}]
rect m5 $drop_x1 [expr {[lindex $cf_plate 1]}] [expr {[lindex $cf_plate 0] + 1.0}] [expr {[lindex $cf_plate 1] + 3.0}]

# out: bottom plate of C_M
lassign $cm_plate x1 y1 x2 y2
rect m5 [expr {$x2 - 1.0}] -$half [expr {$x2 + 4.0}] $half
set out_x [expr {$x2 + 2.0}]

# R_F from the b2 feed up to fm, fm on topmetal2 over Q2 to the top plate of C_F
set rf_x [expr {([lindex $c12_plate 2] + [lindex $q2(base) 0]) / 2.0}]
set rf_y [expr {$half + 2.5 + [resistor_length rppd $rf_w $rf_l] / 2.0}]
lassign [place_resistor rppd $rf_w $rf_l $rf_x $rf_y] low high
set pad [head_pad $low down [expr {[lindex $low 1] - $half + 1.5}] 2.0]
lassign [pad_end $pad down 2.0] x1 y1 x2 y2
stack 1 5 $x1 $y1 $x2 $y2
set pad [head_pad $high up 2.4 2.0]
lassign [pad_end $pad up 2.0] x1 y1 x2 y2
stack 1 7 $x1 $y1 $x2 $y2
rect m7 $x1 $y1 $x2 [expr {$cf_y + $half}]
rect m7 $x1 [expr {$cf_y - $half}] $cf_x [expr {$cf_y + $half}]

# R_FB from fbm down to the fb pin
set rfb_x [expr {$cfb_right - $rfb_w / 2.0 - 2.0}]
set rfb_y [expr {$cfb_bottom - 6.0}]
lassign [place_resistor rppd $rfb_w $rfb_l $rfb_x $rfb_y] low high
set pad [head_pad $high up [expr {$cfb_bottom - 0.3 - [lindex $high 3]}]]
lassign [pad_end $pad up 2.5] x1 y1 x2 y2
stack 1 5 $x1 $y1 $x2 $y2
rect m5 $x1 $y1 $x2 $cfb_bottom
set fb_pin [head_pad $low down 2.0]

# inb: bottom plate of C_in, out below it
lassign $cin_plate x1 y1 x2 y2
rect m5 [expr {$cin_x - $half}] [expr {$y1 - 4.0}] [expr {$cin_x + $half}] [expr {$y1 + 1.0}]
set inb_y [expr {$y1 - 2.0}]

# R_E: from the end of Q2's spine (e2) to ground, in parallel
set re_pitch [expr {$re_w + 1.5}]
set re_y [expr {$q2(bottom) - 3.0 - [resistor_length rppd $re_w $re_l] / 2.0}]
set spine_x [expr {([lindex $q2(spine) 0] + [lindex $q2(spine) 1]) / 2.0}]
set re_heads {}
for {set i 0} {$i < $re_count} {incr i} {
    set x [expr {$spine_x + ($i - ($re_count - 1) / 2.0) * $re_pitch}]
    lappend re_heads [place_resistor rppd $re_w $re_l $x $re_y]
}
set first [lindex $re_heads 0]
set last [lindex $re_heads end]
set e2_low [lindex $first 1 1]
rect m1 [lindex $first 1 0] $e2_low [lindex $last 1 2] [expr {$e2_low + 2.0}]
stack 1 4 [lindex $first 1 0] [expr {$e2_low + 0.5}] [lindex $last 1 2] [expr {$e2_low + 2.0}]
rect {m3 m4} [lindex $q2(spine) 0] [expr {$e2_low + 0.5}] [lindex $q2(spine) 1] $q2(spine_bottom)
set gnd_top [expr {[lindex $first 0 1] - 0.3}]
rect m1 [lindex $first 0 0] [expr {$gnd_top - 2.2}] [lindex $last 0 2] [lindex $first 0 3]

# bottom ground bus on metal5, with Q1's spine and both columns' rails
set bus_top [expr {min($gnd_top - 3.0, [lindex $fb_pin 1] - 3.0)}]
set bus_bottom [expr {$bus_top - $bus_width}]
foreach heads $re_heads {
    lassign [lindex $heads 0] x1 - x2 -
    stack 1 5 $x1 [expr {$gnd_top - 2.2}] $x2 $gnd_top
    rect m5 $x1 $bus_bottom $x2 $gnd_top
}
foreach name {q1 q2} {
    upvar #0 $name col
    foreach {x1 x2} $col(rails) {
        rect m5 $x1 $bus_bottom $x2 $col(bottom)
    }
}
rect m4 [lindex $q1(spine) 0] $bus_bottom [lindex $q1(spine) 1] $q1(spine_bottom)
stack 4 5 [lindex $q1(spine) 0] [expr {$bus_top - 2.0}] [lindex $q1(spine) 1] [expr {$bus_top + 1.0}]

# supply decoupling: C_D with R_D to ground, and C_U hung from the bus
lassign [mim_size $cd_w $cd_count] cd_size_x cd_size_y
set cd_top [expr {$bus_bottom - 9.0}]
set cd_y [expr {$cd_top - $cd_size_y / 2.0}]
set cd_x [expr {$cfb_left + $cd_size_x / 2.0}]
set cd_plate [place_mim $cd_w $cd_x $cd_y $cd_count]
rect m5 $cfb_left $cd_top [expr {$cfb_left + $cd_size_x}] [expr {$cd_top + 3.0}]
lassign [mim_size $cu_w] cu_size -
set cu_x [expr {$cfb_left + $cd_size_x + 6.0 + $cu_size / 2.0}]
set cu_y [expr {$bus_bottom + 0.5 - $cu_size / 2.0}]
set cu_plate [place_mim $cu_w $cu_x $cu_y]
rect m7 [expr {$cd_x - $half}] [expr {$cd_y - $half}] $cu_x [expr {$cd_y + $half}]
rect m7 [expr {$cu_x - $half}] [expr {$cd_y - $half}] [expr {$cu_x + $half}] $cu_y
set vdd_x [expr {$cfb_left + $cd_size_x + 3.0}]
lassign [place_resistor rppd $rd_w $rd_l $cd_x [expr {$cd_top + 5.5}]] low high
set pad [head_pad $low down 3.5]
lassign [pad_end $pad down 1.5] x1 y1 x2 y2
stack 1 5 $x1 $y1 $x2 $y2
set pad [head_pad $high up [expr {$bus_bottom + 2.0 - [lindex $high 3]}]]
lassign [pad_end $pad up 2.0] x1 y1 x2 y2
stack 1 5 $x1 $y1 $x2 $y2
set bus_left $cfb_left
# the C_V column keeps room for the feed resistors right of C_U, however narrow
# the row above it is
lassign [mim_size $cv_w $cv_count] cv_size -
set bus_right [expr {max([lindex $cm_plate 2] + 4.0, [lindex $cu_plate 2] + $feed_gap + $cv_size)}]
# the bus is doubled on metal4, its vias kept 1 um inside the edge where C_U and C_V1 hang
rect m4 $bus_left $bus_bottom $bus_right $bus_top
stack 4 5 $bus_left [expr {$bus_bottom + 1.0}] $bus_right $bus_top
rect m5 $bus_left $bus_bottom $bus_right $bus_top

# collector feeds: C_V1 hung from the bus at the right edge, C_V2 below it, bottom
# plates joined to the bus on metal5; R_C1 and R_C2 under C_U, fed from its spine
set cv_x [expr {$bus_right - $cv_size / 2.0}]
set cv1_y [expr {$bus_bottom + 0.5 - $cv_size / 2.0}]
set cv2_y [expr {$cv1_y - $cv_size - 3.0}]
set cv1_plate [place_mim $cv_w $cv_x $cv1_y $cv_count]
set cv2_plate [place_mim $cv_w $cv_x $cv2_y $cv_count]
rect m5 [lindex $cv2_plate 0] [lindex $cv2_plate 3] [lindex $cv2_plate 2] [lindex $cv1_plate 1]

proc collector_feed {width length x y spine_x vc_x} {
    global half
    lassign [place_resistor rppd $width $length $x $y 1] low high
    set pad [head_pad $low left 3.0]
    set low_end [pad_end $pad left 2.0]
    lassign $low_end x1 y1 x2 y2
    stack 1 7 $x1 $y1 $x2 $y2
    rect m7 [expr {$spine_x - $half}] [expr {$y - $half}] $x2 [expr {$y + $half}]
    set pad [head_pad $high right 3.0]
    set high_end [pad_end $pad right 2.0]
    lassign $high_end x1 y1 x2 y2
    stack 1 7 $x1 $y1 $x2 $y2
    rect m7 $x1 [expr {$y - $half}] $vc_x [expr {$y + $half}]
    return [list $low_end $high_end]
}
set rc_x [expr {([lindex $cu_plate 2] + [lindex $cv1_plate 0]) / 2.0}]
set rc1_y [expr {[lindex $cu_plate 1] - 12.0}]
rect m7 [expr {$cu_x - $half}] $cv2_y [expr {$cu_x + $half}] $cd_y
set rc1_stacks [collector_feed $rc1_w $rc1_l $rc_x $rc1_y $cu_x $cv_x]
set rc2_stacks [collector_feed $rc2_w $rc2_l $rc_x $cv2_y $cu_x $cv_x]

# top ground bus, with the rails up to it
set top_bus [expr {max($cfb_top, $q1(top), $q2(top), [lindex $cf_plate 3]) + 6.0}]
set iref1_y [expr {$top_bus - 2.0}]
set iref2_y [expr {$top_bus - 4.0}]
foreach name {q1 q2} {
    upvar #0 $name col
    foreach {x1 x2} $col(rails) {
        rect m5 $x1 $col(top) $x2 [expr {$top_bus + $bus_width}]
    }
}

# reference resistors in two rows over the top bus, each ending at its base
set row1_y [expr {$top_bus + $bus_width + 2.5}]
set row2_y [expr {$row1_y + 3.0}]
set r1b_x [expr {[lindex $q1(base) 2] - 1.5}]
set r2b_x [expr {[lindex $q2(base) 2] - 1.5}]
set rb1c_length [resistor_length rppd $rb1c_w $rb1c_l]
set rb2c_length [resistor_length rppd $rb2c_w $rb2c_l]
lassign [place_resistor rppd $rb1c_w $rb1c_l [expr {$r1b_x + 1.0 - $rb1c_length / 2.0}] $row1_y 1] rb1c_left rb1c_right
lassign [place_resistor rppd $rb2c_w $rb2c_l [expr {$r2b_x + 1.0 - $rb2c_length / 2.0}] $row2_y 1] rb2c_left rb2c_right
lassign [reference q1 $qr1_nx $r1b_x $rb1c_right rsil $r1_w $r1_l] c1_rise c1_top
lassign [reference q2 $qr2_nx $r2b_x $rb2c_right rppd $re2_w $re2_l] c2_rise c2_top

# ballast above an array's base strap, joined to the strap on metal1 and raised to
# the reference rail on metal level
proc ballast {base width length x level rail_y} {
    set y [expr {[lindex $base 3] + 0.5 + [resistor_length rppd $width $length] / 2.0}]
    lassign [place_resistor rppd $width $length $x $y] low high
    set pad [head_pad $low down [expr {[lindex $low 1] - [lindex $base 3] + 1.0}]]
    rect m1 [lindex $pad 0] [lindex $pad 1] [lindex $base 0] [expr {[lindex $pad 1] + 0.6}]
    set pad [head_pad $high up 1.0]
    lassign [pad_end $pad up 0.6] x1 y1 x2 y2
    stack 1 $level $x1 $y1 $x2 $y2
    rect m$level $x1 $y1 $x2 [expr {$rail_y + 0.5}]
}

# reference collector raised to its rail
proc riser {x top level rail_y} {
    stack 1 $level $x [expr {$top - 0.9}] [expr {$x + 1.0}] $top
    rect m$level $x [expr {$top - 0.9}] [expr {$x + 1.0}] [expr {$rail_y + 0.5}]
}

# iref1 on metal2: C_R1, R_B1C, R_B1 and Qr1's collector
lassign [mim_size $cr1_w] cr1_size -
set cr_y [expr {$top_bus + $bus_width - 0.5 + $cr1_size / 2.0}]
set cr1_x [expr {[lindex $rb1c_left 0] - 8.0 - $cr1_size / 2.0}]
set cr1_plate [place_mim $cr1_w $cr1_x $cr_y]
set tab_x [expr {[lindex $cr1_plate 2] + 1.0}]
rect m7 $cr1_x [expr {$cr_y - 1.0}] [expr {$tab_x + 2.0}] [expr {$cr_y + 1.0}]
stack 2 7 $tab_x [expr {$cr_y - 1.0}] [expr {$tab_x + 2.0}] [expr {$cr_y + 1.0}]
rect m2 $tab_x [expr {$iref1_y - 0.5}] [expr {$tab_x + 1.0}] $cr_y
set iref1_x [expr {$tab_x + 0.5}]

set pad [head_pad $rb1c_left left 1.2 1.0]
lassign [pad_end $pad left 1.0] x1 y1 x2 y2
stack 1 2 $x1 $y1 $x2 $y2
rect m2 $x1 [expr {$iref1_y - 0.5}] $x2 $y2

ballast $q1(base) $rb1_w $rb1_l [expr {[lindex $q1(base) 0] - 2.0}] 2 $iref1_y
riser $c1_rise $c1_top 2 $iref1_y
rect m2 $tab_x [expr {$iref1_y - 0.5}] [expr {$c1_rise + 1.0}] [expr {$iref1_y + 0.5}]

# iref2 on metal3: C_R2, R_B2C, R_B2 and Qr2's collector
set cr2_plate [place_mim $cr2_w $cm_x $cr_y]
set tab_x [expr {[lindex $cr2_plate 0] - 3.0}]
rect m7 $tab_x [expr {$cr_y - 1.0}] $cm_x [expr {$cr_y + 1.0}]
stack 3 7 $tab_x [expr {$cr_y - 1.0}] [expr {$tab_x + 2.0}] [expr {$cr_y + 1.0}]
rect m3 $tab_x [expr {$iref2_y - 0.5}] [expr {$tab_x + 1.0}] $cr_y
set iref2_x [expr {$tab_x + 0.5}]
set iref2_right [expr {$tab_x + 1.0}]

set pad [head_pad $rb2c_left left 1.2 1.0]
lassign [pad_end $pad left 1.0] x1 y1 x2 y2
stack 1 3 $x1 $y1 $x2 $y2
rect m3 $x1 [expr {$iref2_y - 0.5}] $x2 $y2
set iref2_left $x1

ballast $q2(base) $rb2_w $rb2_l $rf_x 3 $iref2_y
riser $c2_rise $c2_top 3 $iref2_y
rect m3 $iref2_left [expr {$iref2_y - 0.5}] $iref2_right [expr {$iref2_y + 0.5}]

rect m5 [expr {min([lindex $cr1_plate 0], $bus_left)}] $top_bus [expr {max([lindex $cr2_plate 2], $bus_right)}] [expr {$top_bus + $bus_width}]

# enable
# A reference switch at x, its ptap1 on side (left or right) away from the reference
# tab. The source ear and the tie drop on metal5 to the top bus, and the gate rises
# on metal1 to the gate line. Returns the drain ear and the ground's metal1.
proc reference_switch {x side} {
    global kit enable_y gate_line top_bus bus_width switch_w
    lassign $kit(nmos_switch,box) x1 - x2 -
    lassign [mos nmos_switch $x $enable_y] left right gate
    set tie_y [expr {$enable_y + ($switch_w - 1.0) / 2.0}]
    if {$side eq "right"} {
        set tie [tap ptap1_mos [expr {$x + $x2 + 1.2}] $tie_y]
        set drain $left
        set ground [list [lindex $right 0] [expr {$enable_y - 1.5}] [lindex $tie 2] [lindex $tie 3]]
    } else {
        set tie [tap ptap1_mos [expr {$x + $x1 - 2.2}] $tie_y]
        set drain $right
        set ground [list [lindex $tie 0] [expr {$enable_y - 1.5}] [lindex $left 2] [lindex $tie 3]]
    }
    lassign $ground gx1 gy1 gx2 gy2
    rect m1 $gx1 $gy1 $gx2 $gy2
    stack 1 5 $gx1 $gy1 $gx2 [expr {$gy1 + 1.2}]
    rect m5 $gx1 [expr {$top_bus + $bus_width - 0.5}] $gx2 [expr {$gy1 + 1.2}]
    lassign $gate - gate_bottom - -
    lassign $gate_line line_bottom line_top
    rect m1 [expr {$x + $x1}] $gate_bottom [expr {$x + $x2}] $line_top
    stack 1 3 [expr {$x + $x1}] $line_bottom [expr {$x + $x2}] $line_top
    return [list $drain $ground]
}

# Switch 1 sits right of C_R1's tab with the inverter beside it, and switch 2 left
# of C_R2's tab, all above the first resistor row. enb reaches both switch gates on
# a metal3 gate line, and en rises on metal2 to the top edge.
set enable_y [expr {$row1_y + 2.6}]
set gate_line [list [expr {$enable_y + $switch_w + 1.7}] [expr {$enable_y + $switch_w + 2.5}]]
set core_top [lindex $cr1_plate 3]

# switch 1, drain to iref1's tab on metal2
set switch1_x [expr {$iref1_x + 1.0 + 0.62 - [lindex $kit(nmos_switch,left) 0]}]
lassign [reference_switch $switch1_x right] drain switch1_ground
lassign $drain x1 - - -
stack 1 2 $x1 [expr {$enable_y + 0.6}] [expr {$x1 + 0.5}] [expr {$enable_y + 1.4}]
rect m2 [expr {$iref1_x - 0.5}] [expr {$enable_y + 0.6}] [expr {$x1 + 0.5}] [expr {$enable_y + 1.4}]

# switch 2, drain to iref2's tab on metal3
set switch2_x [expr {$iref2_x - 1.0 - 0.62 - [lindex $kit(nmos_switch,right) 2]}]
lassign [reference_switch $switch2_x left] drain -
lassign $drain - - x2 -
stack 1 3 [expr {$x2 - 0.5}] [expr {$enable_y + 0.6}] $x2 [expr {$enable_y + 1.4}]
rect m3 [expr {$x2 - 0.5}] [expr {$enable_y + 0.6}] [expr {$iref2_x + 0.5}] [expr {$enable_y + 1.4}]

lassign $gate_line line_bottom line_top
rect m3 $switch1_x $line_bottom [expr {$switch2_x + [lindex $kit(nmos_switch,box) 2]}] $line_top

# inverter: nmos source to switch 1's ground, pmos above it in its own well with
# an ntap1, the two gates on one poly
set inverter_x [expr {$switch1_x + 7.5}]
lassign [mos nmos_inverter $inverter_x $enable_y] source drain gate
rect m1 [lindex $switch1_ground 2] [lindex $source 1] [lindex $source 0] [lindex $source 3]
lassign $gate - contact_bottom - -
set pmos_y [expr {$contact_bottom + 0.88}]
lassign [mos pmos_inverter $inverter_x $pmos_y 0] supply -
lassign [shifted $kit(pmos_inverter,gate) $inverter_x $pmos_y] x1 y1 x2 -
rect poly $x1 [expr {$contact_bottom + 0.2}] $x2 [expr {$y1 + 0.08}]
tap ntap1_well [expr {$inverter_x - 2.3}] $pmos_y
rect nwell [expr {$inverter_x - 3.3}] [expr {$pmos_y - 0.7}] [expr {$inverter_x + 1.25}] [expr {$pmos_y + 1.9}]

# en from the gate contact
rect m1 [expr {$inverter_x - 0.6}] $contact_bottom [lindex $gate 2] [expr {$contact_bottom + 0.5}]
stack 1 2 [expr {$inverter_x - 0.6}] $contact_bottom [expr {$inverter_x - 0.1}] [expr {$contact_bottom + 0.5}]
rect m2 [expr {$inverter_x - 0.6}] $contact_bottom [expr {$inverter_x - 0.1}] $core_top

# enb from both drains
set enb_x [expr {$inverter_x + 0.95}]
rect m1 $enb_x $enable_y [lindex $drain 2] $line_top

# switch gates on enb
stack 1 3 $enb_x $line_bottom [expr {$enb_x + 0.8}] $line_top

# vdd: from C_D's top row of plates up the left edge on metal4, clear of C_FB,
# then under the top bus to the pmos source and the ntap1
set vdd_row [mim_top_row $cd_w $cd_count $cd_plate]
set edge_x [expr {$cfb_left - $edge_gap}]
set vdd_line [list [expr {$top_bus + 1.0}] [expr {$top_bus + 2.0}]]
set supply_x [expr {$inverter_x - 3.4}]
rect m7 $edge_x [expr {$vdd_row - $half}] [expr {$cfb_left + 2.0}] [expr {$vdd_row + $half}]
stack 4 7 $edge_x [expr {$vdd_row - 1.0}] [expr {$edge_x + 2.0}] [expr {$vdd_row + 1.0}]
rect m4 $edge_x $vdd_row [expr {$edge_x + 1.0}] [lindex $vdd_line 1]
rect m4 $edge_x [lindex $vdd_line 0] [expr {$supply_x + 1.0}] [lindex $vdd_line 1]
rect m4 $supply_x [lindex $vdd_line 0] [expr {$supply_x + 1.0}] [lindex $supply 3]
rect m1 $supply_x [lindex $supply 1] [lindex $supply 0] [lindex $supply 3]
stack 1 4 $supply_x [lindex $supply 1] [expr {$supply_x + 0.9}] [lindex $supply 3]

# port labels
proc strap_label {name col_name side} {
    upvar #0 $col_name col
    lassign $col($side) x1 y1 x2 y2
    text $name m2 [expr {$x1 + 0.02}] [expr {($y1 + $y2) / 2.0 + 4.0}]
}
text vdd m7 $vdd_x $cd_y
text gnd m5 [expr {$bus_left + 2.0}] [expr {$bus_bottom + 2.0}]
text iref1 m2 $iref1_x [expr {$iref1_y - 0.48}]
text iref2 m3 $iref2_x [expr {$iref2_y - 0.48}]
text inb m5 $cin_x $inb_y
text fb m1 [expr {([lindex $fb_pin 0] + [lindex $fb_pin 2]) / 2.0}] [expr {[lindex $fb_pin 1] + 0.5}]
strap_label c1 q1 collector
strap_label c2 q2 collector
text out m5 $out_x 0
text vc1 m7 $cv_x $cv1_y
text vc2 m7 $cv_x $cv2_y
text en m2 [expr {$inverter_x - 0.35}] [expr {$core_top - 0.5}]

# The benches probe b1, b2 and e2, so they are labelled in the top cell. They are not
# made ports, because Magic's LEF writer publishes every port as a pin.
strap_label b1 q1 base
strap_label b2 q2 base
text e2 m4 $spine_x [expr {$q2(bottom) + 1.0}]

# cross-sections of the high-current paths, read with the GDS by datasheet.electromigration:
# a line crosses the path on the layers that carry it, a box holds a via stack
set cuts [open lna_core.cuts w]
proc cut {kind name x1 y1 x2 y2 {layers {}}} {
    global cuts
    puts $cuts [string trimright [format "%s %s %.3f %.3f %.3f %.3f %s" $kind $name $x1 $y1 $x2 $y2 $layers]]
}
foreach {name nx} [list q1 $q1_nx q2 $q2_nx] {
    upvar #0 $name col
    lassign [pin $nx C] - collector_bottom collector_right -
    set x [expr {$col(x) + $collector_right}]
    set y [lindex $col(origins) 0]
    cut line ${name}_collector_device [expr {$x - 0.15}] [expr {$y + $collector_bottom - 0.1}] \
        [expr {$x - 0.15}] [expr {$y + $collector_bottom + 2.1}] {Metal1 Metal2}
    cut line ${name}_collector_device [expr {$x + 0.3}] [expr {$y + $collector_bottom - 0.1}] \
        [expr {$x + 0.3}] [expr {$y + $collector_bottom + 2.1}] {Metal1 Metal2}
    lassign $col(collector) x1 - x2 -
    cut line ${name}_collector_strap [expr {$x1 - 0.1}] [expr {$half + 1.0}] [expr {$x2 + 0.1}] [expr {$half + 1.0}] \
        {Metal1 Metal2 Metal3}
}
lassign $q1(spine) x1 x2
set y [expr {($q1(bottom) + $bus_top) / 2.0}]
cut line q1_emitter_spine [expr {$x1 - 0.1}] $y [expr {$x2 + 0.1}] $y {Metal3 Metal4}
lassign $q2(spine) x1 x2
set y [expr {($q2(bottom) + $e2_low + 2.0) / 2.0}]
cut line q2_emitter_spine [expr {$x1 - 0.1}] $y [expr {$x2 + 0.1}] $y {Metal3 Metal4}
cut line q2_emitter_bar [expr {$x2 + 1.0}] [expr {$e2_low - 0.1}] [expr {$x2 + 1.0}] [expr {$e2_low + 2.1}] \
    {Metal1 Metal2 Metal3 Metal4}
foreach name {rc1 rc2} {
    foreach box [set ${name}_stacks] {
        cut box ${name}_vias {*}$box
    }
}
cut line vdd_line $vdd_x [expr {$cd_y - $half - 0.1}] $vdd_x [expr {$cd_y + $half + 0.1}] TopMetal2
cut line gnd_bus [expr {$bus_left + 2.0}] [expr {$bus_bottom - 0.1}] [expr {$bus_left + 2.0}] [expr {$bus_top + 0.1}] \
    {Metal4 Metal5}
close $cuts

write_top $ports
quit -noprompt
