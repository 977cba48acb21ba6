# ----------------------------------------------------------------------------
# lp_bias.tcl  Magic drawing of the bias block
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- shapes
# A via of 0.64 um a side, as the stacked vias need.
proc lp_bias_via {layers x y} {
    foreach layer $layers {
        grid_rect $layer [expr {$x - 0.32}] [expr {$y - 0.32}] [expr {$x + 0.32}] [expr {$y + 0.32}]
    }
}

# ---------------------------------------------------------------- devices
# Generator offsets: the end strip of an nfet lies 0.78 um inside its box
# and that of a pfet 0.835 um, the gate pads are 0.23 um rows that start
# 0.16 um (nfet) or 0.205 um (pfet) beyond the diffusion, and the ring is
# 0.17 um wide, 0.125 um (nfet) or 0.18 um (pfet) inside the box.
proc lp_bias_mos {name model x y w l nf args} {
    box 0 0 0 0
    magic::gencell sky130::$model $name w $w l $l nf $nf {*}$args
    select cell $name
    move to [on_grid $x]um [on_grid $y]um
    lassign [bounds $name] x1 y1 x2 y2
    if {[string match *pfet* $model]} {
        set edge 0.835
        set pad 0.205
    } else {
        set edge 0.78
        set pad 0.16
    }
    set pitch [expr {($x2 - $x1 - 2 * $edge) / $nf}]
    return [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 nf $nf w $w l $l \
        strip [expr {$x1 + $edge}] pitch $pitch yc [expr {($y1 + $y2) / 2.0}] \
        half [expr {$w / 2.0}] pad $pad]
}

proc lp_bias_strip_x {device k} {
    expr {[dict get $device strip] + $k * [dict get $device pitch]}
}

proc lp_bias_finger_x {device k} {
    expr {[dict get $device strip] + ($k + 0.5) * [dict get $device pitch]}
}

# pad row of a device, top (1) or bottom (-1): lower and upper edge
proc lp_bias_pad_row {device side} {
    set yc [dict get $device yc]
    set inner [expr {[dict get $device half] + [dict get $device pad]}]
    if {$side > 0} {
        return [list [expr {$yc + $inner}] [expr {$yc + $inner + 0.23}]]
    }
    return [list [expr {$yc - $inner - 0.23}] [expr {$yc - $inner}]]
}

# Strip k on metal2: a column of via1 cuts on the widened strip, and metal2
# from the strip to y.
proc lp_bias_strip {device k y} {
    set x [lp_bias_strip_x $device $k]
    set yc [dict get $device yc]
    set half [dict get $device half]
    set bottom [expr {$yc - $half}]
    set top [expr {$yc + $half}]
    set cuts [expr {max(1, int(($half * 2 - 0.06) / 0.36))}]
    set first [expr {$bottom + ($half * 2 - 0.36 * $cuts + 0.04) / 2.0}]
    grid_rect m1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
    for {set cut 0} {$cut < $cuts} {incr cut} {
        set cut_y [expr {$first + 0.36 * $cut}]
        grid_rect via1 [expr {$x - 0.13}] $cut_y [expr {$x + 0.13}] [expr {$cut_y + 0.32}]
    }
    grid_rect m2 [expr {$x - 0.13}] [expr {min($y, $bottom)}] [expr {$x + 0.13}] [expr {max($y, $top)}]
    return $x
}

# Gate bar on metal1 over the pad row of fingers first to last.
proc lp_bias_gate_bar {device side first last} {
    lassign [lp_bias_pad_row $device $side] y1 y2
    set reach [expr {[dict get $device l] / 2.0}]
    grid_rect m1 [expr {[lp_bias_finger_x $device $first] - $reach}] $y1 \
        [expr {[lp_bias_finger_x $device $last] + $reach}] $y2
    return [list $y1 $y2]
}

# ---------------------------------------------------------------- channel
# Nets between the PMOS array and the NMOS row run on metal3 tracks. Drops
# from the PMOS side are metal2 with a via2 onto the track, rises from the
# NMOS side metal4 with a via3, so a drop and a rise never meet.
proc lp_bias_drop {net x y} {
    global lp_bias_track lp_bias_reach
    set track [dict get $lp_bias_track $net]
    grid_rect m2 [expr {$x - 0.13}] [expr {min($track - 0.32, $y)}] [expr {$x + 0.13}] [expr {max($track + 0.32, $y)}]
    lp_bias_via via2 $x $track
    dict lappend lp_bias_reach $net $x
}

# A rise starts from metal2 at (x, y) with a via2 and via3 stack there.
proc lp_bias_rise {net x y} {
    global lp_bias_track lp_bias_reach
    set track [dict get $lp_bias_track $net]
    lp_bias_via {via2 via3} $x $y
    grid_rect m4 [expr {$x - 0.32}] [expr {$y - 0.32}] [expr {$x + 0.32}] [expr {$track + 0.32}]
    lp_bias_via via3 $x $track
    dict lappend lp_bias_reach $net $x
}


# Track ends for the port labels.
proc lp_bias_track_pin {net index} {
    global lp_bias_track lp_bias_reach
    set y [dict get $lp_bias_track $net]
    set x [tcl::mathfunc::min {*}[dict get $lp_bias_reach $net]]
    pin $net $index m3 [on_grid [expr {$x - 0.4}]] [on_grid [expr {$y - 0.4}]] \
        [on_grid [expr {$x + 0.4}]] [on_grid [expr {$y + 0.4}]]
}

# ---------------------------------------------------------------- small devices
# Single-finger NMOS: strip 0 leaves to the left and strip 1 to the right on
# metal2, the gate from its top pad, each rising to its track. A source on
# VSS goes down to the VSS bus instead.
proc lp_bias_small_nmos {name x y w l drain gate source vss_y} {
    set device [lp_bias_mos $name sky130_fd_pr__nfet_01v8 $x $y $w $l 1 viagb 100]
    set yc [dict get $device yc]
    set x1 [dict get $device x1]
    set x2 [dict get $device x2]
    set rise_y [expr {[dict get $device y2] + 1.0}]
    if {$source eq "VSS"} {
        lp_bias_strip $device 0 $vss_y
    } else {
        set strip [lp_bias_strip $device 0 $yc]
        grid_rect m2 [expr {$x1 - 0.8}] [expr {$yc - 0.13}] $strip [expr {$yc + 0.13}]
        lp_bias_rise $source [expr {$x1 - 0.8}] $yc
    }
    set strip [lp_bias_strip $device 1 $yc]
    grid_rect m2 $strip [expr {$yc - 0.13}] [expr {$x2 + 0.8}] [expr {$yc + 0.13}]
    lp_bias_rise $drain [expr {$x2 + 0.8}] $yc
    lassign [lp_bias_pad_row $device 1] pad_y1 pad_y2
    set gate_x [lp_bias_finger_x $device 0]
    grid_rect via1 [expr {$gate_x - 0.16}] $pad_y1 [expr {$gate_x + 0.16}] [expr {$pad_y1 + 0.32}]
    grid_rect m2 [expr {$gate_x - 0.13}] $pad_y1 [expr {$gate_x + 0.13}] $rise_y
    lp_bias_rise $gate $gate_x $rise_y
    lp_bias_vss_tie $device $vss_y
    lp_bias_pads $device
    return $device
}

# The unused pad of a single finger is under the metal1 minimum area, so
# both pads are widened.
proc lp_bias_pads {device} {
    set x [lp_bias_finger_x $device 0]
    foreach side {1 -1} {
        lassign [lp_bias_pad_row $device $side] y1 y2
        grid_rect m1 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    }
}

# Ring of an NMOS device to the VSS bus through its bottom metal1.
proc lp_bias_vss_tie {device vss_y} {
    set y1 [dict get $device y1]
    grid_rect via1 [expr {[dict get $device x1] + 0.4}] [expr {$y1 + 0.08}] \
        [expr {[dict get $device x2] - 0.4}] [expr {$y1 + 0.34}]
}

# Single-finger PMOS in the top row: a source on VDD rises to the VDD bus,
# other strips leave sideways and drop, the gate drops from its bottom pad.
proc lp_bias_small_pmos {name x top w l drain gate source vdd_y} {
    set height [expr {$w + 2.19}]
    set device [lp_bias_mos $name sky130_fd_pr__pfet_01v8 $x [expr {$top - $height}] $w $l 1 viagt 100]
    set yc [dict get $device yc]
    set x1 [dict get $device x1]
    set x2 [dict get $device x2]
    set drop_y [expr {[dict get $device y1] - 0.5}]
    if {$source eq "VDD"} {
        lp_bias_strip $device 0 $vdd_y
    } else {
        set strip [lp_bias_strip $device 0 $yc]
        grid_rect m2 [expr {$x1 - 0.8}] [expr {$yc - 0.13}] $strip [expr {$yc + 0.13}]
        lp_bias_drop $source [expr {$x1 - 0.67}] $yc
    }
    set strip [lp_bias_strip $device 1 $yc]
    grid_rect m2 $strip [expr {$yc - 0.13}] [expr {$x2 + 0.8}] [expr {$yc + 0.13}]
    lp_bias_drop $drain [expr {$x2 + 0.67}] $yc
    lassign [lp_bias_pad_row $device -1] pad_y1 pad_y2
    set gate_x [lp_bias_finger_x $device 0]
    grid_rect via1 [expr {$gate_x - 0.16}] [expr {$pad_y2 - 0.32}] [expr {$gate_x + 0.16}] $pad_y2
    lp_bias_drop $gate $gate_x $pad_y2
    lp_bias_pads $device
    return $device
}

# ---------------------------------------------------------------- PMOS groups
# The PMOS array is three groups, one above the other. The lowest drops
# straight into the channel. The upper two take their nets on tracks of
# their own over the cascode row, keyed NET.group, each cascode drain with a
# via2 on its strip.
proc lp_bias_key {net group} {
    if {$group == 2} {
        return $net
    }
    return $net.$group
}

proc lp_bias_pfet_width {count l} {
    expr {$count * ($l + 0.29) + 1.67}
}

# One group: each top device at L 1 with its cascode centred below and the
# PX bus between, the GP bar under the top row and the GC bar under the
# cascodes. Items are top count cascode cascode_count x; no cascode marks
# the diode MPB.
proc lp_bias_pmos_group {group items cascode_y drains} {
    set finger_w   5
    set ring_share 0.53    ;# the boxes of the two rows overlap so that their rings merge
    set cascode_yc [expr {$cascode_y + $finger_w / 2.0 + 1.095}]
    set top_y      [expr {$cascode_y + $finger_w + 2.19 - $ring_share}]
    set top_yc     [expr {$top_y + $finger_w / 2.0 + 1.095}]
    set vdd_y      [expr {$top_y + $finger_w + 2.19 - 0.18 - 0.2}]
    set px_y1      [expr {$cascode_yc + $finger_w / 2.0 + 0.2}]
    set px_y2      [expr {$top_yc - $finger_w / 2.0 - 0.2}]
    set gp_first ""
    set gc_first ""
    set left ""

    foreach {top count cascode cascode_count x} $items {
        set device [lp_bias_mos $top sky130_fd_pr__pfet_01v8 $x $top_y $finger_w 1 $count viagt 100]
        if {$left eq ""} {
            set left [dict get $device x1]
        }
        set right [dict get $device x2]

        # sources up to VDD
        for {set k 0} {$k <= $count} {incr k 2} {
            lp_bias_strip $device $k [expr {$vdd_y + 0.5}]
        }
        if {$cascode eq ""} {
            # diode: the drain drops to GC and takes the gate bar
            lassign [lp_bias_gate_bar $device -1 0 1] bar_y1 bar_y2
            set drain_x [lp_bias_strip $device 1 $bar_y2]
            grid_rect via1 [expr {$drain_x - 0.13}] [expr {$bar_y2 - 0.32}] [expr {$drain_x + 0.13}] $bar_y2
            lp_bias_drop [lp_bias_key GC $group] $drain_x $bar_y2
            continue
        }

        # drains down to the PX bus
        set first_x [lp_bias_strip_x $device 1]
        set last_x [lp_bias_strip_x $device [expr {$count % 2 ? $count : $count - 1}]]
        for {set k 1} {$k <= $count} {incr k 2} {
            lp_bias_strip $device $k $px_y1
        }
        lassign [lp_bias_gate_bar $device -1 0 [expr {$count - 1}]] gp_y1 gp_y2
        if {$gp_first eq ""} {
            set gp_first $device
        }
        set gp_last $device

        # cascode centred below, sources up to the PX bus, drains down
        set width [lp_bias_pfet_width $cascode_count 0.5]
        set centre [expr {([dict get $device x1] + [dict get $device x2]) / 2.0}]
        set under [lp_bias_mos $cascode sky130_fd_pr__pfet_01v8 [expr {$centre - $width / 2.0}] $cascode_y \
            $finger_w 0.5 $cascode_count]
        set first_x [expr {min($first_x, [lp_bias_strip_x $under 0])}]
        set last_x [expr {max($last_x, [lp_bias_strip_x $under $cascode_count])}]
        grid_rect m2 [expr {$first_x - 0.13}] $px_y1 [expr {$last_x + 0.13}] $px_y2
        for {set k 0} {$k <= $cascode_count} {incr k 2} {
            lp_bias_strip $under $k $px_y2
        }
        lassign [lp_bias_gate_bar $under -1 0 [expr {$cascode_count - 1}]] gc_y1 gc_y2
        set drop_y [expr {$group == 2 ? $cascode_y - 0.2 : $cascode_yc}]
        set drain [lp_bias_key [dict get $drains $cascode] $group]
        for {set k 1} {$k <= $cascode_count} {incr k 2} {
            set strip [lp_bias_strip $under $k $drop_y]
            lp_bias_drop $drain $strip $drop_y
        }
        if {$gc_first eq ""} {
            set gc_first $under
        }
        set gc_last $under
    }

    # GP bar over the top gates but MPB's, dropped at its left end
    set gp_x [expr {[dict get $gp_first x1] - 1.2}]
    grid_rect m1 [expr {$gp_x - 0.2}] $gp_y1 [expr {[lp_bias_finger_x $gp_last [expr {[dict get $gp_last nf] - 1}]] + 0.5}] $gp_y2
    grid_rect via1 [expr {$gp_x - 0.16}] [expr {$gp_y2 - 0.32}] [expr {$gp_x + 0.16}] $gp_y2
    lp_bias_drop [lp_bias_key GP $group] $gp_x $gp_y2

    # GC bar over the cascodes, dropped left of the first
    set gc_x [expr {[dict get $gc_first x1] - 1.0}]
    grid_rect m1 [expr {$gc_x - 0.2}] $gc_y1 [expr {[lp_bias_finger_x $gc_last [expr {[dict get $gc_last nf] - 1}]] + 0.25}] $gc_y2
    grid_rect via1 [expr {$gc_x - 0.16}] [expr {$gc_y2 - 0.32}] [expr {$gc_x + 0.16}] $gc_y2
    lp_bias_drop [lp_bias_key GC $group] $gc_x $gc_y2

    return [dict create left $left right $right vdd_y $vdd_y top_y $top_y \
        array_top [expr {$top_y + $finger_w + 2.19}]]
}

# VDD bus of a group over the ring tops, from x1 to the group's right end.
proc lp_bias_vdd_bus {x1 left right vdd_y} {
    grid_rect m2 $x1 $vdd_y [expr {$right + 0.5}] [expr {$vdd_y + 1.0}]
    grid_rect via1 [expr {$left + 1.0}] $vdd_y [expr {$right - 1.0}] [expr {$vdd_y + 0.26}]
}

# ---------------------------------------------------------------- resistors
# A row of 1p41 segments in one ring, a dummy at each end with both pads on
# the ring, so that LVS drops it. Returns the box and the segment centres.
proc lp_bias_resistor_row {name x y l count} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 $name l $l nx [expr {$count + 2}] viagl 100 viagr 100
    select cell $name
    move to [on_grid $x]um [on_grid $y]um
    lassign [bounds $name] x1 y1 x2 y2
    set yc [expr {($y1 + $y2) / 2.0}]
    set low [expr {$yc - $l / 2.0 + 0.055}]
    set high [expr {$yc + $l / 2.0 - 0.055}]
    set centres {}
    for {set segment 0} {$segment < $count + 2} {incr segment} {
        lappend centres [expr {$x1 + 1.48 + 1.89 * $segment}]
    }
    foreach {pad_y1 pad_y2} [list [expr {$low - 2.105}] $low $high [expr {$high + 2.105}]] {
        grid_rect m1 [expr {$x1 + 0.095}] $pad_y1 [expr {[lindex $centres 0] + 0.655}] $pad_y2
        grid_rect m1 [expr {[lindex $centres end] - 0.655}] $pad_y1 [expr {$x2 - 0.095}] $pad_y2
    }
    return [list $x1 $y1 $x2 $y2 [lrange $centres 1 end-1] [expr {$low - 1.05}] [expr {$high + 1.05}]]
}

# ---------------------------------------------------------------- cell
# A 12-finger reference-row cascode with its gate on IREF.
proc lp_bias_cascode {name drain source x y finger_w length vss_y} {
    set device [lp_bias_mos $name sky130_fd_pr__nfet_01v8 $x $y $finger_w $length 12 viagb 100]
    set rise_y [expr {[dict get $device y2] + 1.0}]
    for {set k 0} {$k <= 12} {incr k} {
        set strip [lp_bias_strip $device $k $rise_y]
        lp_bias_rise [expr {$k % 2 ? $drain : $source}] $strip $rise_y
    }
    lp_bias_gate_bar $device 1 0 11
    lassign [lp_bias_pad_row $device 1] pad_y1 pad_y2
    set gate_x [lp_bias_finger_x $device 5]
    grid_rect via1 [expr {$gate_x - 0.16}] $pad_y1 [expr {$gate_x + 0.16}] [expr {$pad_y1 + 0.32}]
    grid_rect m2 [expr {$gate_x - 0.13}] $pad_y1 [expr {$gate_x + 0.13}] [expr {$rise_y + 1.6}]
    lp_bias_rise IREF $gate_x [expr {$rise_y + 1.6}]
    lp_bias_vss_tie $device $vss_y
    return $device
}

proc draw_lp_bias {} {
    global lp_bias_track lp_bias_reach
    set lp_bias_reach [dict create]

    set finger_w    5
    set mirror_l    2
    set rf_l        13.1
    set rn_l        24.85
    set mim_w       30
    set mim_l       25
    set mim_units   7
    set ring_share  0.53

    array set drains {
        MPC3A REP3 MPC2A REP2 MPC1A REP1 MPC0 GP MPC1B REP1 MPC2B REP2 MPC3B REP3 MPC4 PY4
    }

    # ------------------------------------------------------------ floorplan
    # From the bottom: the three filters, the VSS bus, the NMOS row with the
    # resistors, the channel and the three PMOS groups. Nets that reach the
    # resistors take the upper tracks, above the top pad of RN; the others
    # start right of the resistors and take the lower ones.
    set mim_pitch_x [expr {$mim_w + 1.86}]
    set mim_pitch_y [expr {$mim_l + 0.4 + 1.2}]
    set mim_x       9.5
    set mim_height  [expr {3 * $mim_pitch_y - 1.2}]
    set vss_y       [expr {$mim_height + 3.0}]
    set row_y       [expr {$vss_y - 0.08}]
    set upper_nets  {VDD GP GC REP3 REP2 REP1 IREF NG}
    set lower_nets  {PY4 IBT ENB EN AWAKE SLEEP NS0 NS1 NX0 NX1 NX2}
    set nets        [concat $upper_nets $lower_nets]
    set lowest_upper [expr {$row_y + $rn_l + 5.6}]
    set channel_top [expr {$lowest_upper + 1.2 * ([llength $upper_nets] - 1)}]
    set lp_bias_track [dict create]
    set index 0
    foreach net $nets {
        dict set lp_bias_track $net [expr {$channel_top - 1.2 * $index}]
        incr index
    }

    # ------------------------------------------------------------ PMOS array
    # Group 1 holds MP0 at the centre with the halves of MP1 and MP2 either
    # side. MP3A is in group 0 and MP3B in group 2, placed point-symmetric
    # about MP0, so every replica source has its centroid on MP0's in x and
    # in y. MP4, MPB and the clamps fill the left of group 2.
    set group_pitch 16.0
    set left        4.0
    set x $left
    set middle {}
    foreach {top count cascode cascode_count} {
        MP2A 34 MPC2A 17
        MP1A 42 MPC1A 21
        MP0  20 MPC0  10
        MP1B 41 MPC1B 21
        MP2B 33 MPC2B 17
    } {
        lappend middle $top $count $cascode $cascode_count $x
        if {$top eq "MP0"} {
            set centre [expr {$x + [lp_bias_pfet_width $count 1] / 2.0}]
        }
        set x [expr {$x + [lp_bias_pfet_width $count 1] - $ring_share}]
    }
    set mp3b_x [expr {2 * $centre - $left - [lp_bias_pfet_width 119 1]}]
    set mp4_x  [expr {$mp3b_x - [lp_bias_pfet_width 4 1] + $ring_share}]
    set mpb_x  [expr {$mp4_x - 3.0 - [lp_bias_pfet_width 2 1]}]
    set lower  [list MPB 2 {} 0 $mpb_x MP4 4 MPC4 2 $mp4_x MP3B 119 MPC3B 60 $mp3b_x]

    set base [expr {$channel_top + 2.0}]
    set groups [list \
        0 [list MP3A 119 MPC3A 60 $left] [expr {$base + 2 * $group_pitch}] \
        1 $middle [expr {$base + $group_pitch}] \
        2 $lower $base]
    set local_nets {GP GC REP1 REP2 REP3}
    set group_nets(0) {GP GC REP3}
    set group_nets(1) {GP GC REP1 REP2}
    foreach group {0 1} {
        set cascode_yc [expr {$base + (2 - $group) * $group_pitch + $finger_w / 2.0 + 1.095}]
        set slot 0
        foreach net $group_nets($group) {
            dict set lp_bias_track [lp_bias_key $net $group] [expr {$cascode_yc + 1.8 - 1.2 * $slot}]
            incr slot
        }
    }
    set cell_right 0
    foreach {group items cascode_y} $groups {
        set placed [lp_bias_pmos_group $group $items $cascode_y [array get drains]]
        set info($group) $placed
        set cell_right [expr {max($cell_right, [dict get $placed right])}]
    }

    # power-down clamps, enable switch and inverter left of MPB
    set array_top [dict get $info(2) array_top]
    set vdd_y [dict get $info(2) vdd_y]
    set x [expr {$mpb_x - 20.0}]
    set clamps_left $x
    foreach {name drain gate source w l} {
        XMPI ENB EN    VDD 1 0.15
        XMPS IBT ENB   PY4 2 0.18
        XSPC GC  AWAKE VDD 2 0.15
        XSPP GP  AWAKE VDD 2 0.15
    } {
        set device [lp_bias_small_pmos $name $x $array_top $w $l $drain $gate $source [expr {$vdd_y + 0.5}]]
        set x [expr {[dict get $device x2] + 2.4}]
    }

    # VDD buses joined at the left edge, dropped left of the clamps, and one
    # n-well over the three groups
    set bus_x [expr {$left - 2.4}]
    lp_bias_vdd_bus $bus_x $left [dict get $info(0) right] [dict get $info(0) vdd_y]
    lp_bias_vdd_bus $bus_x $left [dict get $info(1) right] [dict get $info(1) vdd_y]
    lp_bias_vdd_bus $bus_x $clamps_left [dict get $info(2) right] $vdd_y
    grid_rect m2 $bus_x $vdd_y [expr {$bus_x + 0.4}] [expr {[dict get $info(0) vdd_y] + 1.0}]
    lp_bias_drop VDD [expr {$clamps_left - 2.0}] [expr {$vdd_y + 0.5}]
    paint_nwell [expr {$left - 2.0}] $base [expr {$cell_right + 1.0}] [dict get $info(0) array_top]

    # A metal4 spine for each net of groups 0 and 1 at the left, which turns
    # to metal2 in the free left end of group 2 and drops into the channel
    # like the drains of that group.
    set turn_y [expr {$base + 4.0}]
    set spine_x 5.0
    foreach net $local_nets {
        set top_y $turn_y
        foreach group {0 1} {
            set key [lp_bias_key $net $group]
            if {![dict exists $lp_bias_reach $key]} {
                continue
            }
            set y [dict get $lp_bias_track $key]
            lp_bias_via via3 $spine_x $y
            dict lappend lp_bias_reach $key $spine_x
            set top_y [expr {max($top_y, $y)}]
        }
        grid_rect m4 [expr {$spine_x - 0.32}] [expr {$turn_y - 0.32}] [expr {$spine_x + 0.32}] [expr {$top_y + 0.32}]
        lp_bias_via {via2 via3} $spine_x $turn_y
        lp_bias_drop $net $spine_x $turn_y
        set spine_x [expr {$spine_x + 1.5}]
    }

    # ------------------------------------------------------------ resistors
    # Rf3, Rf2 and Rf1 left to right, so that the filter lines reach their
    # rows without crossing.
    lassign [lp_bias_resistor_row RF 0.5 $row_y $rf_l 3] rf_x1 rf_y1 rf_x2 rf_y2 rf_centres rf_low rf_high
    foreach centre $rf_centres rep {REP3 REP2 REP1} {
        grid_rect via1 [expr {$centre - 0.45}] [expr {$rf_high - 0.6}] [expr {$centre + 0.45}] [expr {$rf_high + 0.6}]
        lp_bias_rise $rep $centre $rf_high
    }
    set rf_bias $rf_centres
    grid_rect m2 [expr {$rf_x1}] [expr {$vss_y}] [expr {$rf_x1 + 0.45}] [expr {$vss_y + 0.5}]
    grid_rect via1 [expr {$rf_x1 + 0.08}] [expr {$rf_y1 + 0.3}] [expr {$rf_x1 + 0.42}] [expr {$rf_y1 + 0.62}]

    set rn_x [expr {$rf_x2 + 3.0}]
    lassign [lp_bias_resistor_row RN $rn_x $row_y $rn_l 1] rn_x1 rn_y1 rn_x2 rn_y2 rn_centres rn_low rn_high
    set centre [lindex $rn_centres 0]
    grid_rect via1 [expr {$centre - 0.45}] [expr {$rn_high - 0.6}] [expr {$centre + 0.45}] [expr {$rn_high + 0.6}]
    lp_bias_rise IREF $centre $rn_high
    grid_rect via1 [expr {$centre - 0.45}] [expr {$rn_low - 0.6}] [expr {$centre + 0.45}] [expr {$rn_low + 0.6}]
    grid_rect m2 [expr {$centre - 0.45}] [expr {$rn_low - 0.32}] [expr {$rn_x2 + 1.32}] [expr {$rn_low + 0.32}]
    lp_bias_rise NG [expr {$rn_x2 + 1.0}] $rn_low
    grid_rect via1 [expr {$rn_x1 + 0.08}] [expr {$rn_y1 + 0.3}] [expr {$rn_x1 + 0.42}] [expr {$rn_y1 + 0.62}]

    # ------------------------------------------------------------ NMOS row
    # MNC0, then the mirror row (a dummy, MN2, MN0 and MN1 interleaved in
    # drain pairs about the centre, MN2, a dummy), then MNC1.
    set x [expr {$rn_x2 + 3.0}]
    set device [lp_bias_cascode MNC0 NG NS0 $x $row_y $finger_w $mirror_l $vss_y]
    set x [expr {[dict get $device x2] + 1.0}]

    set pattern {NX2 NX2 NX2 NX0 NX1 NX0 NX1 NX1 NX0 NX0 NX1 NX1 NX0 NX1 NX0 NX2 NX2}
    set fingers [expr {2 * [llength $pattern] + 2}]
    set mirror [lp_bias_mos MN sky130_fd_pr__nfet_01v8 $x $row_y $finger_w $mirror_l $fingers viagb 100]
    set rise_y [expr {[dict get $mirror y2] + 1.0}]
    for {set k 0} {$k <= $fingers} {incr k} {
        if {$k >= 2 && $k <= $fingers - 2 && $k % 2 == 0} {
            set strip [lp_bias_strip $mirror $k $rise_y]
            lp_bias_rise [lindex $pattern [expr {$k / 2 - 1}]] $strip $rise_y
        } else {
            lp_bias_strip $mirror $k $vss_y
        }
    }
    lp_bias_gate_bar $mirror 1 1 [expr {$fingers - 2}]
    lassign [lp_bias_pad_row $mirror 1] pad_y1 pad_y2
    foreach dummy [list 0 [expr {$fingers - 1}]] strip [list 0 $fingers] {
        set strip_x [lp_bias_strip_x $mirror $strip]
        set finger_x [lp_bias_finger_x $mirror $dummy]
        grid_rect m1 [expr {min($strip_x, $finger_x) - 0.13}] [expr {$pad_y1 - 0.3}] \
            [expr {max($strip_x, $finger_x) + 0.13}] $pad_y2
    }
    set gate_x [lp_bias_finger_x $mirror 1]
    grid_rect via1 [expr {$gate_x - 0.16}] $pad_y1 [expr {$gate_x + 0.16}] [expr {$pad_y1 + 0.32}]
    grid_rect m2 [expr {$gate_x - 0.13}] $pad_y1 [expr {$gate_x + 0.13}] [expr {$rise_y + 1.6}]
    lp_bias_rise NG $gate_x [expr {$rise_y + 1.6}]
    lp_bias_vss_tie $mirror $vss_y
    set x [expr {[dict get $mirror x2] + 1.0}]

    set device [lp_bias_cascode MNC1 GP NS1 $x $row_y $finger_w $mirror_l $vss_y]
    set x [expr {[dict get $device x2] + 3.0}]

    # leg switches beside their legs, then the replicas with their clamps
    foreach {name drain gate source w l} {
        XSN0 NS0  VDD   NX0 4    0.15
        XSN1 NS1  AWAKE NX1 4    0.15
        XSN2 GC   AWAKE NX2 4    0.15
    } {
        set device [lp_bias_small_nmos $name $x $row_y $w $l $drain $gate $source $vss_y]
        set x [expr {[dict get $device x2] + 3.0}]
    }
    foreach {replica w nf rep clamp} {
        MQ1 1.2 5 REP1 XSR1
        MQ2 2   1 REP2 XSR2
        MQ3 1.6 5 REP3 XSR3
    } {
        set device [lp_bias_mos $replica sky130_fd_pr__nfet_01v8 $x $row_y $w 0.18 $nf viagb 100]
        set stub_y [expr {[dict get $device y2] + 0.6}]
        for {set k 0} {$k <= $nf} {incr k} {
            if {$k % 2} {
                lp_bias_strip $device $k $stub_y
            } else {
                lp_bias_strip $device $k $vss_y
            }
        }
        set last_x [lp_bias_strip_x $device [expr {$nf % 2 ? $nf : $nf - 1}]]
        set first_x [lp_bias_strip_x $device 1]
        grid_rect m2 [expr {$first_x - 0.13}] [expr {$stub_y - 0.32}] [expr {[dict get $device x2] + 1.12}] [expr {$stub_y + 0.32}]
        lp_bias_rise $rep [expr {[dict get $device x2] + 0.8}] $stub_y

        # diode: both pad rows joined to the last drain strip
        set yc [dict get $device yc]
        foreach side {1 -1} {
            lassign [lp_bias_pad_row $device $side] pad_y1 pad_y2
            set first [expr {$nf == 1 ? 0 : ($side > 0 ? 1 : 0)}]
            grid_rect m1 [expr {[lp_bias_finger_x $device $first] - 0.145}] $pad_y1 [expr {$last_x + 0.13}] $pad_y2
            if {$side > 0} {
                grid_rect m1 [expr {$last_x - 0.13}] [expr {$yc}] [expr {$last_x + 0.13}] $pad_y2
            } else {
                grid_rect m1 [expr {$last_x - 0.13}] $pad_y1 [expr {$last_x + 0.13}] [expr {$yc}]
            }
        }
        lp_bias_vss_tie $device $vss_y
        set x [expr {[dict get $device x2] + 3.0}]

        set device [lp_bias_small_nmos $clamp $x $row_y 2 0.15 $rep SLEEP VSS $vss_y]
        set x [expr {[dict get $device x2] + 3.0}]
    }
    set device [lp_bias_small_nmos XMNI $x $row_y 0.42 0.15 ENB EN VSS $vss_y]
    set row_right [expr {[dict get $device x2] + 2.0}]

    # VSS bus under the row
    grid_rect m2 0.5 [expr {$vss_y - 0.5}] $row_right [expr {$vss_y + 0.26}]

    # ------------------------------------------------------------ filters
    # Seven units a filter in one row each, bottom plates merged on metal3
    # and top plates joined on metal5.
    set rows {}
    for {set row 0} {$row < 3} {incr row} {
        set y [expr {$mim_height - ($row + 1) * $mim_pitch_y + 1.2}]
        for {set unit 0} {$unit < $mim_units} {incr unit} {
            set name "CF[expr {$row + 1}]_$unit"
            box 0 0 0 0
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $mim_w l $mim_l
            select cell $name
            move to [on_grid [expr {$mim_x + $unit * $mim_pitch_x}]]um [on_grid $y]um
            set cx [expr {$mim_x + $unit * $mim_pitch_x + 15.93 - 0.925}]
            set cy [expr {$y + $mim_l / 2.0 + 0.2}]
            grid_rect via4 [expr {$cx - 1.0}] [expr {$cy - 8.0}] [expr {$cx + 1.0}] [expr {$cy + 8.0}]
        }
        set cy [expr {$y + $mim_l / 2.0 + 0.2}]
        grid_rect m5 [expr {$mim_x + 2.0}] [expr {$cy - 8.5}] \
            [expr {$mim_x + $mim_units * $mim_pitch_x - 2.0}] [expr {$cy + 8.5}]
        lappend rows $y
    }
    set mim_right [expr {$mim_x + $mim_units * $mim_pitch_x}]
    grid_rect m3 $mim_x 0 $mim_right $mim_height
    # bottom plates to the VSS bus beyond the filter lines
    grid_rect m3 [expr {$mim_x + 10.0}] [expr {$mim_height - 1.0}] [expr {$mim_x + 30.0}] [expr {$vss_y + 0.26}]
    grid_rect via2 [expr {$mim_x + 10.0}] [expr {$vss_y - 0.5}] [expr {$mim_x + 30.0}] [expr {$vss_y + 0.26}]

    # Each filter line runs down on metal4 left of the filters and enters its
    # row's first top plate, BIAS1 nearest the filters.
    foreach centre $rf_bias line {3 2 1} {
        set row_y1 [lindex $rows [expr {$line - 1}]]
        grid_rect via1 [expr {$centre - 0.45}] [expr {$rf_low - 0.6}] [expr {$centre + 0.45}] [expr {$rf_low + 0.6}]
        lp_bias_via {via2 via3} $centre $rf_low
        set entry [expr {$row_y1 + $mim_l / 2.0 + 0.2}]
        grid_rect m4 [expr {$centre - 0.32}] [expr {$entry - 1.0}] [expr {$centre + 0.32}] [expr {$rf_low + 0.32}]
        grid_rect m4 [expr {$centre - 0.32}] [expr {$entry - 1.0}] [expr {$mim_x + 2.0}] [expr {$entry + 1.0}]
        set bias($line) [list [expr {$mim_x + 4.0}] [expr {$entry - 3.0}] [expr {$mim_x + 6.0}] [expr {$entry + 3.0}]]
    }

    # ------------------------------------------------------------ ports
    join_tracks $lp_bias_track $lp_bias_reach
    lp_bias_track_pin IREF  1
    pin BIAS1 2 m5 {*}[lmap value $bias(1) {on_grid $value}]
    pin BIAS2 3 m5 {*}[lmap value $bias(2) {on_grid $value}]
    pin BIAS3 4 m5 {*}[lmap value $bias(3) {on_grid $value}]
    lp_bias_track_pin IBT   5
    lp_bias_track_pin EN    6
    lp_bias_track_pin SLEEP 7
    lp_bias_track_pin AWAKE 8
    set vdd_y [dict get $info(0) vdd_y]
    pin VDD 9 m2 [expr {$left - 2.4}] [on_grid $vdd_y] [expr {$left - 0.3}] [on_grid [expr {$vdd_y + 1.0}]]
    pin VSS 10 m2 [on_grid [expr {$mim_x + 12.0}]] [on_grid [expr {$vss_y - 0.5}]] \
        [on_grid [expr {$mim_x + 16.0}]] [on_grid [expr {$vss_y + 0.26}]]
}

proc paint_nwell {x1 y1 x2 y2} {
    grid_rect nwell $x1 $y1 $x2 $y2
}
