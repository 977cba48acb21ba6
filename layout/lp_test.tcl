# ----------------------------------------------------------------------------
# lp_test.tcl  Magic drawing of the test block
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- helpers
# Coordinates are snapped to the 5 nm grid, because sums of finger pitches
# pick up rounding errors.
proc lp_test_snap {value} {
    format %.3f [expr {round($value * 200) / 200.0}]
}

proc lp_test_rect {layer x1 y1 x2 y2} {
    rect $layer [lp_test_snap $x1] [lp_test_snap $y1] [lp_test_snap $x2] [lp_test_snap $y2]
}

proc lp_test_via {layer x1 y1 x2 y2} {
    via $layer [lp_test_snap $x1] [lp_test_snap $y1] [lp_test_snap $x2] [lp_test_snap $y2]
}

proc lp_test_pin {name index layer x1 y1 x2 y2} {
    pin $name $index $layer [lp_test_snap $x1] [lp_test_snap $y1] [lp_test_snap $x2] [lp_test_snap $y2]
}

proc lp_test_place {name x y} {
    select cell $name
    move to [lp_test_snap $x]um [lp_test_snap $y]um
    return [bounds $name]
}

# A 0.64 um stack between two metals, centred on x y.
proc lp_test_stack {low high x y} {
    set layers {m1 m2 m3 m4}
    set vias {via1 via2 via3}
    set first [lsearch $layers $low]
    set last [lsearch $layers $high]
    for {set level $first} {$level < $last} {incr level} {
        lp_test_via [lindex $vias $level] [expr {$x - 0.32}] [expr {$y - 0.32}] [expr {$x + 0.32}] [expr {$y + 0.32}]
    }
}

# A via1 on a 0.23 um diffusion strip, widened to 0.26 um, from y up.
proc lp_test_strip_via {x y} {
    lp_test_rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.32}]
    lp_test_via via1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.32}]
}

# A strip taken to metal3 at height y through a 0.64 um metal2 pad.
proc lp_test_strip_m3 {x y} {
    lp_test_strip_via $x [expr {$y - 0.16}]
    lp_test_rect m2 [expr {$x - 0.32}] [expr {$y - 0.32}] [expr {$x + 0.32}] [expr {$y + 0.32}]
    lp_test_via via2 [expr {$x - 0.32}] [expr {$y - 0.32}] [expr {$x + 0.32}] [expr {$y + 0.32}]
}

# A metal2 run from a strip via at y_via to a metal3 bus at y_bus.
proc lp_test_strip_run {x y_via y_bus} {
    lp_test_strip_via $x $y_via
    lp_test_rect m2 [expr {$x - 0.13}] [expr {min($y_via, $y_bus)}] [expr {$x + 0.13}] [expr {max($y_via + 0.32, $y_bus)}]
    lp_test_rect m2 [expr {$x - 0.32}] [expr {$y_bus - 0.32}] [expr {$x + 0.32}] [expr {$y_bus + 0.32}]
    lp_test_via via2 [expr {$x - 0.32}] [expr {$y_bus - 0.32}] [expr {$x + 0.32}] [expr {$y_bus + 0.32}]
}

# A substrate ring of local interconnect, as the kit generators draw it.
proc lp_test_ring {x1 y1 x2 y2} {
    foreach side [list [list $x1 $y1 [expr {$x1 + 0.17}] $y2 v] [list [expr {$x2 - 0.17}] $y1 $x2 $y2 v] \
                      [list $x1 $y1 $x2 [expr {$y1 + 0.17}] h] [list $x1 [expr {$y2 - 0.17}] $x2 $y2 h]] {
        lassign $side a b c d direction
        lp_test_rect li $a $b $c $d
        if {$direction eq "v"} {
            lp_test_rect psc $a [expr {$b + 0.3}] $c [expr {$d - 0.3}]
        } else {
            lp_test_rect psc [expr {$a + 0.3}] $b [expr {$c - 0.3}] $d
        }
        lp_test_rect psd $a $b $c $d
    }
}

# Metal1 on a generator ring side, from x1 to x2 at the ring's y.
proc lp_test_ring_tap {x1 y x2} {
    lp_test_via mcon $x1 $y $x2 [expr {$y + 0.17}]
    lp_test_rect m1 [expr {$x1 - 0.06}] [expr {$y - 0.03}] [expr {$x2 + 0.06}] [expr {$y + 0.2}]
}

# ---------------------------------------------------------------- single-finger device
# Offsets of a one-finger nfet or pfet with its guard ring (l 0.15): strips
# at 0.835 and 1.275, gate pads at 0.91 to 1.20, ring centre 0.265 in.
proc lp_test_finger {name gencell w x y} {
    set box [device $name sky130_fd_pr__$gencell $x $y w $w l 0.15 nf 1 guard 1]
    set diff [expr {[string match pfet* $gencell] ? 1.095 : 1.05}]
    set top_pad [expr {$diff + $w + ([string match pfet* $gencell] ? 0.205 : 0.16)}]
    return [list $box $diff $top_pad]
}

# ---------------------------------------------------------------- detector pair
# Eight two-finger islands, each one XMD and one XMR finger about a shared
# VDD strip, in the order AB BA AB BA BA AB BA AB, and a dummy at each end.
# XMD's gate contacts face SENSE (bottom) and XMR's face SLP (top).
proc lp_test_pair {x0 y0} {
    upvar #0 lp_test_points points
    set pitch 1.6
    set flips {0 1 0 1 1 0 1 0}

    device XDUML sky130_fd_pr__nfet_01v8 [expr {$x0 - 1.08}] [expr {$y0 + 0.31}] w 5 l 0.15 nf 1 guard 0 topc 1 botc 0
    device XDUMR sky130_fd_pr__nfet_01v8 [expr {$x0 + 7 * $pitch + 1.6}] [expr {$y0 + 0.31}] w 5 l 0.15 nf 1 guard 0 topc 1 botc 0
    set det_strips {}
    set rep_strips {}
    set vdd_strips {}
    for {set i 0} {$i < 8} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        device XP$i sky130_fd_pr__nfet_01v8 $x $y0 w 5 l 0.15 nf 2 guard 0
        set left [expr {$x + 0.145}]
        set right [expr {$x + 1.105}]
        if {[lindex $flips $i]} {
            select cell XP$i
            sideways
            lappend rep_strips $left
            lappend det_strips $right
        } else {
            lappend det_strips $left
            lappend rep_strips $right
        }
        lappend vdd_strips [expr {$x + 0.625}]
    }

    # ring
    set ring_left [expr {$x0 - 1.70}]
    set ring_right [expr {$x0 + 14.15}]
    set ring_bottom [expr {$y0 - 0.64}]
    set ring_top [expr {$y0 + 6.52}]
    lp_test_ring $ring_left $ring_bottom $ring_right $ring_top

    # dummies to the ring on local interconnect
    foreach {dummy outer} [list [expr {$x0 - 1.08}] $ring_left [expr {$x0 + 7 * $pitch + 1.6}] $ring_right] {
        set pad_y1 [expr {$y0 + 0.31 + 5.32}]
        if {$outer < $dummy} {
            lp_test_rect li $outer [expr {$y0 + 2.6}] [expr {$dummy + 0.23}] [expr {$y0 + 3.0}]
            lp_test_rect li $outer $pad_y1 [expr {$dummy + 0.53}] [expr {$pad_y1 + 0.17}]
        } else {
            lp_test_rect li [expr {$dummy + 0.5}] [expr {$y0 + 2.6}] $outer [expr {$y0 + 3.0}]
            lp_test_rect li [expr {$dummy + 0.2}] $pad_y1 $outer [expr {$pad_y1 + 0.17}]
        }
        lp_test_rect m1 [expr {$dummy + 0.03}] [expr {$y0 + 2.6}] [expr {$dummy + 0.70}] [expr {$y0 + 3.0}]
        lp_test_rect m1 [expr {$dummy - 0.05}] [expr {$pad_y1 - 0.03}] [expr {$dummy + 0.78}] [expr {$pad_y1 + 0.20}]
    }

    # gate bars
    set last [expr {$x0 + 7 * $pitch}]
    lp_test_rect m1 [expr {$x0 + 0.24}] [expr {$y0 + 0.05}] [expr {$last + 0.53}] [expr {$y0 + 0.28}]
    lp_test_rect m1 [expr {$x0 + 0.72}] [expr {$y0 + 5.60}] [expr {$last + 1.01}] [expr {$y0 + 5.83}]

    # sources and drains
    set points(det_y) [expr {$y0 + 2.94}]
    set points(rep_y) [expr {$y0 + 8.32}]
    set points(vdd_y) [expr {$y0 - 3.1}]
    foreach x $det_strips {
        lp_test_strip_m3 $x $points(det_y)
    }
    foreach x $rep_strips {
        lp_test_strip_run $x [expr {$y0 + 5.06}] $points(rep_y)
    }
    foreach x $vdd_strips {
        lp_test_strip_run $x [expr {$y0 + 0.5}] $points(vdd_y)
    }

    # ring to VSS
    lp_test_ring_tap [expr {$x0 - 1.2}] $ring_bottom [expr {$x0 - 0.5}]
    lp_test_rect m1 [expr {$x0 - 1.2}] $points(vss_y1) [expr {$x0 - 0.5}] $ring_bottom
    lp_test_via via1 [expr {$x0 - 1.2}] [expr {$points(vss_y1) + 0.2}] [expr {$x0 - 0.5}] [expr {$points(vss_y2) - 0.2}]

    set points(pair_left) $ring_left
    set points(pair_right) $ring_right
    set points(sense_x) [expr {$x0 + 0.24}]
    set points(slp_x) [expr {$x0 + 0.72}]
}

# ---------------------------------------------------------------- tails
# XMTD, XMTR and the diode XMB as one row of twelve fingers. Drain strips
# from the left: DET REP IBT IBT REP DET, so XMB is at the centre and each
# tail is symmetric about it.
proc lp_test_tails {x y} {
    upvar #0 lp_test_points points
    set box [device XTAIL sky130_fd_pr__nfet_01v8 $x $y w 5 l 1 nf 12 guard 1 topc 1 botc 0]
    set drains {det rep ibt ibt rep det}
    for {set k 0} {$k <= 12} {incr k} {
        set strip [expr {$x + 0.835 + 1.29 * $k}]
        if {$k % 2 == 0} {
            lp_test_strip_run $strip [expr {$y + 0.80}] [expr {$points(vss_y1) + 0.75}]
            continue
        }
        switch [lindex $drains [expr {$k / 2}]] {
            det { lp_test_strip_m3 $strip $points(det_y) }
            rep { lp_test_strip_run $strip [expr {$y + 5.36}] $points(rep_y) }
            ibt { lp_test_rect m1 [expr {$strip - 0.115}] [expr {$y + 5.70}] [expr {$strip + 0.115}] [expr {$y + 5.95}] }
        }
    }

    # ring to the end source strips
    foreach k {0 12} {
        set strip [expr {$x + 0.835 + 1.29 * $k}]
        lp_test_rect li [expr {$strip - 0.085}] [expr {$y + 0.18}] [expr {$strip + 0.085}] [expr {$y + 0.76}]
    }

    # gate bar, out past the ring on the right
    set points(ibt_y1) [expr {$y + 5.90}]
    set points(ibt_y2) [expr {$y + 6.13}]
    set points(ibt_x) [expr {$x + 17.6}]
    lp_test_rect m1 [expr {$x + 1.0}] $points(ibt_y1) $points(ibt_x) $points(ibt_y2)
    return $box
}

# ---------------------------------------------------------------- inverter
# An n05 nfet with a p1 pfet above it. Left strips are the sources, tied to
# their rings; the right strips are the output on metal2. Returns the input
# link and the output column.
proc lp_test_inverter {name x y} {
    lassign [lp_test_finger ${name}N nfet_01v8 0.5 $x $y] n_box n_diff n_top
    set y_p [expr {$y + 3.4}]
    lassign [lp_test_finger ${name}P pfet_01v8 1 $x $y_p] p_box p_diff p_top

    # sources to the rings
    lp_test_rect li [expr {$x + 0.18}] [expr {$y + 1.2}] [expr {$x + 0.92}] [expr {$y + 1.4}]
    lp_test_rect li [expr {$x + 0.18}] [expr {$y_p + 1.4}] [expr {$x + 0.92}] [expr {$y_p + 1.8}]

    # spare gate pads, widened to the metal1 minimum area
    lp_test_rect m1 [expr {$x + 0.7}] [expr {$y + 0.66}] [expr {$x + 1.41}] [expr {$y + 0.89}]
    lp_test_rect m1 [expr {$x + 0.7}] [expr {$y_p + $p_top}] [expr {$x + 1.41}] [expr {$y_p + $p_top + 0.23}]

    # input between the two gate pads
    lp_test_rect m1 [expr {$x + 0.91}] [expr {$y + $n_top}] [expr {$x + 1.20}] [expr {$y_p + 0.89}]

    # output
    set out [expr {$x + 1.275}]
    lp_test_strip_via $out [expr {$y + 1.14}]
    lp_test_strip_via $out [expr {$y_p + 1.4}]
    lp_test_rect m2 [expr {$out - 0.13}] [expr {$y + 1.14}] [expr {$out + 0.13}] [expr {$y_p + 1.72}]

    # rings: VSS below, VDD above
    lp_test_ring_tap [expr {$x + 0.5}] [expr {$y + 0.18}] [expr {$x + 1.6}]
    lp_test_ring_tap [expr {$x + 0.5}] [expr {$y_p + 3.01 - 0.17}] [expr {$x + 1.6}]
    return [list [expr {$x + 0.91}] [expr {$y + $n_top}] [expr {$x + 1.20}] [expr {$y_p + 0.89}] $out]
}

# ---------------------------------------------------------------- transmission gate
# One device of a gate, nf fingers of w: even strips carry the signal down
# to y_signal, odd strips carry ATEST up to y_atest. Both gate bars are
# joined by a link left of the ring, which is returned.
proc lp_test_tg_device {name gencell w nf x y y_signal y_atest} {
    set args [list w $w l 0.15 nf $nf guard 1]
    set box [device $name sky130_fd_pr__$gencell $x $y {*}$args]
    set pfet [string match pfet* $gencell]
    set diff [expr {$pfet ? 1.095 : 1.05}]
    set top_pad [expr {$diff + $w + ($pfet ? 0.205 : 0.16)}]

    for {set k 0} {$k <= $nf} {incr k} {
        set strip [expr {$x + 0.835 + 0.48 * $k}]
        if {$nf == 1} { set strip [expr {$x + 0.835 + 0.44 * $k}] }
        if {$k % 2 == 0} {
            lp_test_strip_via $strip [expr {$y + $diff + 0.06}]
            lp_test_rect m2 [expr {$strip - 0.13}] $y_signal [expr {$strip + 0.13}] [expr {$y + $diff + 0.38}]
        } else {
            lp_test_strip_via $strip [expr {$y + $diff + $w - 0.38}]
            lp_test_rect m2 [expr {$strip - 0.13}] [expr {$y + $diff + $w - 0.38}] [expr {$strip + 0.13}] $y_atest
        }
    }

    # gate bars and link
    set pitch [expr {$nf == 1 ? 0.44 : 0.48}]
    set bar_right [expr {$x + 1.20 + $pitch * ($nf - 1)}]
    set link [expr {$x - 0.45}]
    lp_test_rect m1 $link [expr {$y + 0.66}] $bar_right [expr {$y + 0.89}]
    lp_test_rect m1 $link [expr {$y + $top_pad}] $bar_right [expr {$y + $top_pad + 0.23}]
    lp_test_rect m1 $link [expr {$y + 0.66}] [expr {$link + 0.23}] [expr {$y + $top_pad + 0.23}]
    return [list $box $link]
}

# A gate with its NMOS left and PMOS right, the signal bus below on metal2
# and ATEST taken up to the metal3 bus. Returns both gate links and the
# right edge.
proc lp_test_tg {name n_w n_nf p_w p_nf x y} {
    upvar #0 lp_test_points points
    set y_signal [expr {$y - 1.6}]
    lassign [lp_test_tg_device ${name}N nfet_01v8 $n_w $n_nf $x $y $y_signal [expr {$points(atest_y) + 0.32}]] n_box n_link
    set x_p [expr {[lindex $n_box 2] + 1.4}]
    lassign [lp_test_tg_device ${name}P pfet_01v8 $p_w $p_nf $x_p $y $y_signal [expr {$points(atest_y) + 0.32}]] p_box p_link

    # ATEST pads on metal3
    foreach box [list $n_box $p_box] nf [list $n_nf $p_nf] {
        set pitch [expr {$nf == 1 ? 0.44 : 0.48}]
        for {set k 1} {$k <= $nf} {incr k 2} {
            set strip [expr {[lindex $box 0] + 0.835 + $pitch * $k}]
            lp_test_rect m2 [expr {$strip - 0.32}] [expr {$points(atest_y) - 0.32}] [expr {$strip + 0.32}] [expr {$points(atest_y) + 0.32}]
            lp_test_via via2 [expr {$strip - 0.32}] [expr {$points(atest_y) - 0.32}] [expr {$strip + 0.32}] [expr {$points(atest_y) + 0.32}]
        }
    }

    # signal bus
    set right [expr {[lindex $p_box 0] + 0.835 + 0.48 * $p_nf + 0.13}]
    lp_test_rect m2 [expr {$x + 0.5}] $y_signal $right [expr {$y_signal + 0.6}]

    # rings: NMOS to VSS below, PMOS to VDD above
    set n_ring [expr {[lindex $n_box 1] + 0.18}]
    lp_test_ring_tap [expr {[lindex $n_box 2] - 0.9}] $n_ring [expr {[lindex $n_box 2] - 0.3}]
    lp_test_rect m1 [expr {[lindex $n_box 2] - 0.9}] $points(vss_y1) [expr {[lindex $n_box 2] - 0.3}] $n_ring
    lp_test_via via1 [expr {[lindex $n_box 2] - 0.9}] [expr {$points(vss_y1) + 0.2}] [expr {[lindex $n_box 2] - 0.3}] [expr {$points(vss_y2) - 0.2}]
    set p_ring [expr {[lindex $p_box 3] - 0.35}]
    lp_test_ring_tap [expr {[lindex $p_box 2] - 0.9}] $p_ring [expr {[lindex $p_box 2] - 0.3}]
    lp_test_rect m1 [expr {[lindex $p_box 2] - 0.9}] $p_ring [expr {[lindex $p_box 2] - 0.3}] [expr {$points(top_vdd_y) + 0.32}]
    lp_test_stack m1 m3 [expr {[lindex $p_box 2] - 0.6}] $points(top_vdd_y)
    return [list $n_link $p_link [lindex $p_box 2] $y_signal]
}

# ---------------------------------------------------------------- cell
proc draw_lp_test {} {
    upvar #0 lp_test_points points

    # rails
    set points(vss_y1) -6.0
    set points(vss_y2) -4.5

    # detector pair and the replica low-pass
    set x0 7.0
    set y0 0.0
    lp_test_pair $x0 $y0
    set xr [expr {$points(pair_left) - 2.51}]
    device XRF sky130_fd_pr__res_high_po_0p35 $xr [expr {$y0 - 1.74}] l 19
    set sense_left [expr {$xr - 1.6}]

    # SENSE from its pin over the XRF head to XMD's gate bar
    lp_test_rect m1 $sense_left [expr {$y0 - 0.2}] $points(sense_x) [expr {$y0 + 0.28}]

    # SLP: XRF's far head, down on metal4 to the jog over XMR's gate bar
    set slp_x [expr {$xr + 1.005}]
    set slp_low [expr {$y0 + 6.62}]
    set slp_high [expr {$y0 + 21.2}]
    lp_test_rect m1 [expr {$slp_x - 0.32}] [expr {$y0 + 20.6}] [expr {$slp_x + 0.32}] [expr {$y0 + 21.8}]
    lp_test_stack m1 m4 $slp_x $slp_high
    lp_test_rect m4 [expr {$slp_x - 0.32}] [expr {$slp_low - 0.32}] [expr {$slp_x + 0.32}] [expr {$slp_high + 0.32}]
    lp_test_stack m1 m4 $slp_x $slp_low
    lp_test_rect m1 [expr {$slp_x - 0.32}] [expr {$slp_low - 0.32}] [expr {$points(slp_x) + 0.29}] [expr {$slp_low + 0.32}]
    lp_test_rect m1 $points(slp_x) [expr {$y0 + 5.60}] [expr {$points(slp_x) + 0.29}] [expr {$slp_low + 0.32}]

    # XRF ring to VSS
    lp_test_ring_tap [expr {$xr + 0.5}] [expr {$y0 - 1.74 + 0.18}] [expr {$xr + 1.5}]
    lp_test_rect m1 [expr {$xr + 0.5}] $points(vss_y1) [expr {$xr + 1.5}] [expr {$y0 - 1.74 + 0.18}]
    lp_test_via via1 [expr {$xr + 0.5}] [expr {$points(vss_y1) + 0.2}] [expr {$xr + 1.5}] [expr {$points(vss_y2) - 0.2}]

    # tails and the tail-gate pull-down
    set xt [expr {$points(pair_right) + 1.0}]
    set yt [expr {$y0 - 0.7}]
    set tails [lp_test_tails $xt $yt]

    # ---------------------------------------------------------- holds
    # XCF, XCR and XCD abut, so their bottom plates join on metal3 as VSS.
    set cap_side 22
    set cap_pitch 23.86
    set x_cap [expr {$points(pair_left) + 0.2}]
    set y_cap [expr {$y0 + 10.5}]
    foreach name {XCF XCR XCD} index {0 1 2} {
        device $name sky130_fd_pr__cap_mim_m3_1 [expr {$x_cap + $index * $cap_pitch}] $y_cap w $cap_side l $cap_side
    }
    set cap_right [expr {$x_cap + 3 * $cap_pitch}]

    # SLP onto the XCF top plate from its left edge
    lp_test_rect m4 [expr {$slp_x - 0.32}] [expr {$slp_high - 0.32}] [expr {$x_cap + 1.5}] [expr {$slp_high + 0.32}]

    # REP up into XCR, DET up into XCD
    set x_rep [expr {$x_cap + 1.5 * $cap_pitch}]
    lp_test_stack m3 m4 $x_rep $points(rep_y)
    lp_test_rect m4 [expr {$x_rep - 0.32}] [expr {$points(rep_y) - 0.32}] [expr {$x_rep + 0.32}] [expr {$y_cap + 1.5}]
    set x_det [expr {$x_cap + 2.5 * $cap_pitch}]
    lp_test_stack m3 m4 $x_det $points(det_y)
    lp_test_rect m4 [expr {$x_det - 0.32}] [expr {$points(det_y) - 0.32}] [expr {$x_det + 0.32}] [expr {$y_cap + 1.5}]

    # ---------------------------------------------------------- mux
    set points(atest_y) [expr {$y0 + 12.3}]
    set points(top_vdd_y) [expr {$y0 + 23.5}]
    set top_vss_y [expr {$y0 + 22.0}]
    set x_mux [expr {$cap_right + 5.0}]
    set y_mux $y0
    set gates {}
    array set tg_height {XTD 3.1 XTR 3.1 XT1 7.1 XT3 7.1}
    set points(pin_y) [expr {$y0 + 25.5}]
    set x $x_mux
    foreach {name n_w n_nf p_w p_nf} {XTD 1 1 2 1 XTR 1 1 2 1 XT1 5 1 5 4 XT3 5 2 5 12} {
        set result [lp_test_tg $name $n_w $n_nf $p_w $p_nf $x $y_mux]
        lappend gates $name $result
        set x [expr {[lindex $result 2] + 2.5}]
    }
    set mux_right $x
    set points(mux_right) $mux_right
    array set tg $gates

    # DET and REP down to their signal buses, left of their gates
    foreach {name y_bus} [list XTD $points(det_y) XTR $points(rep_y)] {
        set x_drop [expr {[lindex $tg($name) 0] - 0.8}]
        set y_signal [lindex $tg($name) 3]
        lp_test_rect m2 [expr {$x_drop - 0.32}] $y_signal [expr {$x_drop + 0.32}] [expr {$y_bus + 0.32}]
        lp_test_via via2 [expr {$x_drop - 0.32}] [expr {$y_bus - 0.32}] [expr {$x_drop + 0.32}] [expr {$y_bus + 0.32}]
        lp_test_rect m2 [expr {$x_drop - 0.32}] $y_signal [expr {[lindex $tg($name) 0] + 1.0}] [expr {$y_signal + 0.6}]
    }
    lp_test_rect m3 [expr {$points(pair_left) + 1.0}] [expr {$points(det_y) - 0.32}] [expr {[lindex $tg(XTD) 0] - 0.48}] [expr {$points(det_y) + 0.32}]
    lp_test_rect m3 [expr {$points(pair_left) + 2.0}] [expr {$points(rep_y) - 0.32}] [expr {[lindex $tg(XTR) 0] - 0.48}] [expr {$points(rep_y) + 0.32}]

    # ATEST bus
    lp_test_rect m3 [expr {$x_mux - 1.0}] [expr {$points(atest_y) - 0.32}] [expr {$mux_right - 2.0}] [expr {$points(atest_y) + 0.32}]

    # select inverters above their gates
    set y_inv [expr {$y0 + 14.0}]
    set select_pins {}
    foreach name {XTD XTR XT1 XT3} {
        lassign $tg($name) n_link p_link
        set inverter [lp_test_inverter ${name}I [expr {$n_link + 0.6}] $y_inv]
        lassign $inverter in_x1 in_y1 in_x2 in_y2 out

        # select to the NMOS link and the inverter input
        lp_test_rect m1 $n_link $y_mux [expr {$n_link + 0.23}] [expr {$y_inv + 3.0}]
        lp_test_rect m1 $n_link [expr {$y_inv + 2.75}] $in_x2 [expr {$y_inv + 3.05}]

        # complement down to the PMOS link
        set y_out [expr {$y_inv - 0.8}]
        lp_test_rect m2 [expr {$out - 0.13}] $y_out [expr {$out + 0.13}] [expr {$y_inv + 1.46}]
        lp_test_rect m2 [expr {$out - 0.13}] [expr {$y_out - 0.32}] [expr {$p_link + 0.55}] [expr {$y_out + 0.32}]
        lp_test_rect m1 $p_link [expr {$y_out - 0.32}] [expr {$p_link + 0.55}] [expr {$y_out + 0.32}]
        lp_test_via via1 $p_link [expr {$y_out - 0.32}] [expr {$p_link + 0.55}] [expr {$y_out + 0.32}]
        lp_test_rect m1 $p_link $y_mux [expr {$p_link + 0.23}] $y_out

        # inverter NMOS ring down to its gate's ring, PMOS ring up to VDD
        set inv_x [expr {$n_link + 0.6}]
        set n_top [expr {$y_mux + $tg_height($name) - 0.35}]
        lp_test_ring_tap [expr {$inv_x + 0.5}] $n_top [expr {$inv_x + 1.6}]
        lp_test_rect m1 [expr {$inv_x + 1.0}] $n_top [expr {$inv_x + 1.5}] [expr {$y_inv + 0.2}]
        set p_ring [expr {$y_inv + 3.4 + 3.01 - 0.17}]
        lp_test_rect m1 [expr {$inv_x + 0.5}] $p_ring [expr {$inv_x + 1.1}] [expr {$points(top_vdd_y) + 0.32}]
        lp_test_stack m1 m3 [expr {$inv_x + 0.8}] $points(top_vdd_y)

        # select up to its pin
        lp_test_rect m1 $n_link [expr {$y_inv + 3.0}] [expr {$n_link + 0.23}] $points(pin_y)
        lappend select_pins $name $n_link
    }

    # ---------------------------------------------------------- tail-gate pull-down
    # XMOFF holds IBT at VSS while EN is low, driven by the EN inverter.
    set xm [expr {$points(ibt_x) + 0.2}]
    set ym [expr {$y0 - 0.5}]
    lassign [lp_test_finger XMOFF nfet_01v8 1 $xm $ym] off_box off_diff off_top
    lp_test_rect li [expr {$xm + 1.19}] [expr {$ym + 1.2}] [expr {$xm + 1.93}] [expr {$ym + 1.4}]
    lp_test_rect m1 [expr {$xm + 0.7}] [expr {$ym + 0.66}] [expr {$xm + 1.41}] [expr {$ym + 0.89}]
    lp_test_ring_tap [expr {$xm + 0.5}] [expr {$ym + 0.18}] [expr {$xm + 1.6}]
    lp_test_rect m1 [expr {$xm + 0.5}] $points(vss_y1) [expr {$xm + 1.1}] [expr {$ym + 0.18}]
    lp_test_via via1 [expr {$xm + 0.5}] [expr {$points(vss_y1) + 0.2}] [expr {$xm + 1.1}] [expr {$points(vss_y2) - 0.2}]

    # IBT: XMOFF's drain up and over to the end of the tail gate bar
    set ibt_strip [expr {$xm + 0.835}]
    set ibt_y [expr {$points(ibt_y1) - 0.1}]
    lp_test_strip_via $ibt_strip [expr {$ym + 1.11}]
    lp_test_rect m2 [expr {$ibt_strip - 0.13}] [expr {$ym + 1.11}] [expr {$ibt_strip + 0.13}] [expr {$ibt_y + 0.6}]
    lp_test_rect m2 [expr {$points(ibt_x) - 0.6}] $ibt_y [expr {$ibt_strip + 0.13}] [expr {$ibt_y + 0.6}]
    lp_test_rect m1 [expr {$points(ibt_x) - 0.6}] $ibt_y $points(ibt_x) [expr {$ibt_y + 0.6}]
    lp_test_via via1 [expr {$points(ibt_x) - 0.46}] [expr {$ibt_y + 0.14}] [expr {$points(ibt_x) - 0.14}] [expr {$ibt_y + 0.46}]

    # EN inverter right of XMOFF, its output onto XMOFF's top gate pad
    set xe [expr {$xm + 2.7}]
    set inverter [lp_test_inverter XIE $xe $ym]
    set enb [lindex $inverter 4]
    set gate_y [expr {$ym + $off_top}]
    lp_test_rect m1 [expr {$xm + 0.91}] $gate_y [expr {$xm + 2.3}] [expr {$gate_y + 0.32}]
    lp_test_via via1 [expr {$xm + 1.98}] $gate_y [expr {$xm + 2.3}] [expr {$gate_y + 0.32}]
    lp_test_rect m2 [expr {$xm + 1.98}] $gate_y [expr {$enb + 0.13}] [expr {$gate_y + 0.32}]
    lp_test_rect m1 [expr {$xe + 0.91}] [expr {$ym + 2.75}] [expr {$xe + 2.2}] [expr {$ym + 3.05}]
    set en_pin [list [expr {$xe + 1.6}] [expr {$ym + 2.75}] [expr {$xe + 2.2}] [expr {$ym + 3.05}]]

    # inverter rings: NMOS down to VSS, PMOS round the right side to VDD
    lp_test_rect m1 [expr {$xe + 0.5}] $points(vss_y1) [expr {$xe + 1.1}] [expr {$ym + 0.18}]
    lp_test_via via1 [expr {$xe + 0.5}] [expr {$points(vss_y1) + 0.2}] [expr {$xe + 1.1}] [expr {$points(vss_y2) - 0.2}]
    set yp [expr {$ym + 3.4}]
    lp_test_via mcon [expr {$xe + 1.76}] [expr {$yp + 0.5}] [expr {$xe + 1.93}] [expr {$yp + 1.0}]
    lp_test_rect m1 [expr {$xe + 1.73}] [expr {$yp + 0.44}] [expr {$xe + 2.8}] [expr {$yp + 1.06}]
    lp_test_rect m1 [expr {$xe + 2.5}] [expr {$points(vdd_y) - 0.32}] [expr {$xe + 2.8}] [expr {$yp + 1.06}]
    lp_test_rect m1 [expr {$xe + 2.33}] [expr {$points(vdd_y) - 0.32}] [expr {$xe + 2.97}] [expr {$points(vdd_y) + 0.32}]
    lp_test_stack m1 m3 [expr {$xe + 2.65}] $points(vdd_y)

    # ---------------------------------------------------------- rails
    set left $sense_left
    lp_test_rect m2 $left $points(vss_y1) $mux_right $points(vss_y2)
    lp_test_rect m3 [expr {$points(pair_left) - 0.5}] [expr {$points(vdd_y) - 0.5}] [expr {$cap_right + 3.0}] [expr {$points(vdd_y) + 0.5}]
    lp_test_rect m2 [expr {$cap_right + 0.3}] [expr {$top_vss_y - 0.4}] $mux_right [expr {$top_vss_y + 0.4}]
    lp_test_rect m3 [expr {$cap_right + 1.5}] [expr {$points(top_vdd_y) - 0.5}] $mux_right [expr {$points(top_vdd_y) + 0.5}]

    # VDD riser on metal4 beside XCD
    set x_vdd [expr {$cap_right + 2.0}]
    lp_test_stack m3 m4 $x_vdd $points(vdd_y)
    lp_test_stack m3 m4 $x_vdd $points(top_vdd_y)
    lp_test_rect m4 [expr {$x_vdd - 0.5}] [expr {$points(vdd_y) - 0.32}] [expr {$x_vdd + 0.5}] [expr {$points(top_vdd_y) + 0.32}]

    # VSS riser on metal2, taking the hold bottom plates on the way
    set x_vss [expr {$cap_right + 0.62}]
    lp_test_rect m2 [expr {$x_vss - 0.32}] $points(vss_y1) [expr {$x_vss + 0.32}] [expr {$top_vss_y + 0.4}]
    lp_test_rect m3 [expr {$cap_right - 0.5}] [expr {$y_cap + 1.0}] [expr {$x_vss + 0.4}] [expr {$y_cap + 3.0}]
    lp_test_via via2 [expr {$x_vss - 0.32}] [expr {$y_cap + 1.68}] [expr {$x_vss + 0.32}] [expr {$y_cap + 2.32}]

    # ---------------------------------------------------------- current reads
    # ICOPY1 and ICOPY3 run straight from their pins across a clear area to
    # their gates. ICOPY1 passes under the stage-3 gate on metal3.
    set clear_width 72.0
    set copy_pin_x [expr {$mux_right + $clear_width}]
    set points(copy_pin_x) $copy_pin_x
    set y3 [lindex $tg(XT3) 3]
    set y1 [lindex $tg(XT1) 3]
    set x1_end [expr {[lindex $tg(XT1) 2] - 0.2}]
    lp_test_rect m2 [expr {[lindex $tg(XT3) 2] - 1.5}] $y3 $copy_pin_x [expr {$y3 + 0.6}]
    set y1_run [expr {$y1 - 1.0}]
    lp_test_rect m2 [expr {$x1_end - 0.64}] [expr {$y1_run - 0.1}] $x1_end [expr {$y1 + 0.6}]
    lp_test_via via2 [expr {$x1_end - 0.64}] [expr {$y1_run - 0.1}] $x1_end [expr {$y1_run + 0.54}]
    lp_test_rect m3 [expr {$x1_end - 0.64}] [expr {$y1_run - 0.1}] $copy_pin_x [expr {$y1_run + 0.54}]

    # ---------------------------------------------------------- ports
    lp_test_pin SENSE   1 m1 $sense_left [expr {$y0 - 0.2}] [expr {$sense_left + 0.6}] [expr {$y0 + 0.28}]
    lp_test_pin ICOPY1  2 m3 [expr {$copy_pin_x - 1.0}] [expr {$y1_run - 0.1}] $copy_pin_x [expr {$y1_run + 0.54}]
    lp_test_pin ICOPY3  3 m2 [expr {$copy_pin_x - 1.0}] $y3 $copy_pin_x [expr {$y3 + 0.6}]
    lp_test_pin IBT     4 m1 [expr {$points(ibt_x) - 0.6}] $ibt_y $points(ibt_x) [expr {$ibt_y + 0.6}]
    set index 5
    foreach {name pin} {XTD SDET XTR SREP XT1 SI1 XT3 SI3} {
        set x [dict get $select_pins $name]
        lp_test_pin $pin $index m1 $x [expr {$points(pin_y) - 0.6}] [expr {$x + 0.23}] $points(pin_y)
        incr index
    }
    lp_test_pin EN      9 m1 {*}$en_pin
    lp_test_pin ATEST  10 m3 [expr {$x_mux - 1.0}] [expr {$points(atest_y) - 0.32}] [expr {$x_mux}] [expr {$points(atest_y) + 0.32}]
    lp_test_pin VDD    11 m3 [expr {$mux_right - 2.0}] [expr {$points(top_vdd_y) - 0.5}] $mux_right [expr {$points(top_vdd_y) + 0.5}]
    lp_test_pin VSS    12 m2 $left $points(vss_y1) [expr {$left + 2.0}] $points(vss_y2)
}
