# ----------------------------------------------------------------------------
# lp_stage3.tcl  Magic drawing of the output stage
# ----------------------------------------------------------------------------

# Shapes take coordinate expressions, evaluated in the caller and snapped to
# the 5 nm grid, because sums of finger pitches pick up rounding errors.
proc lp_stage3_grid {value} {
    format %.3f [expr {round($value * 200) / 200.0}]
}

proc lp_stage3_rect {layer args} {
    rect $layer {*}[lmap value $args {lp_stage3_grid [uplevel 1 [list expr $value]]}]
}

proc lp_stage3_via {layer args} {
    via $layer {*}[lmap value $args {lp_stage3_grid [uplevel 1 [list expr $value]]}]
}

proc lp_stage3_pin {name index layer args} {
    pin $name $index $layer {*}[lmap value $args {lp_stage3_grid [uplevel 1 [list expr $value]]}]
}

# Moves a generated cell's lower-left corner and returns its new bounds.
proc lp_stage3_place {name x y} {
    select cell $name
    move to [lp_stage3_grid [uplevel 1 [list expr $x]]]um [lp_stage3_grid [uplevel 1 [list expr $y]]]um
    return [bounds $name]
}

proc draw_lp_stage3 {} {
    set fingers    102      ;# 100 RF fingers, one dummy, the copy
    set finger_w   1.6
    set pitch      0.48     ;# finger pitch of the generator at l 0.18
    set segments   12       ;# ten load segments and a dummy at each end
    set segment_l  9.29
    set segment_p  6.21     ;# 5.73 um segment and 0.48 um space
    set cc3_side   17.17
    set c2_unit    22.25    ;# two units of the 31.47 um square
    set rb3_l      0.96
    set rbl_l      11.6
    set source_w   12.0     ;# source strap, 1 um for each mA
    set load_w     4.0      ;# LD strap on metal2
    set plate_gap  1.5      ;# between MIM bottom plates

    # generator offsets
    set half       [expr {$finger_w / 2}]
    set pad_in     [expr {$half + 0.16}]    ;# gate contact metal1
    set pad_out    [expr {$half + 0.39}]
    set tap_in     [expr {$half + 0.7}]     ;# guard ring
    set tap_out    [expr {$half + 0.87}]
    set ring_gap   0.655                    ;# end strip centre to ring edge
    set well       0.18                     ;# pwell beyond the ring

    # ------------------------------------------------------------ placement
    set cc3 [device CC3 sky130_fd_pr__cap_mim_m3_1 0 0 w $cc3_side l $cc3_side]
    set c2 [device C2 sky130_fd_pr__cap_mim_m3_1 0 0 w $c2_unit l $c2_unit nx 2]
    set c2 [lp_stage3_place C2 {[lindex $cc3 2] + $plate_gap} 0]
    set c2_left [lindex $c2 0]
    set c2_top  [lindex $c2 3]
    set cc3 [lp_stage3_place CC3 0 {$c2_top - [lindex $cc3 3]}]

    set r4 [device R4 sky130_fd_pr__res_high_po_5p73 0 0 l $segment_l nx $segments]
    set xc [expr {[lindex $r4 2] / 2}]
    set r4_half [expr {[lindex $r4 3] / 2 - $well}]

    # RF fingers above the source strap, the load row on their guard ring
    set m3 [device XM3 sky130_fd_pr__nfet_01v8 0 0 w $finger_w l 0.18 nf $fingers guard 1]
    set strap_bottom [expr {$c2_top + 1.55}]
    set yd [expr {$strap_bottom + $source_w + $tap_in}]
    lp_stage3_place XM3 {$xc - [lindex $m3 2] / 2} {$yd - [lindex $m3 3] / 2}
    set yr [expr {$yd + $tap_in + $r4_half}]
    lp_stage3_place R4 0 {$yr - $r4_half - $well}
    set ring_left  [expr {$xc - $fingers * $pitch / 2 - $ring_gap}]
    set ring_right [expr {$xc + $fingers * $pitch / 2 + $ring_gap}]

    # gate resistor at the copy end, its ring clear of the shared tap line
    set rb3 [device RB3 sky130_fd_pr__res_high_po_1p41 0 0 l $rb3_l]
    set rb3_half [expr {[lindex $rb3 3] / 2 - $well}]
    set xb [expr {$ring_right + 1.955}]
    set yb [expr {$yd + $half + 0.3 - $rb3_half}]
    lp_stage3_place RB3 {$xb - 1.535} {$yb - $rb3_half - $well}

    # ICOPY leaves under the load row's right dummy
    set xk [expr {$xc + ($segments / 2.0 - 0.5) * $segment_p + 1.0}]
    set yk [expr {$strap_bottom + 7.8}]

    # bleed beside C2
    set rbl [device RBL sky130_fd_pr__res_high_po_1p41 0 0 l $rbl_l]
    set rbl_half [expr {[lindex $rbl 3] / 2 - $well}]
    set xl [expr {[lindex $c2 2] + 2.135}]
    set yl [expr {$c2_top - $rbl_half}]
    lp_stage3_place RBL {$xl - 1.535} {$yl - $rbl_half - $well}

    # Strip k runs from 0 to fingers. Odd fingers have their gate contact at
    # the bottom and even ones on top, so the count must stay even to keep
    # the copy's contact on top and the dummy's below.
    set strip0     [expr {$xc - $fingers * $pitch / 2}]
    set copy_strip [expr {$strip0 + $fingers * $pitch}]
    set copy_pad   [expr {$copy_strip - $pitch / 2}]
    set dummy_pad  [expr {$copy_pad - $pitch}]

    # ------------------------------------------------------------ gate
    # Both gate bars sit at contact level. The top one stops short of the
    # copy's contact and crosses it on metal2 to reach RB3.
    set link [expr {$ring_left - 1.3}]
    set bar_end [expr {$copy_pad - 0.445}]
    lp_stage3_rect m1 $link {$yd - $pad_out} {$dummy_pad - 2 * $pitch + 0.145} {$yd - $pad_in}
    lp_stage3_rect m1 $link {$yd + $pad_in} $bar_end {$yd + $half + 0.5}
    lp_stage3_rect m1 $link {$yd - $pad_out} {$link + 0.64} {$yd + $half + 0.5}

    set hop [expr {$yd + $pad_in + 0.32}]
    lp_stage3_via via1 {$bar_end - 0.26} {$yd + $pad_in} $bar_end $hop
    lp_stage3_rect m2 {$bar_end - 0.26} {$yd + $pad_in} {$xb + 0.32} $hop
    lp_stage3_rect m2 {$xb - 0.32} {$yd - 0.3} {$xb + 0.32} $hop
    lp_stage3_via via1 {$xb - 0.32} {$yd - 0.3} {$xb + 0.32} {$yd + 0.34}

    # down to the CC3 top plate
    foreach layer {via1 via2 via3} {
        lp_stage3_via $layer $link {$yd - 0.32} {$link + 0.64} {$yd + 0.32}
    }
    lp_stage3_rect m4 $link {$c2_top - 1.0} {$link + 0.64} {$yd + 0.32}

    # ------------------------------------------------------------ drain
    # Drain fingers rise on metal2 to the plate over the load's lower heads.
    set d_head [expr {$yr - $r4_half + 0.71}]
    set seg_first [expr {$xc - ($segments / 2.0 - 1.5) * $segment_p - 2.865}]
    set seg_last  [expr {$xc + ($segments / 2.0 - 1.5) * $segment_p + 2.865}]
    lp_stage3_rect m1 $seg_first $d_head $seg_last {$d_head + 2.045}
    lp_stage3_rect m2 $seg_first $d_head $seg_last {$d_head + 0.72}
    for {set s 2} {$s < $segments} {incr s} {
        set x [expr {$xc + ($s - $segments / 2.0 - 0.5) * $segment_p}]
        lp_stage3_via via1 {$x - 2.72} {$d_head + 0.04} {$x + 2.72} {$d_head + 0.68}
    }
    for {set k 1} {$k < $fingers - 1} {incr k 2} {
        set x [expr {$strip0 + $k * $pitch}]
        lp_stage3_via via1 {$x - 0.13} {$yd + 0.16} {$x + 0.13} {$yd + $half}
        lp_stage3_rect m2 {$x - 0.13} {$yd + 0.16} {$x + 0.13} $d_head
    }

    # straight down onto the second C2 top plate, and over the first unit's
    # bottom-plate via column to the first
    set d_x [expr {$c2_left + $c2_unit + 3.6}]
    set d_y [expr {$d_head + 0.04}]
    lp_stage3_via via2 {$d_x + 0.18} $d_y {$d_x + 0.82} {$d_y + 0.64}
    lp_stage3_via via3 {$d_x + 0.18} $d_y {$d_x + 0.82} {$d_y + 0.64}
    lp_stage3_rect m3 $d_x $d_y {$d_x + 1.0} {$d_y + 0.64}
    lp_stage3_rect m4 $d_x {$c2_top - 1.0} {$d_x + 1.0} {$d_y + 0.64}
    lp_stage3_rect m4 {$c2_left + $c2_unit - 4.0} {$c2_top + 0.25} {$d_x + 1.0} {$c2_top + 0.95}
    lp_stage3_rect m4 {$c2_left + $c2_unit - 4.0} {$c2_top - 1.0} {$c2_left + $c2_unit} {$c2_top + 0.95}

    # C2 bottom plates joined
    lp_stage3_rect m3 {$c2_left + $c2_unit + 1.8} 0.2 {$c2_left + $c2_unit + 3.1} {$c2_top - 0.2}

    # ------------------------------------------------------------ source
    # The last source strip serves both the dummy and the copy.
    set strap_top [expr {$yd - $tap_in}]
    set strap_right [expr {$copy_strip - $pitch + 0.13}]
    lp_stage3_rect m1 $ring_left $strap_bottom $strap_right {$strap_top + 0.03}
    lp_stage3_rect m2 $ring_left $strap_bottom $strap_right $strap_top
    lp_stage3_via via1 {$ring_left + 0.4} {$strap_bottom + 0.32} {$strap_right - 0.4} {$strap_top - 0.32}
    lp_stage3_via mcon {$ring_left + 0.3} {$yd - $tap_out} {$strap_right - 0.3} $strap_top
    for {set k 0} {$k < $fingers} {incr k} {
        if {$k % 2 == 1 && $k != $fingers - 1} continue
        set x [expr {$strip0 + $k * $pitch}]
        lp_stage3_via via1 {$x - 0.13} {$yd - $half} {$x + 0.13} {$yd - 0.16}
        lp_stage3_rect m2 {$x - 0.13} $strap_top {$x + 0.13} {$yd - 0.16}
    }
    lp_stage3_rect m2 {$dummy_pad - 0.37} $strap_top {$dummy_pad + 0.37} {$yd - 0.16}

    # dummy gate
    lp_stage3_rect m1 {$dummy_pad - 0.37} {$yd - $pad_in} {$dummy_pad + 0.37} {$yd - $half}

    # ------------------------------------------------------------ copy
    # copy gate to the lower RB3 head
    set bias_x [expr {$ring_right + 0.165}]
    set bias_y [expr {$yb - $rb3_half + 1.08}]
    lp_stage3_rect m1 {$copy_pad - 0.145} {$yd + $pad_in} {$bias_x + 0.3} {$yd + $pad_out}
    lp_stage3_rect m1 $bias_x $bias_y {$bias_x + 0.3} {$yd + $pad_out}
    lp_stage3_rect m1 $bias_x $bias_y $xb {$bias_y + 1.0}

    # The copy drain leaves its strip sideways on metal1, to keep 0.28 um
    # from the wide source strap, then runs on metal2 as ICOPY.
    set cp_x [expr {$copy_strip + 0.29}]
    set link_k [expr {$xk + 1.08}]
    lp_stage3_rect m1 {$copy_strip - 0.115} {$yd - 0.32} {$cp_x + 0.38} {$yd + 0.32}
    lp_stage3_via via1 $cp_x {$yd - 0.16} {$cp_x + 0.32} {$yd + 0.16}
    lp_stage3_rect m2 $cp_x {$yk - 0.32} {$cp_x + 0.32} {$yd + 0.16}
    lp_stage3_rect m2 $cp_x {$yk - 0.32} {$xk + 0.61} {$yk + 0.32}

    # ------------------------------------------------------------ load
    set ld_head [expr {$yr + $r4_half - 2.755}]
    set ld_right [expr {$link_k + 0.74}]
    lp_stage3_rect m1 $seg_first $ld_head $seg_last {$ld_head + 2.045}
    lp_stage3_rect m2 $seg_first $ld_head $ld_right {$ld_head + $load_w}
    for {set s 2} {$s < $segments} {incr s} {
        set x [expr {$xc + ($s - $segments / 2.0 - 0.5) * $segment_p}]
        lp_stage3_via via1 {$x - 2.72} {$ld_head + 0.1} {$x + 2.72} {$ld_head + 1.945}
    }

    # ------------------------------------------------------------ taps
    # dummy segments shorted to the shared tap line
    foreach s [list 1 $segments] {
        set x [expr {$xc + ($s - $segments / 2.0 - 0.5) * $segment_p}]
        lp_stage3_rect m1 {$x - 1.0} {$yd + $tap_in - 0.03} {$x + 1.0} {$ld_head + 2.045}
        lp_stage3_via mcon {$x - 0.9} {$yd + $tap_in} {$x + 0.9} {$yd + $tap_out}
    }

    # strap extension to the RB3 and bleed rings
    set vss_top [expr {$strap_bottom + 1.0}]
    lp_stage3_rect m1 $ring_left $strap_bottom {$xl + 0.655} $vss_top
    foreach {x ring} [list $xb [expr {$yb - $rb3_half}]] {
        lp_stage3_rect m1 {$x - 0.4} $strap_bottom {$x + 0.4} {$ring + 0.2}
        lp_stage3_via mcon {$x - 0.35} $ring {$x + 0.35} {$ring + 0.17}
    }
    set rbl_top [expr {$yl + $rbl_half}]
    lp_stage3_rect m1 {$xl - 0.655} {$rbl_top - 3.0} {$xl + 0.655} $vss_top
    lp_stage3_via mcon {$xl - 0.6} {$rbl_top - 0.17} {$xl + 0.6} $rbl_top

    # ------------------------------------------------------------ output
    set out_y [expr {$yl - $rbl_half + 1.08}]
    lp_stage3_via via1 {$xl - 0.32} $out_y {$xl + 0.32} {$out_y + 0.64}
    lp_stage3_via via2 {$xl - 0.32} $out_y {$xl + 0.32} {$out_y + 0.64}
    lp_stage3_rect m3 [lindex $c2 2] {$out_y - 0.1} {$xl + 0.4} {$out_y + 0.74}

    # ------------------------------------------------------------ ports
    set cc3_mid [expr {([lindex $cc3 1] + [lindex $cc3 3]) / 2}]
    lp_stage3_pin IN    1 m3 0 {$cc3_mid - 1} 1 {$cc3_mid + 1}
    lp_stage3_pin D     2 m2 {$xc - 1} $d_head {$xc + 1} {$d_head + 0.72}
    lp_stage3_pin LD    3 m2 {$xc - 1} $ld_head {$xc + 1} {$ld_head + $load_w}
    lp_stage3_pin OUT   4 m3 {[lindex $c2 2] + 0.1} {$out_y - 0.1} {[lindex $c2 2] + 1.1} {$out_y + 0.74}
    lp_stage3_pin BIAS  5 m1 $bias_x {$yd - 1} {$bias_x + 0.3} {$yd + 1}
    lp_stage3_pin ICOPY 6 m2 {$xk - 0.3} {$yk - 0.32} {$xk + 0.3} {$yk + 0.32}
    lp_stage3_pin VSS   7 m2 {$xc - 2} {$strap_bottom + 2} {$xc + 2} {$strap_bottom + 6}
}
