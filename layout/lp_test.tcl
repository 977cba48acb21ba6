# ----------------------------------------------------------------------------
# lp_test.tcl  Magic drawing of the test block
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- helpers
proc lp_test_place {name x y} {
    select cell $name
    move to [on_grid $x]um [on_grid $y]um
    return [bounds $name]
}

# A 0.64 um stack between two metals, centred on x y.
proc lp_test_stack {low high x y} {
    set layers {m1 m2 m3 m4}
    set vias {via1 via2 via3}
    set first [lsearch $layers $low]
    set last [lsearch $layers $high]
    for {set level $first} {$level < $last} {incr level} {
        grid_via [lindex $vias $level] [expr {$x - 0.32}] [expr {$y - 0.32}] [expr {$x + 0.32}] [expr {$y + 0.32}]
    }
}

# A via1 on a 0.23 um diffusion strip, widened to 0.26 um, from y up.
proc lp_test_strip_via {x y} {
    grid_rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.32}]
    grid_via via1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.32}]
}

# A strip taken to metal3 at height y through a 0.64 um metal2 pad.
proc lp_test_strip_m3 {x y} {
    lp_test_strip_via $x [expr {$y - 0.16}]
    grid_rect m2 [expr {$x - 0.32}] [expr {$y - 0.32}] [expr {$x + 0.32}] [expr {$y + 0.32}]
    grid_via via2 [expr {$x - 0.32}] [expr {$y - 0.32}] [expr {$x + 0.32}] [expr {$y + 0.32}]
}

# A metal2 run from a strip via at y_via to a metal3 bus at y_bus.
proc lp_test_strip_run {x y_via y_bus} {
    lp_test_strip_via $x $y_via
    grid_rect m2 [expr {$x - 0.13}] [expr {min($y_via, $y_bus)}] [expr {$x + 0.13}] [expr {max($y_via + 0.32, $y_bus)}]
    grid_rect m2 [expr {$x - 0.32}] [expr {$y_bus - 0.32}] [expr {$x + 0.32}] [expr {$y_bus + 0.32}]
    grid_via via2 [expr {$x - 0.32}] [expr {$y_bus - 0.32}] [expr {$x + 0.32}] [expr {$y_bus + 0.32}]
}

# A substrate ring of local interconnect, as the kit generators draw it.
proc lp_test_ring {x1 y1 x2 y2} {
    foreach side [list [list $x1 $y1 [expr {$x1 + 0.17}] $y2 v] [list [expr {$x2 - 0.17}] $y1 $x2 $y2 v] \
                      [list $x1 $y1 $x2 [expr {$y1 + 0.17}] h] [list $x1 [expr {$y2 - 0.17}] $x2 $y2 h]] {
        lassign $side a b c d direction
        grid_rect li $a $b $c $d
        if {$direction eq "v"} {
            grid_rect psc $a [expr {$b + 0.3}] $c [expr {$d - 0.3}]
        } else {
            grid_rect psc [expr {$a + 0.3}] $b [expr {$c - 0.3}] $d
        }
        grid_rect psd $a $b $c $d
    }
}

# Metal1 on a generator ring side, from x1 to x2 at the ring's y.
proc lp_test_ring_tap {x1 y x2} {
    grid_via mcon $x1 $y $x2 [expr {$y + 0.17}]
    grid_rect m1 [expr {$x1 - 0.06}] [expr {$y - 0.03}] [expr {$x2 + 0.06}] [expr {$y + 0.2}]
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
            grid_rect li $outer [expr {$y0 + 2.6}] [expr {$dummy + 0.23}] [expr {$y0 + 3.0}]
            grid_rect li $outer $pad_y1 [expr {$dummy + 0.53}] [expr {$pad_y1 + 0.17}]
        } else {
            grid_rect li [expr {$dummy + 0.5}] [expr {$y0 + 2.6}] $outer [expr {$y0 + 3.0}]
            grid_rect li [expr {$dummy + 0.2}] $pad_y1 $outer [expr {$pad_y1 + 0.17}]
        }
        grid_rect m1 [expr {$dummy + 0.03}] [expr {$y0 + 2.6}] [expr {$dummy + 0.70}] [expr {$y0 + 3.0}]
        grid_rect m1 [expr {$dummy - 0.05}] [expr {$pad_y1 - 0.03}] [expr {$dummy + 0.78}] [expr {$pad_y1 + 0.20}]
    }

    # gate bars
    set last [expr {$x0 + 7 * $pitch}]
    grid_rect m1 [expr {$x0 + 0.24}] [expr {$y0 + 0.05}] [expr {$last + 0.53}] [expr {$y0 + 0.28}]
    grid_rect m1 [expr {$x0 + 0.72}] [expr {$y0 + 5.60}] [expr {$last + 1.01}] [expr {$y0 + 5.83}]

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
    grid_rect m1 [expr {$x0 - 1.2}] $points(vss_y1) [expr {$x0 - 0.5}] $ring_bottom
    grid_via via1 [expr {$x0 - 1.2}] [expr {$points(vss_y1) + 0.2}] [expr {$x0 - 0.5}] [expr {$points(vss_y2) - 0.2}]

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
            ibt { grid_rect m1 [expr {$strip - 0.115}] [expr {$y + 5.70}] [expr {$strip + 0.115}] [expr {$y + 5.95}] }
        }
    }

    # ring to the end source strips
    foreach k {0 12} {
        set strip [expr {$x + 0.835 + 1.29 * $k}]
        grid_rect li [expr {$strip - 0.085}] [expr {$y + 0.18}] [expr {$strip + 0.085}] [expr {$y + 0.76}]
    }

    # gate bar, out past the ring on the right
    set points(ibt_y1) [expr {$y + 5.90}]
    set points(ibt_y2) [expr {$y + 6.13}]
    set points(ibt_x) [expr {$x + 17.6}]
    grid_rect m1 [expr {$x + 1.0}] $points(ibt_y1) $points(ibt_x) $points(ibt_y2)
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
    grid_rect li [expr {$x + 0.18}] [expr {$y + 1.2}] [expr {$x + 0.92}] [expr {$y + 1.4}]
    grid_rect li [expr {$x + 0.18}] [expr {$y_p + 1.4}] [expr {$x + 0.92}] [expr {$y_p + 1.8}]

    # spare gate pads, widened to the metal1 minimum area
    grid_rect m1 [expr {$x + 0.7}] [expr {$y + 0.66}] [expr {$x + 1.41}] [expr {$y + 0.89}]
    grid_rect m1 [expr {$x + 0.7}] [expr {$y_p + $p_top}] [expr {$x + 1.41}] [expr {$y_p + $p_top + 0.23}]

    # input between the two gate pads
    grid_rect m1 [expr {$x + 0.91}] [expr {$y + $n_top}] [expr {$x + 1.20}] [expr {$y_p + 0.89}]

    # output
    set out [expr {$x + 1.275}]
    lp_test_strip_via $out [expr {$y + 1.14}]
    lp_test_strip_via $out [expr {$y_p + 1.4}]
    grid_rect m2 [expr {$out - 0.13}] [expr {$y + 1.14}] [expr {$out + 0.13}] [expr {$y_p + 1.72}]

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
            grid_rect m2 [expr {$strip - 0.13}] $y_signal [expr {$strip + 0.13}] [expr {$y + $diff + 0.38}]
        } else {
            lp_test_strip_via $strip [expr {$y + $diff + $w - 0.38}]
            grid_rect m2 [expr {$strip - 0.13}] [expr {$y + $diff + $w - 0.38}] [expr {$strip + 0.13}] $y_atest
        }
    }

    # gate bars and link
    set pitch [expr {$nf == 1 ? 0.44 : 0.48}]
    set bar_right [expr {$x + 1.20 + $pitch * ($nf - 1)}]
    set link [expr {$x - 0.45}]
    grid_rect m1 $link [expr {$y + 0.66}] $bar_right [expr {$y + 0.89}]
    grid_rect m1 $link [expr {$y + $top_pad}] $bar_right [expr {$y + $top_pad + 0.23}]
    grid_rect m1 $link [expr {$y + 0.66}] [expr {$link + 0.23}] [expr {$y + $top_pad + 0.23}]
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
            grid_rect m2 [expr {$strip - 0.32}] [expr {$points(atest_y) - 0.32}] [expr {$strip + 0.32}] [expr {$points(atest_y) + 0.32}]
            grid_via via2 [expr {$strip - 0.32}] [expr {$points(atest_y) - 0.32}] [expr {$strip + 0.32}] [expr {$points(atest_y) + 0.32}]
        }
    }

    # signal bus
    set right [expr {[lindex $p_box 0] + 0.835 + 0.48 * $p_nf + 0.13}]
    grid_rect m2 [expr {$x + 0.5}] $y_signal $right [expr {$y_signal + 0.6}]

    # rings: NMOS to VSS below, PMOS to VDD above
    set n_ring [expr {[lindex $n_box 1] + 0.18}]
    lp_test_ring_tap [expr {[lindex $n_box 2] - 0.9}] $n_ring [expr {[lindex $n_box 2] - 0.3}]
    grid_rect m1 [expr {[lindex $n_box 2] - 0.9}] $points(vss_y1) [expr {[lindex $n_box 2] - 0.3}] $n_ring
    grid_via via1 [expr {[lindex $n_box 2] - 0.9}] [expr {$points(vss_y1) + 0.2}] [expr {[lindex $n_box 2] - 0.3}] [expr {$points(vss_y2) - 0.2}]
    set p_ring [expr {[lindex $p_box 3] - 0.35}]
    lp_test_ring_tap [expr {[lindex $p_box 2] - 0.9}] $p_ring [expr {[lindex $p_box 2] - 0.3}]
    grid_rect m1 [expr {[lindex $p_box 2] - 0.9}] $p_ring [expr {[lindex $p_box 2] - 0.3}] [expr {$points(top_vdd_y) + 0.32}]
    lp_test_stack m1 m3 [expr {[lindex $p_box 2] - 0.6}] $points(top_vdd_y)
    return [list $n_link $p_link [lindex $p_box 2] $y_signal]
}

# ---------------------------------------------------------------- copy-loop devices
# A kit MOS with both gate contacts and its ring. Magic's box is 0.055 um
# wider than the drawn nfet, so for both types the end strip lies 0.835 um
# inside it and the ring centre 0.265 um. The gate pads start 0.16 (nfet)
# or 0.205 um (pfet) beyond the diffusion.
proc lp_test_mos {name model x y w l nf} {
    lassign [device $name $model [on_grid $x] [on_grid $y] w $w l $l nf $nf guard 1] x1 y1 x2 y2
    if {[string match *pfet* $model]} {
        lassign {0.835 0.205 0.265} edge pad ring
    } else {
        lassign {0.835 0.16 0.265} edge pad ring
    }
    return [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 w $w l $l nf $nf \
        strip [expr {$x1 + $edge}] pitch [expr {($x2 - $x1 - 2 * $edge) / $nf}] \
        yc [expr {($y1 + $y2) / 2.0}] pad $pad ring $ring]
}

proc lp_test_strip_x {device k} {
    expr {[dict get $device strip] + $k * [dict get $device pitch]}
}

proc lp_test_finger_x {device k} {
    expr {[dict get $device strip] + ($k + 0.5) * [dict get $device pitch]}
}

# Strip k on metal2: a column of via1 cuts on the widened strip, and metal2
# from the strip to y. Returns the strip's x and its lower end.
proc lp_test_mos_strip {device k y} {
    set x [lp_test_strip_x $device $k]
    set half [expr {[dict get $device w] / 2.0}]
    set bottom [expr {[dict get $device yc] - $half}]
    set top [expr {[dict get $device yc] + $half}]
    set cuts [expr {max(1, int(($half * 2 - 0.06) / 0.36))}]
    set first [expr {$bottom + ($half * 2 - 0.36 * $cuts + 0.04) / 2.0}]
    grid_rect m1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
    for {set cut 0} {$cut < $cuts} {incr cut} {
        set cut_y [expr {$first + 0.36 * $cut}]
        grid_via via1 [expr {$x - 0.13}] $cut_y [expr {$x + 0.13}] [expr {$cut_y + 0.32}]
    }
    grid_rect m2 [expr {$x - 0.13}] [expr {min($y, $bottom)}] [expr {$x + 0.13}] [expr {max($y, $top)}]
    return [list $x $bottom]
}

# Gate bar over the pad row (top 1, bottom -1) of every finger, from the
# first finger to x_end. Returns the row's lower and upper edge.
proc lp_test_gate_bar {device side x_end} {
    set inner [expr {[dict get $device w] / 2.0 + [dict get $device pad]}]
    set yc [dict get $device yc]
    if {$side > 0} {
        set y1 [expr {$yc + $inner}]
    } else {
        set y1 [expr {$yc - $inner - 0.23}]
    }
    set x1 [expr {[lp_test_finger_x $device 0] - [dict get $device l] / 2.0 + 0.02}]
    grid_rect m1 $x1 $y1 $x_end [expr {$y1 + 0.23}]
    return [list $y1 [expr {$y1 + 0.23}]]
}

# ---------------------------------------------------------------- channel
# The copy loops are wired through metal3 tracks between the pass devices
# and the OTAs. A drop is metal2 with a via2 onto its track, a rise is
# metal4 with a via3, and the two never share an x.
proc lp_test_drop {net x y} {
    global lp_test_track lp_test_reach
    set track [dict get $lp_test_track $net]
    grid_rect m2 [expr {$x - 0.13}] [expr {min($y, $track)}] [expr {$x + 0.13}] [expr {max($y, $track)}]
    grid_via via2 [expr {$x - 0.32}] [expr {$track - 0.32}] [expr {$x + 0.32}] [expr {$track + 0.32}]
    dict lappend lp_test_reach $net $x
}

proc lp_test_rise {net x y {half 0.32}} {
    global lp_test_track lp_test_reach
    set track [dict get $lp_test_track $net]
    grid_rect m4 [expr {$x - $half}] [expr {min($y, $track) - 0.32}] [expr {$x + $half}] [expr {max($y, $track) + 0.32}]
    grid_via via3 [expr {$x - 0.32}] [expr {$track - 0.32}] [expr {$x + 0.32}] [expr {$track + 0.32}]
    dict lappend lp_test_reach $net $x
}


# Ring corner of a device to the track of net, through a metal2 jog to the
# left of the device, clear of its strips.
proc lp_test_ring_drop {x1 y1 ring net} {
    set cx [expr {$x1 + $ring}]
    set cy [expr {$y1 + $ring}]
    grid_via mcon [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    grid_via via1 [expr {$cx - 0.16}] [expr {$cy - 0.16}] [expr {$cx + 0.16}] [expr {$cy + 0.16}]
    grid_rect m2 [expr {$x1 - 0.75}] [expr {$cy - 0.16}] [expr {$cx + 0.16}] [expr {$cy + 0.16}]
    lp_test_drop $net [expr {$x1 - 0.6}] $cy
}

# ---------------------------------------------------------------- OTA devices
# One OTA device with its ring: strips, gate and ring each dropped to their
# tracks. Strip nets run from the left; the gate is taken from the bottom
# pads.
proc lp_test_ota_mos {name model x y w l strips gate ring_net} {
    set nf [expr {[llength $strips] - 1}]
    set device [lp_test_mos $name $model $x $y $w $l $nf]
    for {set k 0} {$k <= $nf} {incr k} {
        lassign [lp_test_mos_strip $device $k [dict get $device yc]] strip bottom
        lp_test_drop [lindex $strips $k] $strip $bottom
    }
    set last [lp_test_finger_x $device [expr {$nf - 1}]]
    lassign [lp_test_gate_bar $device -1 [expr {$last + $l / 2.0 - 0.02}]] pad_y1 pad_y2
    lp_test_gate_bar $device 1 [expr {$last + $l / 2.0 - 0.02}]
    set gate_x [lp_test_finger_x $device 0]
    grid_via via1 [expr {$gate_x - 0.16}] [expr {$pad_y2 - 0.32}] [expr {$gate_x + 0.16}] $pad_y2
    lp_test_drop $gate $gate_x [expr {$pad_y2 - 0.16}]
    lp_test_ring_drop [dict get $device x1] [dict get $device y1] [dict get $device ring] $ring_net
    return $device
}

# A one-finger switch (nfet, source right) or pull-up (pfet, source left)
# at l 0.15, its source tied to its ring, the gate brought out right of the
# ring on metal1.
proc lp_test_ota_switch {name gencell x y drain gate ring_net} {
    lassign [lp_test_finger $name $gencell 1 $x $y] box diff top_pad
    lassign $box x1 y1 x2 y2
    if {[string match pfet* $gencell]} {
        grid_rect li [expr {$x + 0.18}] [expr {$y + 1.4}] [expr {$x + 0.92}] [expr {$y + 1.8}]
        set strip [expr {$x + 1.275}]
        set via_y [expr {$y + 1.4}]
    } else {
        grid_rect li [expr {$x + 1.19}] [expr {$y + 1.2}] [expr {$x + 1.93}] [expr {$y + 1.4}]
        set strip [expr {$x + 0.835}]
        set via_y [expr {$y + 1.11}]
    }
    lp_test_strip_via $strip $via_y
    lp_test_drop $drain $strip $via_y

    # gate pads, the lower one out past the ring
    grid_rect m1 [expr {$x + 0.7}] [expr {$y + $top_pad}] [expr {$x + 1.41}] [expr {$y + $top_pad + 0.23}]
    grid_rect m1 [expr {$x + 0.7}] [expr {$y + 0.66}] [expr {$x2 + 0.45}] [expr {$y + 0.89}]
    grid_via via1 [expr {$x2 + 0.13}] [expr {$y + 0.6}] [expr {$x2 + 0.45}] [expr {$y + 0.92}]
    lp_test_drop $gate [expr {$x2 + 0.29}] [expr {$y + 0.76}]
    lp_test_ring_drop $x1 $y1 0.265 $ring_net
    return $box
}

# ---------------------------------------------------------------- pass device
# Sixteen or 32 fingers of 4 um at l 0.35: even strips (the copy drain) up
# to a metal2 bus above the ring, odd strips (PASS) down to y_pass. Both
# gate rows are joined and taken up on metal4, and so are the drain bus and
# the ring (VDD).
proc lp_test_pass {name nf x y copy gate y_pass pass_via} {
    set device [lp_test_mos $name sky130_fd_pr__pfet_01v8_lvt $x $y 4 0.35 $nf]
    lassign [list [dict get $device x1] [dict get $device y1] [dict get $device x2] [dict get $device y2]] x1 y1 x2 y2
    set bus_y [expr {$y2 + 0.6}]
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} {
            lp_test_mos_strip $device $k [expr {$bus_y + 0.2}]
        } else {
            lassign [lp_test_mos_strip $device $k $y_pass] strip
            if {$pass_via} {
                grid_rect m2 [expr {$strip - 0.32}] [expr {$y_pass - 0.32}] [expr {$strip + 0.32}] [expr {$y_pass + 0.32}]
                grid_via via2 [expr {$strip - 0.32}] [expr {$y_pass - 0.32}] [expr {$strip + 0.32}] [expr {$y_pass + 0.32}]
            }
        }
    }
    set last [lp_test_strip_x $device $nf]
    set gate_x [expr {$last + 0.76}]
    set drain_x [expr {$last + 2.0}]
    grid_rect m2 [expr {[lp_test_strip_x $device 0] - 0.13}] [expr {$bus_y - 0.2}] [expr {$drain_x + 0.32}] [expr {$bus_y + 0.2}]
    lp_test_stack m2 m4 $drain_x $bus_y
    lp_test_rise $copy $drain_x $bus_y

    # gate rows, joined right of the last strip
    lassign [lp_test_gate_bar $device -1 [expr {$gate_x + 0.2}]] low_y1
    lassign [lp_test_gate_bar $device 1 [expr {$gate_x + 0.2}]] high_y1 high_y2
    grid_rect m1 [expr {$gate_x - 0.2}] $low_y1 [expr {$gate_x + 0.2}] $high_y2
    set gate_y [dict get $device yc]
    lp_test_stack m1 m4 $gate_x $gate_y
    lp_test_rise $gate $gate_x $gate_y

    # ring to VDD
    set cx [expr {$x1 + 0.265}]
    set cy [expr {$y2 - 0.265}]
    grid_via mcon [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    grid_via via1 [expr {$cx - 0.16}] [expr {$cy - 0.16}] [expr {$cx + 0.16}] [expr {$cy + 0.16}]
    grid_rect m2 [expr {$x1 - 0.92}] [expr {$cy - 0.16}] [expr {$cx + 0.16}] [expr {$cy + 0.16}]
    lp_test_stack m2 m4 [expr {$x1 - 0.6}] $cy
    lp_test_rise VDD [expr {$x1 - 0.6}] $cy
    return $device
}

# ---------------------------------------------------------------- stage-1 divider PMOS
# XP1 (16 fingers), XP1O (4) and XP1B (2) as one row of 5 by 2 um fingers on
# GATE1. Even strips are VDD, up to a metal2 bus joined to the ring. Each odd
# strip serves two fingers and drops to the metal3 bus of its net below the
# row: XP1O and XP1B sit at the centre and XP1 about them, so that a linear
# gradient cancels between input and output.
proc lp_test_divider_pmos {x y buses} {
    set drains {ICOPY1 ICOPY1 ICOPY1 CASP1 ICOPY1 BIASN1 ICOPY1 CASP1 ICOPY1 ICOPY1 ICOPY1}
    set nf [expr {2 * [llength $drains]}]
    set device [lp_test_mos XPD1 sky130_fd_pr__pfet_01v8_lvt $x $y 5 2 $nf]
    lassign [list [dict get $device x1] [dict get $device y1] [dict get $device x2] [dict get $device y2]] x1 y1 x2 y2

    # The bus hugs the ring: the channel's lowest drops land 0.8 um above it.
    set bus_y [expr {$y2 + 0.3}]
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} {
            lp_test_mos_strip $device $k [expr {$bus_y + 0.2}]
        } else {
            set y_bus [dict get $buses [lindex $drains [expr {$k / 2}]]]
            lassign [lp_test_mos_strip $device $k $y_bus] strip
            grid_rect m2 [expr {$strip - 0.32}] [expr {$y_bus - 0.32}] [expr {$strip + 0.32}] [expr {$y_bus + 0.32}]
            grid_via via2 [expr {$strip - 0.32}] [expr {$y_bus - 0.32}] [expr {$strip + 0.32}] [expr {$y_bus + 0.32}]
        }
    }
    set last [lp_test_strip_x $device $nf]

    # gate rows, joined right of the last strip
    set gate_x [expr {$last + 0.76}]
    lassign [lp_test_gate_bar $device -1 [expr {$gate_x + 0.2}]] low_y1
    lassign [lp_test_gate_bar $device 1 [expr {$gate_x + 0.2}]] high_y1 high_y2
    grid_rect m1 [expr {$gate_x - 0.2}] $low_y1 [expr {$gate_x + 0.2}] $high_y2
    set gate_y [dict get $device yc]
    lp_test_stack m1 m4 $gate_x $gate_y
    lp_test_rise GATE1 $gate_x $gate_y

    # ring and source bus to VDD
    set cx [expr {$x1 + 0.265}]
    set cy [expr {$y2 - 0.265}]
    grid_via mcon [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    grid_via via1 [expr {$cx - 0.16}] [expr {$cy - 0.16}] [expr {$cx + 0.16}] [expr {$cy + 0.16}]
    grid_rect m2 [expr {$x1 - 0.92}] [expr {$cy - 0.16}] [expr {$cx + 0.16}] [expr {$cy + 0.16}]
    grid_rect m2 [expr {$x1 - 0.92}] [expr {$cy - 0.16}] [expr {$x1 - 0.28}] [expr {$bus_y + 0.2}]
    grid_rect m2 [expr {$x1 - 0.92}] [expr {$bus_y - 0.2}] [expr {[lp_test_strip_x $device $nf] + 0.13}] [expr {$bus_y + 0.2}]
    lp_test_stack m2 m4 [expr {$x1 - 0.6}] $cy
    lp_test_rise VDD [expr {$x1 - 0.6}] $cy
    return [list $x1 $y1 $x2 $y2 $gate_x]
}

# A metal4 riser from a metal3 run at y to the track of net.
proc lp_test_riser {net x y} {
    lp_test_stack m3 m4 $x $y
    lp_test_rise $net $x $y
}

# ---------------------------------------------------------------- copy loops
# Loop 3 takes the left half of the area and loop 1 the right: pass devices
# at the bottom, the track channel, the OTAs, and the four MIMs on top.
proc lp_test_loops {x0} {
    upvar #0 lp_test_points points
    global lp_test_track lp_test_reach
    set lp_test_reach [dict create]
    set lp_test_track [dict create \
        VSS    22.0  VDD    23.5  ICOPY3 20.8  VCOPY3 19.6  IBT    18.4 \
        GATE3  17.2  GATE1  17.2  OTA3   16.0  OTA1   16.0  TAIL3  14.8 \
        TAIL1  14.8  SW3    13.6  SW1    13.6  REF3   12.4  DREF1  12.4 \
        SI3    11.2  SI1    11.2  ICOPY1 10.0  VCOPY1 8.8 \
        CASP1  16.0  MIR1   14.8  BIASP1 11.2 \
        PASS1  7.6   BIASN1 6.4   MIRLOW 5.2   NOUT1  4.0   NIN1   2.8 \
        VSSLOW -5.25]

    # ---------------------------------------------------------- pass devices
    set y_pass 0.5
    set xp3 [lp_test_pass XPS3 32 [expr {$x0 + 2.0}] $y_pass ICOPY3 GATE3 [expr {$points(pass3_y) + 0.3}] 0]
    set points(pass3_end) [expr {[lp_test_strip_x $xp3 31] + 0.13}]

    # ---------------------------------------------------------- stage-1 divider
    # The PMOS row takes the pass device's place. Its three drain buses, and
    # PASS1 from the mux, rise on metal4 right of the row; the NMOS mirror
    # sits beyond them under the channel on its own short tracks, and the
    # PMOS cascode and its gate follower above the channel.
    set buses [dict create ICOPY1 -0.4 CASP1 -1.4 BIASN1 -3.4]
    lassign [lp_test_divider_pmos [expr {$x0 + 27.2}] $y_pass $buses] div_x1 div_y1 div_x2 div_y2 div_gate
    set x_rise [expr {$div_gate + 1.25}]
    foreach net {ICOPY1 CASP1 BIASN1} {
        set y_bus [dict get $buses $net]
        grid_rect m3 [expr {$div_x1 + 1.5}] [expr {$y_bus - 0.32}] [expr {$x_rise + 0.32}] [expr {$y_bus + 0.32}]
        lp_test_riser $net $x_rise $y_bus
        set x_rise [expr {$x_rise + 1.2}]
    }
    lp_test_riser PASS1 $x_rise [expr {$points(pass1_y) + 0.0}]
    set points(pass1_end) [expr {$x_rise + 0.32}]

    # NMOS mirror, XN1I and XN1O as one row in the order A B B A
    set x [expr {$x_rise + 2.2}]
    set y_low -4.3
    set device [lp_test_ota_mos XNM1 sky130_fd_pr__nfet_01v8 $x $y_low 4 2 {NIN1 VSSLOW NOUT1 VSSLOW NIN1} MIRLOW VSSLOW]
    set x [expr {[dict get $device x2] + 1.8}]
    set device [lp_test_ota_mos XN1A sky130_fd_pr__nfet_01v8 $x $y_low 4 1 {NIN1 MIRLOW NIN1} BIASN1 VSSLOW]
    set x [expr {[dict get $device x2] + 1.8}]
    set device [lp_test_ota_mos XN1B sky130_fd_pr__nfet_01v8 $x $y_low 4 1 {NOUT1 PASS1 NOUT1} BIASN1 VSSLOW]
    set x [expr {[dict get $device x2] + 1.8}]
    set device [lp_test_ota_mos XN1D sky130_fd_pr__nfet_01v8 $x $y_low 2 4 {BIASN1 VSSLOW} BIASN1 VSSLOW]
    set x_mir [expr {[dict get $device x2] + 1.0}]
    lp_test_riser MIR1 $x_mir [dict get $lp_test_track MIRLOW]
    dict lappend lp_test_reach MIRLOW $x_mir
    set right [expr {$x_mir + 1.5}]

    # PMOS cascode and its gate follower
    set x [expr {$div_gate + 2.5}]
    set y_ota 26.2
    set device [lp_test_ota_mos XP1C sky130_fd_pr__pfet_01v8_lvt $x $y_ota 5 1 {CASP1 MIR1 CASP1 MIR1 CASP1} BIASP1 VDD]
    set x [expr {[dict get $device x2] + 1.8}]
    set device [lp_test_ota_mos XF1 sky130_fd_pr__nfet_01v8 $x $y_ota 1 2 {VDD BIASP1} DREF1 VSS]
    set x [expr {[dict get $device x2] + 1.8}]
    set device [lp_test_ota_mos XF1T sky130_fd_pr__nfet_01v8 $x $y_ota 5 1 {BIASP1 SW1} IBT VSS]
    set right [expr {max($right, [dict get $device x2] + 1.0)}]
    set points(loop_right) $right

    # ---------------------------------------------------------- OTAs
    # Each input pair and each load pair is drawn as two equal devices side
    # by side in one orientation.
    set y_ota 26.2
    foreach {loop x pair_model pair_l pair_nf} [list 3 [expr {$x0 + 3.0}] sky130_fd_pr__nfet_01v8_lvt 1 2 \
                                                    1 [expr {$x0 + 42.0}] sky130_fd_pr__nfet_01v8 2 1] {
        set plus  [lrepeat [expr {$pair_nf + 1}] OTA$loop]
        set minus [lrepeat [expr {$pair_nf + 1}] GATE$loop]
        for {set k 1} {$k <= $pair_nf} {incr k 2} {
            lset plus $k TAIL$loop
            lset minus $k TAIL$loop
        }
        set device [lp_test_ota_mos XA${loop}T sky130_fd_pr__nfet_01v8 $x $y_ota 5 1 [list TAIL$loop SW$loop] IBT VSS]
        set x [expr {[dict get $device x2] + 1.8}]
        set box [lp_test_ota_switch XA${loop}S nfet_01v8 $x $y_ota SW$loop SI$loop VSS]
        set x [expr {[lindex $box 2] + 1.8}]
        set device [lp_test_ota_mos XA${loop}P $pair_model $x $y_ota 5 $pair_l $plus VCOPY$loop VSS]
        set x [expr {[dict get $device x2] + 1.8}]
        set gate_net [expr {$loop == 1 ? "DREF1" : "REF3"}]
        set device [lp_test_ota_mos XA${loop}N $pair_model $x $y_ota 5 $pair_l $minus $gate_net VSS]
        set x [expr {[dict get $device x2] + 2.5}]
        set device [lp_test_ota_mos XA${loop}L sky130_fd_pr__pfet_01v8_lvt $x $y_ota 5 2 [list OTA$loop VDD] OTA$loop VDD]
        set x [expr {[dict get $device x2] + 1.8}]
        set device [lp_test_ota_mos XA${loop}M sky130_fd_pr__pfet_01v8_lvt $x $y_ota 5 2 [list GATE$loop VDD] OTA$loop VDD]
        set x [expr {[dict get $device x2] + 1.8}]
        lp_test_ota_switch XA${loop}U pfet_01v8 $x $y_ota GATE$loop SI$loop VDD
    }

    # ---------------------------------------------------------- MIMs
    # Filters with their bottom plates on VSS, compensation with the bottom
    # plate on the copy drain. Each plate leaves on metal4: the top plate
    # from its lower edge, the bottom plate from the generator's own strip.
    set y_mim 34.2
    set mim_pitch 19.86
    foreach {name top bottom} {XCF3 REF3 VSS XCC3 GATE3 ICOPY3 XCC1 GATE1 ICOPY1 XCF1 DREF1 VSS} index {0 1 2 3} {
        set x [expr {$x0 + $index * $mim_pitch}]
        device $name sky130_fd_pr__cap_mim_m3_1 [on_grid $x] $y_mim w 16 l 16
        lp_test_rise $top [expr {$x + 8.0}] [expr {$y_mim + 1.0}]
        lp_test_rise $bottom [expr {$x + 17.6}] [expr {$y_mim + 1.0}] 0.24
        if {$name eq "XCF3"} {
            set points(ref3_entry) [expr {$x + 1.0}]
        }
    }
    set points(loop_top) [expr {$y_mim + 16.4}]

    # ---------------------------------------------------------- entries
    # IBT rises at the left edge from its run under the cell, and the two
    # selects drop from their metal3 runs over the VDD rail.
    grid_via via3 [expr {$x0 - 0.32}] [expr {$points(ibt_run_y) - 0.32}] [expr {$x0 + 0.32}] [expr {$points(ibt_run_y) + 0.32}]
    lp_test_rise IBT $x0 $points(ibt_run_y)
    foreach {net x} [list SI3 [expr {$x0 + 1.2}] SI1 [expr {$x0 + 40.2}]] {
        set y $points(${net}_y)
        grid_via via2 [expr {$x - 0.32}] [expr {$y - 0.32}] [expr {$x + 0.32}] [expr {$y + 0.32}]
        lp_test_drop $net $x $y
        set points(${net}_end) [expr {$x + 0.32}]
    }

    # pins at the right edge
    foreach net {ICOPY3 VCOPY3 DREF1 ICOPY1 VCOPY1} {
        dict lappend lp_test_reach $net [expr {$right - 0.4}]
    }
    dict unset lp_test_reach VDD
    dict unset lp_test_reach VSS
    join_tracks $lp_test_track $lp_test_reach

    # VSS and VDD tracks, joined to the mux rails at its right edge
    set vss_y [dict get $lp_test_track VSS]
    set vdd_y [dict get $lp_test_track VDD]
    grid_rect m3 [expr {$points(mux_right) - 0.8}] [expr {$vss_y - 0.4}] $right [expr {$vss_y + 0.4}]
    grid_via via2 [expr {$points(mux_right) - 0.72}] [expr {$vss_y - 0.32}] [expr {$points(mux_right) - 0.08}] [expr {$vss_y + 0.32}]
    grid_rect m3 [expr {$points(mux_right) - 0.5}] [expr {$vdd_y - 0.5}] $right [expr {$vdd_y + 0.5}]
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
    set xs [expr {$xr - 4.0}]
    device XRS3 sky130_fd_pr__res_high_po_0p35 $xs [expr {$y0 - 1.74}] l 19
    set sense_left [expr {$xs - 1.6}]

    # SENSE from its pin over the XRF head to XMD's gate bar
    grid_rect m1 $sense_left [expr {$y0 - 0.2}] $points(sense_x) [expr {$y0 + 0.28}]

    # SLP: XRF's far head, down on metal4 to the jog over XMR's gate bar
    set slp_x [expr {$xr + 1.005}]
    set slp_low [expr {$y0 + 6.62}]
    set slp_high [expr {$y0 + 21.2}]
    grid_rect m1 [expr {$slp_x - 0.32}] [expr {$y0 + 20.6}] [expr {$slp_x + 0.32}] [expr {$y0 + 21.8}]
    lp_test_stack m1 m4 $slp_x $slp_high
    grid_rect m4 [expr {$slp_x - 0.32}] [expr {$slp_low - 0.32}] [expr {$slp_x + 0.32}] [expr {$slp_high + 0.32}]
    lp_test_stack m1 m4 $slp_x $slp_low
    grid_rect m1 [expr {$slp_x - 0.32}] [expr {$slp_low - 0.32}] [expr {$points(slp_x) + 0.29}] [expr {$slp_low + 0.32}]
    grid_rect m1 $points(slp_x) [expr {$y0 + 5.60}] [expr {$points(slp_x) + 0.29}] [expr {$slp_low + 0.32}]

    # XRF and XRS3 rings to VSS
    foreach x [list $xr $xs] {
        lp_test_ring_tap [expr {$x + 0.5}] [expr {$y0 - 1.74 + 0.18}] [expr {$x + 1.5}]
        grid_rect m1 [expr {$x + 0.5}] $points(vss_y1) [expr {$x + 1.5}] [expr {$y0 - 1.74 + 0.18}]
        grid_via via1 [expr {$x + 0.5}] [expr {$points(vss_y1) + 0.2}] [expr {$x + 1.5}] [expr {$points(vss_y2) - 0.2}]
    }

    # REF3: the far head of XRS3 up on metal4 over the holds to the loops,
    # on the side away from SLP
    set ref3_x [expr {$xs + 1.005}]
    set points(ref3_y) [expr {$y0 + 40.0}]
    grid_rect m1 [expr {$ref3_x - 0.32}] [expr {$y0 + 20.6}] [expr {$ref3_x + 0.32}] [expr {$y0 + 21.8}]
    lp_test_stack m1 m4 $ref3_x $slp_high
    grid_rect m4 [expr {$ref3_x - 0.32}] [expr {$slp_high - 0.32}] [expr {$ref3_x + 0.32}] [expr {$points(ref3_y) + 0.32}]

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
    grid_rect m4 [expr {$slp_x - 0.32}] [expr {$slp_high - 0.32}] [expr {$x_cap + 1.5}] [expr {$slp_high + 0.32}]

    # REP up into XCR, DET up into XCD
    set x_rep [expr {$x_cap + 1.5 * $cap_pitch}]
    lp_test_stack m3 m4 $x_rep $points(rep_y)
    grid_rect m4 [expr {$x_rep - 0.32}] [expr {$points(rep_y) - 0.32}] [expr {$x_rep + 0.32}] [expr {$y_cap + 1.5}]
    set x_det [expr {$x_cap + 2.5 * $cap_pitch}]
    lp_test_stack m3 m4 $x_det $points(det_y)
    grid_rect m4 [expr {$x_det - 0.32}] [expr {$points(det_y) - 0.32}] [expr {$x_det + 0.32}] [expr {$y_cap + 1.5}]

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
        grid_rect m2 [expr {$x_drop - 0.32}] $y_signal [expr {$x_drop + 0.32}] [expr {$y_bus + 0.32}]
        grid_via via2 [expr {$x_drop - 0.32}] [expr {$y_bus - 0.32}] [expr {$x_drop + 0.32}] [expr {$y_bus + 0.32}]
        grid_rect m2 [expr {$x_drop - 0.32}] $y_signal [expr {[lindex $tg($name) 0] + 1.0}] [expr {$y_signal + 0.6}]
    }
    grid_rect m3 [expr {$points(pair_left) + 1.0}] [expr {$points(det_y) - 0.32}] [expr {[lindex $tg(XTD) 0] - 0.48}] [expr {$points(det_y) + 0.32}]
    grid_rect m3 [expr {$points(pair_left) + 2.0}] [expr {$points(rep_y) - 0.32}] [expr {[lindex $tg(XTR) 0] - 0.48}] [expr {$points(rep_y) + 0.32}]

    # ATEST bus
    grid_rect m3 [expr {$x_mux - 1.0}] [expr {$points(atest_y) - 0.32}] [expr {$mux_right - 2.0}] [expr {$points(atest_y) + 0.32}]

    # select inverters above their gates
    set y_inv [expr {$y0 + 14.0}]
    set select_pins {}
    foreach name {XTD XTR XT1 XT3} {
        lassign $tg($name) n_link p_link
        set inverter [lp_test_inverter ${name}I [expr {$n_link + 0.6}] $y_inv]
        lassign $inverter in_x1 in_y1 in_x2 in_y2 out

        # select to the NMOS link and the inverter input
        grid_rect m1 $n_link $y_mux [expr {$n_link + 0.23}] [expr {$y_inv + 3.0}]
        grid_rect m1 $n_link [expr {$y_inv + 2.75}] $in_x2 [expr {$y_inv + 3.05}]

        # complement down to the PMOS link
        set y_out [expr {$y_inv - 0.8}]
        grid_rect m2 [expr {$out - 0.13}] $y_out [expr {$out + 0.13}] [expr {$y_inv + 1.46}]
        grid_rect m2 [expr {$out - 0.13}] [expr {$y_out - 0.32}] [expr {$p_link + 0.55}] [expr {$y_out + 0.32}]
        grid_rect m1 $p_link [expr {$y_out - 0.32}] [expr {$p_link + 0.55}] [expr {$y_out + 0.32}]
        grid_via via1 $p_link [expr {$y_out - 0.32}] [expr {$p_link + 0.55}] [expr {$y_out + 0.32}]
        grid_rect m1 $p_link $y_mux [expr {$p_link + 0.23}] $y_out

        # inverter NMOS ring down to its gate's ring, PMOS ring up to VDD
        set inv_x [expr {$n_link + 0.6}]
        set n_top [expr {$y_mux + $tg_height($name) - 0.35}]
        lp_test_ring_tap [expr {$inv_x + 0.5}] $n_top [expr {$inv_x + 1.6}]
        grid_rect m1 [expr {$inv_x + 1.0}] $n_top [expr {$inv_x + 1.5}] [expr {$y_inv + 0.2}]
        set p_ring [expr {$y_inv + 3.4 + 3.01 - 0.17}]
        grid_rect m1 [expr {$inv_x + 0.5}] $p_ring [expr {$inv_x + 1.1}] [expr {$points(top_vdd_y) + 0.32}]
        lp_test_stack m1 m3 [expr {$inv_x + 0.8}] $points(top_vdd_y)

        # select up to its pin
        grid_rect m1 $n_link [expr {$y_inv + 3.0}] [expr {$n_link + 0.23}] $points(pin_y)
        lappend select_pins $name $n_link
    }

    # SI1 and SI3 also run to the copy loops on metal3 above the VDD rail
    set points(SI1_y) [expr {$points(top_vdd_y) + 1.15}]
    set points(SI3_y) [expr {$points(top_vdd_y) + 2.0}]
    foreach {name net} {XT1 SI1 XT3 SI3} {
        set x [expr {[dict get $select_pins $name] + 0.115}]
        lp_test_stack m1 m3 $x $points(${net}_y)
        set points(${net}_x) $x
    }

    # ---------------------------------------------------------- tail-gate pull-down
    # XMOFF holds IBT at VSS while EN is low, driven by the EN inverter.
    set xm [expr {$points(ibt_x) + 0.2}]
    set ym [expr {$y0 - 0.5}]
    lassign [lp_test_finger XMOFF nfet_01v8 1 $xm $ym] off_box off_diff off_top
    grid_rect li [expr {$xm + 1.19}] [expr {$ym + 1.2}] [expr {$xm + 1.93}] [expr {$ym + 1.4}]
    grid_rect m1 [expr {$xm + 0.7}] [expr {$ym + 0.66}] [expr {$xm + 1.41}] [expr {$ym + 0.89}]
    lp_test_ring_tap [expr {$xm + 0.5}] [expr {$ym + 0.18}] [expr {$xm + 1.6}]
    grid_rect m1 [expr {$xm + 0.5}] $points(vss_y1) [expr {$xm + 1.1}] [expr {$ym + 0.18}]
    grid_via via1 [expr {$xm + 0.5}] [expr {$points(vss_y1) + 0.2}] [expr {$xm + 1.1}] [expr {$points(vss_y2) - 0.2}]

    # IBT: XMOFF's drain up and over to the end of the tail gate bar
    set ibt_strip [expr {$xm + 0.835}]
    set ibt_y [expr {$points(ibt_y1) - 0.1}]
    lp_test_strip_via $ibt_strip [expr {$ym + 1.11}]
    grid_rect m2 [expr {$ibt_strip - 0.13}] [expr {$ym + 1.11}] [expr {$ibt_strip + 0.13}] [expr {$ibt_y + 0.6}]
    grid_rect m2 [expr {$points(ibt_x) - 0.6}] $ibt_y [expr {$ibt_strip + 0.13}] [expr {$ibt_y + 0.6}]
    grid_rect m1 [expr {$points(ibt_x) - 0.6}] $ibt_y $points(ibt_x) [expr {$ibt_y + 0.6}]
    grid_via via1 [expr {$points(ibt_x) - 0.46}] [expr {$ibt_y + 0.14}] [expr {$points(ibt_x) - 0.14}] [expr {$ibt_y + 0.46}]

    # IBT for the copy loops: down from XMOFF's drain on metal4 and under the
    # rails on metal3, away from DET and REP
    set ibt_low [expr {$ym + 0.25}]
    set points(ibt_run_y) [expr {$points(vss_y1) - 1.5}]
    set points(ibt_run_x) $ibt_strip
    grid_rect m2 [expr {$ibt_strip - 0.13}] $ibt_low [expr {$ibt_strip + 0.13}] [expr {$ym + 1.43}]
    lp_test_stack m2 m4 $ibt_strip $ibt_low
    grid_rect m4 [expr {$ibt_strip - 0.32}] [expr {$points(ibt_run_y) - 0.32}] [expr {$ibt_strip + 0.32}] [expr {$ibt_low + 0.32}]
    lp_test_stack m3 m4 $ibt_strip $points(ibt_run_y)

    # EN inverter right of XMOFF, its output onto XMOFF's top gate pad
    set xe [expr {$xm + 2.7}]
    set inverter [lp_test_inverter XIE $xe $ym]
    set enb [lindex $inverter 4]
    set gate_y [expr {$ym + $off_top}]
    grid_rect m1 [expr {$xm + 0.91}] $gate_y [expr {$xm + 2.3}] [expr {$gate_y + 0.32}]
    grid_via via1 [expr {$xm + 1.98}] $gate_y [expr {$xm + 2.3}] [expr {$gate_y + 0.32}]
    grid_rect m2 [expr {$xm + 1.98}] $gate_y [expr {$enb + 0.13}] [expr {$gate_y + 0.32}]
    grid_rect m1 [expr {$xe + 0.91}] [expr {$ym + 2.75}] [expr {$xe + 2.2}] [expr {$ym + 3.05}]
    set en_pin [list [expr {$xe + 1.6}] [expr {$ym + 2.75}] [expr {$xe + 2.2}] [expr {$ym + 3.05}]]

    # inverter rings: NMOS down to VSS, PMOS round the right side to VDD
    grid_rect m1 [expr {$xe + 0.5}] $points(vss_y1) [expr {$xe + 1.1}] [expr {$ym + 0.18}]
    grid_via via1 [expr {$xe + 0.5}] [expr {$points(vss_y1) + 0.2}] [expr {$xe + 1.1}] [expr {$points(vss_y2) - 0.2}]
    set yp [expr {$ym + 3.4}]
    grid_via mcon [expr {$xe + 1.76}] [expr {$yp + 0.5}] [expr {$xe + 1.93}] [expr {$yp + 1.0}]
    grid_rect m1 [expr {$xe + 1.73}] [expr {$yp + 0.44}] [expr {$xe + 2.8}] [expr {$yp + 1.06}]
    grid_rect m1 [expr {$xe + 2.5}] [expr {$points(vdd_y) - 0.32}] [expr {$xe + 2.8}] [expr {$yp + 1.06}]
    grid_rect m1 [expr {$xe + 2.33}] [expr {$points(vdd_y) - 0.32}] [expr {$xe + 2.97}] [expr {$points(vdd_y) + 0.32}]
    lp_test_stack m1 m3 [expr {$xe + 2.65}] $points(vdd_y)

    # ---------------------------------------------------------- rails
    set left $sense_left
    grid_rect m2 $left $points(vss_y1) $mux_right $points(vss_y2)
    grid_rect m3 [expr {$points(pair_left) - 0.5}] [expr {$points(vdd_y) - 0.5}] [expr {$cap_right + 3.0}] [expr {$points(vdd_y) + 0.5}]
    grid_rect m2 [expr {$cap_right + 0.3}] [expr {$top_vss_y - 0.4}] $mux_right [expr {$top_vss_y + 0.4}]
    grid_rect m3 [expr {$cap_right + 1.5}] [expr {$points(top_vdd_y) - 0.5}] $mux_right [expr {$points(top_vdd_y) + 0.5}]

    # VDD riser on metal4 beside XCD
    set x_vdd [expr {$cap_right + 2.0}]
    lp_test_stack m3 m4 $x_vdd $points(vdd_y)
    lp_test_stack m3 m4 $x_vdd $points(top_vdd_y)
    grid_rect m4 [expr {$x_vdd - 0.5}] [expr {$points(vdd_y) - 0.32}] [expr {$x_vdd + 0.5}] [expr {$points(top_vdd_y) + 0.32}]

    # VSS riser on metal2, taking the hold bottom plates on the way
    set x_vss [expr {$cap_right + 0.62}]
    grid_rect m2 [expr {$x_vss - 0.32}] $points(vss_y1) [expr {$x_vss + 0.32}] [expr {$top_vss_y + 0.4}]
    grid_rect m3 [expr {$cap_right - 0.5}] [expr {$y_cap + 1.0}] [expr {$x_vss + 0.4}] [expr {$y_cap + 3.0}]
    grid_via via2 [expr {$x_vss - 0.32}] [expr {$y_cap + 1.68}] [expr {$x_vss + 0.32}] [expr {$y_cap + 2.32}]

    # ---------------------------------------------------------- copy loops
    # PASS3 on metal2 and PASS1 on metal3 run from their gates to the pass
    # devices.
    set y3 [lindex $tg(XT3) 3]
    set y1 [lindex $tg(XT1) 3]
    set x1_end [expr {[lindex $tg(XT1) 2] - 0.2}]
    set y1_run [expr {$y1 - 1.0}]
    set points(pass3_y) $y3
    set points(pass1_y) [expr {$y1_run + 0.22}]
    set x_loops [expr {$mux_right + 1.0}]
    lp_test_loops $x_loops
    set right $points(loop_right)
    grid_rect m2 [expr {[lindex $tg(XT3) 2] - 1.5}] $y3 $points(pass3_end) [expr {$y3 + 0.6}]
    grid_rect m2 [expr {$x1_end - 0.64}] [expr {$y1_run - 0.1}] $x1_end [expr {$y1 + 0.6}]
    grid_via via2 [expr {$x1_end - 0.64}] [expr {$y1_run - 0.1}] $x1_end [expr {$y1_run + 0.54}]
    grid_rect m3 [expr {$x1_end - 0.64}] [expr {$y1_run - 0.1}] $points(pass1_end) [expr {$y1_run + 0.54}]

    # select runs, IBT run and REF3 into the top plate of XCF3
    foreach net {SI1 SI3} {
        grid_rect m3 [expr {$points(${net}_x) - 0.32}] [expr {$points(${net}_y) - 0.16}] $points(${net}_end) [expr {$points(${net}_y) + 0.16}]
    }
    grid_rect m3 [expr {$points(ibt_run_x) - 0.32}] [expr {$points(ibt_run_y) - 0.32}] [expr {$x_loops + 0.32}] [expr {$points(ibt_run_y) + 0.32}]
    grid_rect m4 [expr {$ref3_x - 0.32}] [expr {$points(ref3_y) - 0.32}] $points(ref3_entry) [expr {$points(ref3_y) + 0.32}]

    # VSS rail under the loops
    grid_rect m2 $mux_right $points(vss_y1) $right $points(vss_y2)

    # ---------------------------------------------------------- ports
    global lp_test_track
    grid_pin SENSE   1 m1 $sense_left [expr {$y0 - 0.2}] [expr {$sense_left + 0.6}] [expr {$y0 + 0.28}]
    set index 2
    foreach net {ICOPY1 ICOPY3 DREF1 VCOPY1 VCOPY3} {
        set y [dict get $lp_test_track $net]
        grid_pin $net $index m3 [expr {$right - 1.0}] [expr {$y - 0.4}] $right [expr {$y + 0.4}]
        incr index
    }
    grid_pin IBT     7 m1 [expr {$points(ibt_x) - 0.6}] $ibt_y $points(ibt_x) [expr {$ibt_y + 0.6}]
    set index 8
    foreach {name pin} {XTD SDET XTR SREP XT1 SI1 XT3 SI3} {
        set x [dict get $select_pins $name]
        grid_pin $pin $index m1 $x [expr {$points(pin_y) - 0.6}] [expr {$x + 0.23}] $points(pin_y)
        incr index
    }
    grid_pin EN     12 m1 {*}$en_pin
    grid_pin ATEST  13 m3 [expr {$x_mux - 1.0}] [expr {$points(atest_y) - 0.32}] [expr {$x_mux}] [expr {$points(atest_y) + 0.32}]
    grid_pin VDD    14 m3 [expr {$mux_right - 2.0}] [expr {$points(top_vdd_y) - 0.5}] $mux_right [expr {$points(top_vdd_y) + 0.5}]
    grid_pin VSS    15 m2 $left $points(vss_y1) [expr {$left + 2.0}] $points(vss_y2)
}
