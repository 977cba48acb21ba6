# ----------------------------------------------------------------------------
# lp_stage2.tcl  Layout of the second gain stage
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- helpers
# The offsets below are those of the kit generators with a guard ring, for an
# nfet_01v8 at l 0.18 and for res_high_po segments.

# Joins the gates of a generated nfet on metal1 (a bar along each pad row and
# one at the left end) and returns the left bar, where the gate is reached.
proc lp_stage2_gate_bars {box w nf} {
    lassign $box x1 y1 x2 y2
    set pitch [expr {($x2 - $x1 - 1.67) / $nf}]
    set right [expr {$x1 + 1.22 + $pitch * ($nf - 1)}]
    set top   [expr {$y1 + 1.21 + $w}]

    rect m1 [expr {$x1 - 0.42}] [expr {$y1 + 0.66}] $right [expr {$y1 + 0.89}]
    rect m1 [expr {$x1 - 0.42}] $top $right [expr {$top + 0.23}]
    set bar [list [expr {$x1 - 0.42}] [expr {$y1 + 0.66}] [expr {$x1 + 0.52}] [expr {$top + 0.23}]]
    rect m1 {*}$bar
    return $bar
}

# Straps a generated nfet on metal2: the odd diffusion strips (drains) run
# down to drain_y, the even ones (sources, at both ends) up to source_y.
proc lp_stage2_strap {box w nf drain_y source_y} {
    lassign $box x1 y1 x2 y2
    set pitch  [expr {($x2 - $x1 - 1.67) / $nf}]
    set bottom [expr {$y1 + 1.05}]
    set top    [expr {$bottom + $w}]
    set cuts   [expr {int(($w - 0.06) / 0.36)}]
    set first  [expr {$bottom + ($w - 0.36 * $cuts + 0.04) / 2.0}]

    for {set strip 0} {$strip <= $nf} {incr strip} {
        set left [expr {$x1 + 0.705 + $pitch * $strip}]
        set right [expr {$left + 0.26}]
        # One long via1 box on a 0.23 um strip fails Magic's via.5a at its
        # ends, so the column is cut into 0.32 um boxes on a widened strip.
        rect m1 $left $bottom $right $top
        for {set cut 0} {$cut < $cuts} {incr cut} {
            set y [expr {$first + 0.36 * $cut}]
            via via1 $left $y $right [expr {$y + 0.32}]
        }
        if {$strip % 2} {
            rect m2 $left $drain_y $right $top
        } else {
            rect m2 $left $bottom $right $source_y
        }
    }
}

# Places count res_high_po_5p73 segments between two dummies in one guard
# ring. Each dummy has both ends on the ring, so LVS drops it. The active
# segments get a metal2 bus of the given height over each row of end pads.
# Returns the row's box, then the lower and the upper bus.
proc lp_stage2_resistor_row {name x y count l bus} {
    set box [device $name sky130_fd_pr__res_high_po_5p73 $x $y \
        l $l nx [expr {$count + 2}] viagl 100 viagr 100]
    lassign $box x1 y1 x2 y2
    set pitch 6.21
    set low   [expr {$y1 + 0.89}]
    set high  [expr {$y2 - 0.89}]

    # dummies to the ring
    set last [expr {$x1 + 0.85 + $pitch * ($count + 1)}]
    foreach {pad_y1 pad_y2} [list $low [expr {$low + 2.045}] [expr {$high - 2.045}] $high] {
        rect m1 [expr {$x1 + 0.15}] $pad_y1 [expr {$x1 + 1.0}] $pad_y2
        rect m1 [expr {$last + 5.6}] $pad_y1 [expr {$x2 - 0.15}] $pad_y2
    }

    # active ends
    set first [expr {$x1 + 0.85 + $pitch}]
    for {set segment 0} {$segment < $count} {incr segment} {
        set left [expr {$first + $pitch * $segment + 0.1}]
        via via1 $left [expr {$low + 0.1}] [expr {$left + 5.49}] [expr {$low + 1.945}]
        via via1 $left [expr {$high - 1.945}] [expr {$left + 5.49}] [expr {$high - 0.1}]
    }
    set end [expr {$first + $pitch * ($count - 1) + 5.69}]
    set middle [expr {$low + 1.0225}]
    set lower [list $first [expr {$middle - $bus / 2.0}] $end [expr {$middle + $bus / 2.0}]]
    set middle [expr {$high - 1.0225}]
    set upper [list $first [expr {$middle - $bus / 2.0}] $end [expr {$middle + $bus / 2.0}]]
    rect m2 {*}$lower
    rect m2 {*}$upper
    return [list $box $lower $upper]
}

# ---------------------------------------------------------------- cell
proc draw_lp_stage2 {} {
    set fingers    20
    set finger_w   2.0
    set finger_l   0.18
    set loads      3
    set load_l     6.65
    set gate_l     2.05
    set coupling   13.99
    # strap width, 1 um a mA of the 3.5 mA drain current
    set strap      3.5
    # metal3 clearance from the MIM bottom plate
    set mim_space  1.2

    # load row, LD below and D above
    lassign [lp_stage2_resistor_row r3 0 0 $loads $load_l $strap] row ld_bus d_bus
    lassign $row row_x1 row_y1 row_x2 row_y2

    # coupling MIM, flipped so that the bottom plate contact faces away
    set mim_y [expr {$row_y2 + 0.53}]
    device cc2 sky130_fd_pr__cap_mim_m3_1 0 $mim_y w $coupling l $coupling
    select cell cc2
    sideways
    lassign [bounds cc2] mim_x1 mim_y1 mim_x2 mim_y2

    # RF device, its gate via stack 0.32 um left of it clear of the MIM
    set m_x [expr {$mim_x2 + $mim_space + 0.35}]
    set m_box [device m2 sky130_fd_pr__nfet_01v8 $m_x $mim_y \
        w $finger_w l $finger_l nf $fingers viagt 100]
    lassign $m_box m_x1 m_y1 m_x2 m_y2
    set gate_bar [lp_stage2_gate_bars $m_box $finger_w $fingers]

    # gate resistor, right of the device against the row's ring
    set rb_box [device rb2 sky130_fd_pr__res_high_po_1p41 [expr {$row_x2 - 3.11}] $m_y1 \
        l $gate_l viagr 100]
    lassign $rb_box rb_x1 rb_y1 rb_x2 rb_y2

    # drain
    set vss_y1 [expr {$m_y2 - 0.45}]
    set vss_y2 [expr {$vss_y1 + $strap}]
    lassign $d_bus d_x1 d_y1 d_x2 d_y2
    lp_stage2_strap $m_box $finger_w $fingers [expr {$d_y2 - 0.1}] [expr {$vss_y1 + 0.1}]
    set d_bus [list $d_x1 $d_y1 [expr {max($d_x2, $m_x2 - 1.05)}] $d_y2]

    # gate: MIM top plate, device gates and RB2
    set top [expr {$m_y1 + 1.21 + $finger_w}]
    set stack [list [expr {$m_x1 - 0.32}] [expr {$m_y1 + 1.4}] [expr {$m_x1 + 0.32}] [expr {$m_y1 + 2.68}]]
    via via1 {*}$stack
    via via2 {*}$stack
    via via3 {*}$stack
    rect m4 [expr {$mim_x2 - 1.0}] [lindex $stack 1] {*}[lrange $stack 2 3]
    rect m1 [lindex $gate_bar 2] $top [expr {$rb_x1 + 2.19}] [expr {$top + 0.23}]
    rect m1 [expr {$rb_x1 + 0.88}] [expr {$rb_y1 + 2.8}] [expr {$rb_x1 + 2.19}] [expr {$top + 0.23}]

    # ground: device ring, sources, RB2 ring and row ring on one bus
    set ring_x [expr {$rb_x1 + 2.675}]
    via via1 [expr {$m_x1 + 0.66}] [expr {$m_y2 - 0.395}] [expr {$m_x2 - 0.66}] [expr {$m_y2 - 0.135}]
    via via1 $ring_x [expr {$vss_y1 + 0.1}] [expr {$ring_x + 0.26}] [expr {min($vss_y2, $rb_y2 - 0.35) - 0.1}]
    rect m1 $ring_x [expr {$row_y2 - 1.0}] [expr {$ring_x + 0.26}] [expr {$rb_y1 + 1.0}]

    # ports
    pin IN   1 m3 $mim_x1 [expr {$mim_y1 + 0.5}] [expr {$mim_x1 + 1.0}] [expr {$mim_y2 - 0.5}]
    pin D    2 m2 {*}$d_bus
    pin LD   3 m2 {*}$ld_bus
    pin BIAS 4 m1 [expr {$rb_x1 + 0.88}] [expr {$rb_y1 + 4.905}] [expr {$rb_x1 + 2.19}] [expr {$rb_y1 + 7.01}]
    pin VSS  5 m2 $m_x1 $vss_y1 $row_x2 $vss_y2
}
