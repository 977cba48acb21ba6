# ----------------------------------------------------------------------------
# lp_macro.tcl  Layout of the assembled ladder-pulse macro
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- sources
# The five drawn cells come from LAYOUT_OUT, the routed decoder from the
# flow's final GDS.
proc lp_macro_sources {} {
    global env
    set out $env(LAYOUT_OUT)
    set sources {}
    foreach cell {lp_stage1 lp_stage2 lp_stage3 lp_bias lp_test} {
        dict set sources $cell [file join $out $cell.gds]
    }
    set decoder build/flow/results/sky130hd/lp_decode/base/6_final.gds
    if {[info exists env(LAYOUT_DECODER)]} {
        set decoder $env(LAYOUT_DECODER)
    }
    dict set sources lp_decode $decoder
    return $sources
}

# ---------------------------------------------------------------- cell views
# Bounding box and port boxes of a cell in its own um, read from its labels.
proc lp_macro_view {cell ports} {
    load $cell
    select top cell
    set view [dict create box [lmap value [box values] {expr {$value / 200.0}}]]
    foreach port $ports {
        box 0 0 0 0
        findlabel $port
        dict set view $port [lmap value [box values] {expr {$value / 200.0}}]
    }
    select clear
    return $view
}

# Places an instance with the cell's own origin at x y.
proc lp_macro_place {instance cell x y} {
    global lp_macro_views lp_macro_origin
    lassign [dict get $lp_macro_views $cell box] x1 y1
    box 0 0 0 0
    getcell $cell
    identify $instance
    select cell $instance
    move to [on_grid [expr {$x + $x1}]]um [on_grid [expr {$y + $y1}]]um
    select clear
    dict set lp_macro_origin $instance [list $cell $x $y]
}

# A port box or the bounding box of a placed instance, in the macro's um.
proc at {instance name} {
    global lp_macro_views lp_macro_origin
    lassign [dict get $lp_macro_origin $instance] cell x y
    lassign [dict get $lp_macro_views $cell $name] x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc left   {box} { lindex $box 0 }
proc bottom {box} { lindex $box 1 }
proc right  {box} { lindex $box 2 }
proc top    {box} { lindex $box 3 }
proc middle_x {box} { expr {([lindex $box 0] + [lindex $box 2]) / 2.0} }
proc middle_y {box} { expr {([lindex $box 1] + [lindex $box 3]) / 2.0} }

# ---------------------------------------------------------------- wiring
# A straight track through corner points (x y x y ...), each segment as a
# rectangle of the given width centred on its line, so that corners overlap.
proc track {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        grid_rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# A via stack centred at x y from one metal to another (1 to 5).
proc stack {from to x y {width 1.6} {height ""}} {
    if {$height eq ""} { set height $width }
    set names {via1 via2 via3 via4}
    for {set level $from} {$level < $to} {incr level} {
        grid_via [lindex $names [expr {$level - 1}]] [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
            [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    }
}

# ---------------------------------------------------------------- cell
proc draw_lp_macro {} {
    global lp_macro_views lp_macro_origin lp_macro_routes

    # cells and their ports
    dict for {cell path} [lp_macro_sources] {
        if {![file exists $path]} {
            error "lp_macro: no layout $path"
        }
        gds read $path
    }
    set lp_macro_views [dict create]
    dict set lp_macro_views lp_stage1 [lp_macro_view lp_stage1 {IN D FB LD BIAS ICOPY DREF VSS}]
    dict set lp_macro_views lp_stage2 [lp_macro_view lp_stage2 {IN D LD BIAS VSS}]
    dict set lp_macro_views lp_stage3 [lp_macro_view lp_stage3 {IN D LD OUT BIAS ICOPY VSS}]
    dict set lp_macro_views lp_bias   [lp_macro_view lp_bias {IREF BIAS1 BIAS2 BIAS3 IBT EN SLEEP AWAKE VDD VSS}]
    dict set lp_macro_views lp_test   [lp_macro_view lp_test {SENSE ICOPY1 ICOPY3 DREF1 VCOPY1 VCOPY3 IBT
        SDET SREP SI1 SI3 EN ATEST VDD VSS}]
    dict set lp_macro_views lp_decode [lp_macro_view lp_decode {TEST_EN SEL[1] SEL[0] PD EN SDET SREP SI1 SI3
        SLEEP AWAKE VDD VSS}]
    load lp_macro
    set lp_macro_origin [dict create]

    # ------------------------------------------------------------ floorplan
    # Stage 2 sits 8 um below stage 1, and stage 3 4 um below stage 2, so
    # that each RF track runs straight into the next stage's input plate.
    # lp_test's SENSE pin is level with stage 3's drain tap for the same
    # reason.
    set gap 6.0
    lp_macro_place xs1 lp_stage1 30.0 40.0
    set x2 [expr {[right [at xs1 box]] + $gap}]
    lp_macro_place xs2 lp_stage2 $x2 32.0
    set x3 [expr {[right [at xs2 box]] + $gap}]
    lp_macro_place xs3 lp_stage3 $x3 28.0
    set sense_y [expr {[bottom [at xs3 box]] + 40.4}]
    set xt [expr {[right [at xs3 box]] + 12.0 + 2.81}]
    lp_macro_place xtest lp_test $xt [expr {$sense_y - [middle_y [dict get $lp_macro_views lp_test SENSE]]}]
    lp_macro_place xbias lp_bias 29.5 96.0
    lp_macro_place xdecode lp_decode [expr {[right [at xbias box]] + 9.0}] [expr {[top [at xtest box]] + 9.0}]

    # ------------------------------------------------------------ RF routes
    # D1: drain plate to stage 2's input plate, with the feedback end FB
    # dropped onto the same plate, both on metal3.
    set d1 [at xs1 D]
    set d1_y [expr {[bottom [at xs1 box]] + 10.17}]
    set d1_x [expr {[left [at xs1 box]] + 88.0}]
    stack 2 3 $d1_x $d1_y 1.6 0.8
    track m3 0.8 [list $d1_x $d1_y [expr {[left [at xs2 IN]] + 1.0}] $d1_y]
    set fb [at xs1 FB]
    set fb_x [middle_x $fb]
    stack 1 3 $fb_x [middle_y $fb] 1.2 1.2
    track m3 1.2 [list $fb_x [middle_y $fb] $fb_x $d1_y]
    stack 2 3 $fb_x $d1_y 1.2 0.8

    # D2: stage 2's drain bus to stage 3's input plate
    set d2_y [expr {[bottom [at xs2 box]] + 10.0}]
    set d2_x [expr {[left [at xs2 box]] + 22.5}]
    stack 2 3 $d2_x $d2_y 2.0 0.8
    track m3 0.8 [list $d2_x $d2_y [expr {[left [at xs3 IN]] + 1.0}] $d2_y]

    # D3: stage 3's drain bus to SENSE
    set d3_x [expr {[left [at xs3 box]] + 66.8}]
    set d3_y [expr {[bottom [at xs3 box]] + 40.28}]
    stack 2 3 $d3_x $d3_y 1.6 0.64
    set sense [at xtest SENSE]
    set sense_x [expr {[left $sense] + 0.6}]
    track m3 0.8 [list $d3_x $sense_y $sense_x $sense_y]
    track m3 0.64 [list $d3_x $d3_y $d3_x $sense_y]
    stack 1 3 $sense_x $sense_y 0.9 0.8

    # ------------------------------------------------------------ bias lines
    # Each BIASx leaves its filter's top plate on metal5 and reaches its
    # stage's gate bias pin through a stack to metal1.
    set bias_left [left [at xbias box]]
    set b1_x [expr {$bias_left - 10.8}]
    set b2_x [expr {$bias_left - 7.6}]
    set b1 [at xbias BIAS1]
    set b2 [at xbias BIAS2]
    set b3 [at xbias BIAS3]
    set s1_bias [at xs1 BIAS]
    set s1_bias_x [expr {[left $s1_bias] + 0.65}]
    set s1_bias_y [expr {[bottom [at xs1 box]] - 3.5}]
    track m5 1.6 [list [right $b1] [middle_y $b1] $b1_x [middle_y $b1] $b1_x $s1_bias_y $s1_bias_x $s1_bias_y]
    stack 1 5 $s1_bias_x $s1_bias_y
    track m1 1.0 [list $s1_bias_x $s1_bias_y $s1_bias_x [expr {[bottom $s1_bias] + 0.4}]]

    set s2_bias [at xs2 BIAS]
    set s2_bias_x [middle_x $s2_bias]
    set s2_bias_y [expr {[top [at xs2 box]] + 1.6}]
    set channel_y [expr {[bottom [at xbias box]] - 6.0}]
    track m5 1.6 [list [right $b2] [middle_y $b2] $b2_x [middle_y $b2] $b2_x $channel_y \
        $s2_bias_x $channel_y $s2_bias_x $s2_bias_y]
    stack 1 5 $s2_bias_x $s2_bias_y
    track m1 1.3 [list $s2_bias_x $s2_bias_y $s2_bias_x [expr {[top $s2_bias] - 0.3}]]

    set s3_bias [at xs3 BIAS]
    set b3_x [expr {[right [at xs3 box]] + 2.6}]
    set s3_bias_y [expr {[bottom [at xs3 box]] + 34.2}]
    track m5 1.6 [list $b3_x [expr {[bottom $b3] + 1.0}] $b3_x $s3_bias_y]
    stack 1 5 $b3_x $s3_bias_y
    track m1 1.0 [list [expr {[right $s3_bias] - 0.5}] $s3_bias_y $b3_x $s3_bias_y]

    # ------------------------------------------------------------ ports
    set in [at xs1 IN]
    set in_y [expr {[bottom [at xs1 box]] + 18.0}]
    track m4 1.6 [list [expr {[left $in] + 0.8}] $in_y [expr {[left [at xs1 box]] - 0.2}] $in_y]
    stack 3 4 [expr {[left [at xs1 box]] - 0.2}] $in_y 1.6
    track m3 1.6 [list [expr {[left [at xs1 box]] - 0.2}] $in_y 2.0 $in_y]
    pin IN 1 m3 0 [expr {$in_y - 0.8}] 2.0 [expr {$in_y + 0.8}]

    # load ends on the lower edge, where the inductors sit
    set edge_y 10.0
    set ld1 [at xs1 LD]
    set ld1_y [middle_y $ld1]
    set ld1_x [expr {[right [at xs1 box]] + 2.0}]
    track m2 3.0 [list [expr {[right $ld1] - 1.5}] $ld1_y $ld1_x $ld1_y $ld1_x $edge_y]
    pin LD1 2 m2 [expr {$ld1_x - 1.5}] $edge_y [expr {$ld1_x + 1.5}] [expr {$edge_y + 2.0}]
    set ld2 [at xs2 LD]
    track m2 3.0 [list [middle_x $ld2] [middle_y $ld2] [middle_x $ld2] $edge_y]
    pin LD2 3 m2 [expr {[middle_x $ld2] - 1.5}] $edge_y [expr {[middle_x $ld2] + 1.5}] [expr {$edge_y + 2.0}]

    # output on the right edge
    set out [at xs3 OUT]
    set out_y [middle_y $out]
    set edge_x [expr {[right [at xtest box]] + 12.0}]
    track m3 0.8 [list [expr {[right $out] - 0.5}] $out_y $edge_x $out_y]
    pin RFOUT 5 m3 [expr {$edge_x - 2.0}] [expr {$out_y - 0.4}] $edge_x [expr {$out_y + 0.4}]
}
