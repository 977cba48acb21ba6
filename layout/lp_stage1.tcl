# ----------------------------------------------------------------------------
# lp_stage1.tcl  Layout of the first gain stage
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- helpers
# mirror a placed device in place
proc lp_stage1_mirror {name} {
    select cell $name
    sideways
    select clear
}

# rectangle from its centre and size
proc lp_stage1_box {layer x y width height} {
    set values {}
    foreach value [list [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
            [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]] {
        lappend values [format %.3f $value]
    }
    rect $layer {*}$values
}

# vias from metal1 up to metal N
proc lp_stage1_stack {x y top} {
    foreach layer [lrange {via1 via2 via3} 0 [expr {$top - 2}]] {
        lp_stage1_box $layer $x $y 0.64 0.64
    }
}

# Via1 column on a 0.23 um diffusion strip. The strip is widened to 0.26 um
# and cut into 0.32 um boxes, because one long box fails via.5a at its ends.
proc lp_stage1_column {x y1 y2} {
    set count [expr {int(($y2 - $y1 - 0.32) / 0.36 + 1e-6) + 1}]
    set first [expr {($y1 + $y2) / 2.0 - ($count - 1) * 0.18}]
    lp_stage1_box m1 $x [expr {($y1 + $y2) / 2.0}] 0.26 [expr {$y2 - $y1}]
    for {set cut 0} {$cut < $count} {incr cut} {
        lp_stage1_box via1 $x [expr {$first + $cut * 0.36}] 0.26 0.32
    }
}

# ---------------------------------------------------------------- cell
# The generator offsets used below: an nfet is nf * 0.48 + 1.67 um long with
# its ring 0.18 um inside, a res_high_po is l + 5.82 um tall with its end pads
# centred l / 2 + 1.05 um from the middle, a MIM's metal3 is w + 1.86 by
# l + 0.4 um with the bottom plate contact on the right.
proc draw_lp_stage1 {} {
    set rf_fingers 100
    set copy_fingers 4
    set finger_w   1.2
    set finger_l   0.18
    set pitch      0.48
    set load_l     7.88
    set load_pitch 6.21
    set r1_l       2.25
    set rb1_l      2.05
    set rbl_l      11.6
    set c1_w       30
    set c1_l       16.51
    set cfb_side   13.99
    set csh_side   8
    set rs_l       19

    # straps for 4.5 mA, at least 1 um of width for each mA
    set strap      4.65
    set plate_gap  1.2

    # ------------------------------------------------------------ IN side
    # CSH and the bleed resistor at the left edge, then C1. Both MIMs are
    # mirrored so that their bottom plate contacts face left, onto IN.
    lassign [device xcsh sky130_fd_pr__cap_mim_m3_1 0.3 1.2 w $csh_side l $csh_side] \
        csh_x1 csh_y1 csh_x2 csh_y2
    lp_stage1_mirror xcsh
    lassign [device xrbl sky130_fd_pr__res_high_po_1p41 0.3 [expr {$csh_y2 + 0.4}] \
        l $rbl_l viagl 100] rbl_x1 rbl_y1 rbl_x2 rbl_y2
    lassign [device xc1 sky130_fd_pr__cap_mim_m3_1 [expr {$csh_x2 + $plate_gap}] 0.6 \
        w $c1_w l $c1_l ny 2] c1_x1 c1_y1 c1_x2 c1_y2
    lp_stage1_mirror xc1

    # CSH top plate to C1 bottom plate
    set csh_y [expr {($csh_y1 + $csh_y2) / 2.0}]
    rect m4 [expr {$csh_x2 - 0.7}] [expr {$csh_y - 2.4}] [expr {$c1_x1 + 0.4}] [expr {$csh_y + 2.4}]

    # bleed resistor, IN above and VSS below
    set rbl_x   [expr {($rbl_x1 + $rbl_x2) / 2.0}]
    set rbl_y   [expr {($rbl_y1 + $rbl_y2) / 2.0}]
    set rbl_top [expr {$rbl_y + $rbl_l / 2.0 + 1.05}]
    set rbl_bottom [expr {$rbl_y - $rbl_l / 2.0 - 1.05}]
    lp_stage1_box via2 [expr {$c1_x1 + 1.06}] $rbl_top 0.64 0.64
    rect m2 [expr {$rbl_x - 0.32}] [expr {$rbl_top - 0.32}] [expr {$c1_x1 + 1.38}] [expr {$rbl_top + 0.32}]
    lp_stage1_box via1 $rbl_x $rbl_top 0.64 0.64

    set csh_via [expr {$csh_x1 + 1.02}]
    lp_stage1_box via2 $csh_via [expr {$csh_y1 + 0.48}] 0.64 0.64
    lp_stage1_box via2 $csh_via [expr {$csh_y2 - 0.48}] 0.64 0.64
    rect m2 [expr {$csh_via - 0.32}] 0.3 [expr {$csh_via + 0.32}] [expr {$csh_y1 + 0.8}]
    rect m2 [expr {$csh_via - 0.32}] [expr {$csh_y2 - 0.8}] [expr {$rbl_x + 0.32}] [expr {$rbl_bottom + 0.32}]
    lp_stage1_box via1 $rbl_x $rbl_bottom 0.64 0.64
    rect m1 [expr {$rbl_x1 + 0.3}] [expr {$rbl_bottom - 0.5}] [expr {$rbl_x - 0.5}] [expr {$rbl_bottom + 0.5}]

    # ------------------------------------------------------------ RF row
    # M1's fingers, a dummy on VSS and the copy fingers XM1C in one row
    set y_row [expr {0.3 + $strap + 1.23}]
    set rb1_y [expr {$y_row - $rb1_l / 2.0 - 1.0}]
    lassign [device xrb1 sky130_fd_pr__res_high_po_1p41 [expr {$c1_x2 + 0.05}] \
        [expr {$rb1_y - $rb1_l / 2.0 - 2.91}] l $rb1_l viagl 100] rb1_x1 rb1_y1 rb1_x2 rb1_y2
    set rb1_x [expr {($rb1_x1 + $rb1_x2) / 2.0}]

    set row_nf [expr {$rf_fingers + 1 + $copy_fingers}]
    lassign [device xm1 sky130_fd_pr__nfet_01v8 [expr {$rb1_x2 + 0.3}] [expr {$y_row - 1.65}] \
        w $finger_w l $finger_l nf $row_nf guard 1 viagb 100] row_x1 row_y1 row_x2 row_y2
    set ring_l  [expr {$row_x1 + 0.18}]
    set ring_r  [expr {$row_x2 - 0.18}]
    set strip0  [expr {$row_x1 + 0.835}]
    set gate0   [expr {$strip0 + $pitch / 2.0}]
    set vss_top [expr {$y_row - 1.23}]
    set d_low   [expr {$row_y2}]
    set d_high  [expr {$d_low + $strap}]

    # gate bars, joined at the left end
    set join_r [expr {$strip0 - 0.275}]
    rect m1 $ring_l [expr {$y_row + 0.76}] \
        [expr {$gate0 + ($rf_fingers - 1) * $pitch + 0.145}] [expr {$y_row + 1.16}]
    rect m1 $ring_l [expr {$y_row - 1.08}] \
        [expr {$gate0 + ($rf_fingers - 2) * $pitch + 0.145}] [expr {$y_row - 0.76}]
    rect m1 $ring_l [expr {$y_row - 1.08}] $join_r [expr {$y_row + 1.16}]

    # Drains up, sources down to the VSS strap and the ring. The copy drains
    # rise only to their own bar under the D strap.
    set copy_bar [expr {$y_row + 0.9}]
    for {set strip 0} {$strip <= $row_nf} {incr strip} {
        set x [expr {$strip0 + $strip * $pitch}]
        lp_stage1_column $x [expr {$y_row - 0.52}] [expr {$y_row + 0.52}]
        if {$strip % 2 && $strip < $rf_fingers} {
            rect m2 [expr {$x - 0.13}] [expr {$y_row - 0.52}] [expr {$x + 0.13}] [expr {$d_low + 0.1}]
        } elseif {$strip > $rf_fingers + 1 && ($strip - $rf_fingers) % 2 == 0} {
            rect m2 [expr {$x - 0.13}] [expr {$y_row - 0.52}] [expr {$x + 0.13}] [expr {$copy_bar + 0.4}]
        } else {
            rect m2 [expr {$x - 0.13}] [expr {$vss_top - 0.1}] [expr {$x + 0.13}] [expr {$y_row + 0.52}]
            lp_stage1_box via1 $x [expr {$y_row - 1.39}] 0.26 0.32
        }
    }
    rect m2 [expr {$strip0 - 0.5}] 0.3 [expr {$strip0 + $row_nf * $pitch + 0.25}] $vss_top

    # Dummy gate to the ring. The dummy's two source straps are merged,
    # because 0.22 um between them breaks met2.3a beside the wide VSS strap.
    set dummy [expr {$gate0 + $rf_fingers * $pitch}]
    rect m1 [expr {$dummy - 0.145}] [expr {$y_row - 1.3}] [expr {$dummy + 0.145}] [expr {$y_row - 0.76}]
    rect m2 [expr {$dummy - 0.37}] [expr {$vss_top - 0.1}] [expr {$dummy + 0.37}] [expr {$y_row + 0.52}]

    # ------------------------------------------------------------ copy drain
    # The corner beyond the row carries the copy drain out as ICOPY and the
    # load ring's VSS tie.
    set k_x1  [expr {$row_x2 + 0.55}]
    set k_x2  [expr {$k_x1 + 5.4}]
    set k_x   [expr {($k_x1 + $k_x2) / 2.0}]
    set k_tie [expr {$row_y2 - 6.725}]

    set copy_x [expr {$strip0 + ($rf_fingers + 2) * $pitch}]
    rect m2 [expr {$copy_x - 0.13}] $copy_bar [expr {$k_x1 + 0.6}] [expr {$copy_bar + 0.4}]
    rect m2 $k_x1 [expr {$y_row - 0.3}] [expr {$k_x1 + 0.6}] [expr {$copy_bar + 0.4}]
    rect m2 $k_x1 [expr {$y_row - 0.3}] $k_x2 [expr {$y_row + 0.3}]
    rect m2 [expr {$strip0 + ($rf_fingers + 1) * $pitch}] 0.3 $k_x2 [expr {$k_tie + 0.4}]

    # ------------------------------------------------------------ BIAS
    # RB1's ring and the IN side to VSS along the bottom edge
    lp_stage1_box via1 [expr {$rb1_x1 + 0.265}] [expr {$rb1_y1 + 0.555}] 0.32 0.64
    rect m2 [expr {$csh_via - 0.32}] 0.3 [expr {$strip0 - 0.5}] 1.1

    # BIAS under the row to the copy gate
    set bias_x [expr {$ring_r + 0.4}]
    set copy_gate [expr {$gate0 + ($rf_fingers + 1) * $pitch}]
    rect m1 [expr {$rb1_x + 0.2}] [expr {$rb1_y - $rb1_l / 2.0 - 0.5}] [expr {$rb1_x + 0.655}] [expr {$y_row - 1.75}]
    rect m1 [expr {$rb1_x + 0.2}] [expr {$y_row - 2.2}] [expr {$bias_x + 0.2}] [expr {$y_row - 1.75}]
    rect m1 [expr {$bias_x - 0.2}] [expr {$y_row - 2.2}] [expr {$bias_x + 0.2}] [expr {$y_row + 1.16}]
    rect m1 [expr {$copy_gate - 0.145}] [expr {$y_row + 0.76}] [expr {$bias_x + 0.2}] [expr {$y_row + 1.16}]
    rect m1 [expr {$copy_gate + $pitch - 0.145}] [expr {$y_row - 1.08}] [expr {$bias_x + 0.2}] [expr {$y_row - 0.76}]

    # ------------------------------------------------------------ G
    # gate bars to RB1, then metal4 to C1 and Cfb
    rect m1 [expr {$rb1_x + 0.4}] [expr {$y_row - 0.3}] $join_r [expr {$y_row + 0.3}]
    lp_stage1_stack $rb1_x $y_row 4

    lassign [device xcfb sky130_fd_pr__cap_mim_m3_1 [expr {$c1_x2 + 1.28}] [expr {$d_high + 0.2}] \
        w $cfb_side l $cfb_side] cfb_x1 cfb_y1 cfb_x2 cfb_y2
    rect m4 [expr {$c1_x2 - 0.6}] [expr {$y_row - 0.6}] [expr {$rb1_x + 0.7}] [expr {$y_row + 0.6}]
    rect m4 [expr {$rb1_x - 0.3}] [expr {$y_row - 0.6}] [expr {$rb1_x + 0.7}] [expr {$cfb_y1 + 0.9}]

    # ------------------------------------------------------------ load
    # Four segments from D to LD between two dummies, whose ends sit on the
    # ring. The row ends over the copy corner, where its ring reaches VSS on
    # metal3 clear of the D strap.
    lassign [device xr2 sky130_fd_pr__res_high_po_5p73 [expr {$k_x2 - 6 * $load_pitch - 1.38}] \
        [expr {$row_y2 + 0.3}] l $load_l nx 6 viagl 100 viagr 100] r2_x1 r2_y1 r2_x2 r2_y2
    set r2_y    [expr {($r2_y1 + $r2_y2) / 2.0}]
    set pad_low [expr {$r2_y - $load_l / 2.0 - 1.05}]
    set pad_high [expr {$r2_y + $load_l / 2.0 + 1.05}]
    set segment0 [expr {$r2_x1 + 3.695}]

    foreach pad_y [list $pad_low $pad_high] {
        rect m1 [expr {$r2_x1 + 0.15}] [expr {$pad_y - 0.7}] [expr {$segment0 - 2.7}] [expr {$pad_y + 0.7}]
        rect m1 [expr {$segment0 + 5 * $load_pitch + 2.7}] [expr {$pad_y - 0.7}] \
            [expr {$r2_x2 - 0.15}] [expr {$pad_y + 0.7}]
    }
    for {set segment 1} {$segment <= 4} {incr segment} {
        set x [expr {$segment0 + $segment * $load_pitch}]
        lp_stage1_box via1 $x $pad_low 4.8 1.28
        lp_stage1_box via1 $x $pad_high 4.8 1.28
    }
    set d_right [expr {max($strip0 + ($rf_fingers - 1) * $pitch, $x + 2.6) + 0.25}]
    rect m2 [expr {$strip0 + $pitch - 0.25}] $d_low $d_right $d_high

    set drop_x [expr {$r2_x2 - 0.265}]
    lp_stage1_stack $drop_x [expr {$pad_low - 0.76}] 3
    rect m3 [expr {$drop_x - 0.32}] [expr {$k_tie - 0.32}] [expr {$drop_x + 0.32}] [expr {$pad_low - 0.44}]
    lp_stage1_box via2 $drop_x $k_tie 0.64 0.64

    # LD strap
    set ld_low  [expr {$pad_high - 1.02}]
    set ld_high [expr {$ld_low + $strap}]
    set ld_x    [expr {$k_x - 0.3}]
    rect m2 [expr {$segment0 + $load_pitch - 2.9}] $ld_low [expr {$ld_x + 0.32}] $ld_high

    # ------------------------------------------------------------ drain reference
    # RS lies on its side above the LD strap. Its right head reaches the D
    # strap on metal3 over the fourth load segment, and its ring joins the
    # load's right ring.
    set rs_x [expr {$segment0 + 4 * $load_pitch + 1.65}]
    set rs_y [expr {$ld_high + 1.4}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrs l $rs_l viagl 100
    select cell xrs
    clockwise 90
    select clear
    lassign [bounds xrs] rs_x1 rs_y1 rs_x2 rs_y2
    set rs_length [expr {$rs_x2 - $rs_x1}]
    select cell xrs
    move to [format %.3f [expr {$rs_x - $rs_length + 1.91}]]um [format %.3f $rs_y]um
    select clear
    lassign [bounds xrs] rs_x1 rs_y1 rs_x2 rs_y2
    set rs_head_y [expr {$rs_y1 + 1.005}]
    set rs_d_x    [expr {$rs_x2 - 1.91}]
    set rs_ref_x  [expr {$rs_x1 + 1.91}]

    lp_stage1_stack $rs_d_x $rs_head_y 3
    set rs_drop [expr {$d_high - 0.9}]
    rect m3 [expr {$rs_d_x - 0.32}] [expr {$rs_drop - 0.32}] [expr {$rs_d_x + 0.32}] [expr {$rs_head_y + 0.32}]
    lp_stage1_box via2 $rs_d_x $rs_drop 0.64 0.64
    lp_stage1_box via1 $rs_ref_x $rs_head_y 0.64 0.64

    set rs_ring [expr {$rs_y1 + 1.745}]
    set ring_x  [expr {$r2_x2 - 0.265}]
    rect m1 [expr {$rs_x2 - 0.5}] [expr {$rs_ring - 0.115}] [expr {$ring_x + 0.115}] [expr {$rs_ring + 0.115}]
    rect m1 [expr {$ring_x - 0.115}] [expr {$pad_high - 0.5}] [expr {$ring_x + 0.115}] [expr {$rs_ring + 0.115}]

    # ------------------------------------------------------------ feedback
    # R1 from Cfb's bottom plate to FB
    lassign [device xr1 sky130_fd_pr__res_high_po_2p85 [expr {$cfb_x2 + 1.0}] [expr {$ld_high + 0.45}] \
        l $r1_l viagl 100] r1_x1 r1_y1 r1_x2 r1_y2
    set r1_x [expr {($r1_x1 + $r1_x2) / 2.0}]
    set r1_y [expr {($r1_y1 + $r1_y2) / 2.0}]
    set fbm_y [expr {$r1_y - $r1_l / 2.0 - 1.05}]
    set fbm_via [expr {min($fbm_y, $cfb_y2 - 0.8)}]
    lp_stage1_box via2 [expr {$cfb_x2 - 1.13}] $fbm_via 0.64 0.64
    rect m2 [expr {$cfb_x2 - 1.45}] [expr {$fbm_via - 0.32}] [expr {$cfb_x2 - 0.81}] [expr {$fbm_y + 0.32}]
    rect m2 [expr {$cfb_x2 - 1.45}] [expr {$fbm_y - 0.32}] [expr {$r1_x - 0.5}] [expr {$fbm_y + 0.32}]
    lp_stage1_box via1 [expr {$r1_x - 0.82}] $fbm_y 0.64 0.64

    # R1's ring to the load's ring
    set link_x [expr {$r2_x1 + 0.265}]
    set r1_ring [expr {$r1_x1 + 0.265}]
    rect m1 [expr {$link_x - 0.115}] [expr {$r2_y2 - 0.9}] [expr {$link_x + 0.115}] [expr {$r1_y1 + 0.7}]
    rect m1 [expr {min($link_x, $r1_ring) - 0.115}] [expr {$r1_y1 + 0.3}] \
        [expr {max($link_x, $r1_ring) + 0.115}] [expr {$r1_y1 + 0.7}]

    # ------------------------------------------------------------ ports
    set d_left [expr {$strip0 + $pitch}]
    pin IN    1 m4 [expr {$csh_x2 - 0.3}] [expr {$csh_y - 1.0}] $c1_x1 [expr {$csh_y + 1.0}]
    pin D     2 m2 [expr {$d_left + 1.0}] [expr {$d_low + 1.0}] [expr {$d_left + 3.0}] [expr {$d_high - 1.0}]
    pin FB    3 m1 [expr {$r1_x - 1.0}] [expr {$r1_y + $r1_l / 2.0 + 0.4}] \
        [expr {$r1_x + 1.0}] [expr {$r1_y + $r1_l / 2.0 + 1.7}]
    pin LD    4 m2 [expr {$ld_x - 3.0}] [expr {$ld_low + 1.0}] [expr {$ld_x - 1.0}] [expr {$ld_high - 1.0}]
    pin BIAS  5 m1 [expr {$rb1_x - 0.5}] [expr {$rb1_y - $rb1_l / 2.0 - 1.8}] \
        [expr {$rb1_x + 0.5}] [expr {$rb1_y - $rb1_l / 2.0 - 0.3}]
    pin ICOPY 6 m2 [expr {$k_x2 - 0.6}] [expr {$y_row - 0.3}] $k_x2 [expr {$y_row + 0.3}]
    pin DREF  7 m2 [expr {$rs_ref_x - 1.6}] [expr {$rs_head_y - 0.32}] [expr {$rs_ref_x - 0.32}] \
        [expr {$rs_head_y + 0.32}]
    pin VSS   8 m2 [expr {$strip0 + 1.0}] 0.5 [expr {$strip0 + 3.0}] 2.5
}
