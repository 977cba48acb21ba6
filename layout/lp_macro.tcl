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

# A named route: drawn as a track and kept in the route table, which is
# written beside the GDS with each route's layer, width and length.
proc route {name layer width points} {
    global lp_macro_routes
    track $layer $width $points
    set length 0.0
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        set length [expr {$length + abs($x2 - $x1) + abs($y2 - $y1)}]
    }
    lappend lp_macro_routes [list $name $layer $width $length $points]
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
        # The decoder's GDS is copied as it stands: written again by Magic,
        # its standard cells' NPC shapes come out too close together.
        gds readonly [expr {$cell eq "lp_decode"}]
        gds read $path
    }
    gds readonly false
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
    set lp_macro_routes {}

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
    route D1 m3 0.8 [list $d1_x $d1_y [expr {[left [at xs2 IN]] + 1.0}] $d1_y]
    set fb [at xs1 FB]
    set fb_x [middle_x $fb]
    stack 1 3 $fb_x [middle_y $fb] 1.2 1.2
    route FB1 m3 1.2 [list $fb_x [middle_y $fb] $fb_x $d1_y]
    stack 2 3 $fb_x $d1_y 1.2 0.8

    # D2: stage 2's drain bus to stage 3's input plate
    set d2_y [expr {[bottom [at xs2 box]] + 10.0}]
    set d2_x [expr {[left [at xs2 box]] + 22.5}]
    stack 2 3 $d2_x $d2_y 2.0 0.8
    route D2 m3 0.8 [list $d2_x $d2_y [expr {[left [at xs3 IN]] + 1.0}] $d2_y]

    # D3: stage 3's drain bus to SENSE
    set d3_x [expr {[left [at xs3 box]] + 66.8}]
    set d3_y [expr {[bottom [at xs3 box]] + 40.28}]
    stack 2 3 $d3_x $d3_y 1.6 0.64
    set sense [at xtest SENSE]
    set sense_x [expr {[left $sense] + 0.6}]
    route D3 m3 0.64 [list $d3_x $d3_y $d3_x $sense_y]
    route D3 m3 0.8 [list $d3_x $sense_y $sense_x $sense_y]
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
    route BIAS1 m5 1.6 [list [right $b1] [middle_y $b1] $b1_x [middle_y $b1] $b1_x $s1_bias_y $s1_bias_x $s1_bias_y]
    stack 1 5 $s1_bias_x $s1_bias_y
    track m1 1.0 [list $s1_bias_x $s1_bias_y $s1_bias_x [expr {[bottom $s1_bias] + 0.4}]]

    set s2_bias [at xs2 BIAS]
    set s2_bias_x [middle_x $s2_bias]
    set s2_bias_y [expr {[top [at xs2 box]] + 1.6}]
    set channel_y [expr {[bottom [at xbias box]] - 6.0}]
    route BIAS2 m5 1.6 [list [right $b2] [middle_y $b2] $b2_x [middle_y $b2] $b2_x $channel_y \
        $s2_bias_x $channel_y $s2_bias_x $s2_bias_y]
    stack 1 5 $s2_bias_x $s2_bias_y
    track m1 1.3 [list $s2_bias_x $s2_bias_y $s2_bias_x [expr {[top $s2_bias] - 0.3}]]

    set s3_bias [at xs3 BIAS]
    set b3_x [expr {[right [at xs3 box]] + 2.6}]
    set s3_bias_y [expr {[bottom [at xs3 box]] + 34.2}]
    route BIAS3 m5 1.6 [list $b3_x [expr {[bottom $b3] + 1.0}] $b3_x $s3_bias_y]
    stack 1 5 $b3_x $s3_bias_y
    track m1 1.0 [list [expr {[right $s3_bias] - 0.5}] $s3_bias_y $b3_x $s3_bias_y]

    lp_macro_wiring
}

# ---------------------------------------------------------------- wiring
proc lp_macro_wiring {} {
    global lp_macro_routes

    # ------------------------------------------------------------ outline
    # The VSS bus lies along the lower edge and the VDD bus along the upper
    # one; both are metal5, so the ports leave under them.
    set edge_left   0.0
    set edge_bottom 0.0
    set edge_right  [expr {[right [at xtest box]] + 13.8}]
    set edge_top    [expr {[top [at xbias box]] + 9.2}]
    set vss_y       4.0
    set vdd_y       [expr {$edge_top - 3.0}]

    # ------------------------------------------------------------ RF ports
    set in [at xs1 IN]
    set in_y [expr {[bottom [at xs1 box]] + 18.0}]
    set in_x [expr {[left [at xs1 box]] - 0.2}]
    route IN m4 1.6 [list [expr {[left $in] + 0.8}] $in_y $in_x $in_y]
    stack 3 4 $in_x $in_y 1.6
    route IN m3 1.6 [list $in_x $in_y [expr {$edge_left + 0.8}] $in_y]
    pin IN 1 m3 $edge_left [expr {$in_y - 0.8}] [expr {$edge_left + 2.0}] [expr {$in_y + 0.8}]

    set out [at xs3 OUT]
    set out_y [middle_y $out]
    route RFOUT m3 0.8 [list [expr {[right $out] - 0.5}] $out_y [expr {$edge_right - 0.4}] $out_y]
    grid_pin RFOUT 5 m3 [expr {$edge_right - 2.0}] [expr {$out_y - 0.4}] $edge_right [expr {$out_y + 0.4}]

    # ------------------------------------------------------------ load ends
    # LD1 leaves stage 1 on metal2 and crosses D1 on metal5. LD3 leaves
    # stage 3 at its top and comes down between stages 2 and 3 on metal5,
    # over D2.
    set riser_y 12.0
    set ld1 [at xs1 LD]
    set ld1_y [middle_y $ld1]
    set ld1_x [expr {[right [at xs1 box]] + 2.0}]
    route LD1 m2 3.0 [list [expr {[right $ld1] - 1.5}] $ld1_y $ld1_x $ld1_y]
    stack 2 5 $ld1_x $ld1_y 3.2
    route LD1 m5 3.0 [list $ld1_x $ld1_y $ld1_x $riser_y]
    stack 2 5 $ld1_x $riser_y 3.2
    route LD1 m2 3.0 [list $ld1_x $riser_y $ld1_x [expr {$edge_bottom + 1.5}]]
    grid_pin LD1 2 m2 [expr {$ld1_x - 1.5}] $edge_bottom [expr {$ld1_x + 1.5}] [expr {$edge_bottom + 2.0}]

    set ld2 [at xs2 LD]
    set ld2_x [middle_x $ld2]
    route LD2 m2 3.0 [list $ld2_x [middle_y $ld2] $ld2_x [expr {$edge_bottom + 1.5}]]
    grid_pin LD2 3 m2 [expr {$ld2_x - 1.5}] $edge_bottom [expr {$ld2_x + 1.5}] [expr {$edge_bottom + 2.0}]

    set ld3 [at xs3 LD]
    set ld3_x [expr {([right [at xs2 box]] + [left [at xs3 box]]) / 2.0}]
    set ld3_y [expr {[top [at xs3 box]] + 5.3}]
    route LD3 m2 3.0 [list [middle_x $ld3] [expr {[top $ld3] - 1.5}] [middle_x $ld3] $ld3_y $ld3_x $ld3_y]
    stack 2 5 $ld3_x $ld3_y 3.2
    route LD3 m5 3.0 [list $ld3_x $ld3_y $ld3_x $riser_y]
    stack 2 5 $ld3_x $riser_y 3.2
    route LD3 m2 3.0 [list $ld3_x $riser_y $ld3_x [expr {$edge_bottom + 1.5}]]
    grid_pin LD3 4 m2 [expr {$ld3_x - 1.5}] $edge_bottom [expr {$ld3_x + 1.5}] [expr {$edge_bottom + 2.0}]

    # ------------------------------------------------------------ copy lines
    # Three metal3 rows under the stages carry DREF1, ICOPY1 and ICOPY3 to
    # the right of lp_test, and metal5 risers take them over RFOUT to its
    # pins. VCOPY1 and VCOPY3 are joined to their copy lines at the pins.
    set dref_row  17.0
    set icopy1_row 21.0
    set icopy3_row 25.0
    set test_right [right [at xtest box]]
    set dref_x   [expr {$test_right + 3.8}]
    set icopy1_x [expr {$test_right + 7.0}]
    set icopy3_x [expr {$test_right + 10.2}]

    set dref [at xs1 DREF]
    set dref_start [middle_x $dref]
    stack 2 3 $dref_start [middle_y $dref] 0.8 0.64
    route DREF1 m3 0.8 [list $dref_start [middle_y $dref] $dref_start $dref_row $dref_x $dref_row]
    stack 3 5 $dref_x $dref_row
    route DREF1 m5 1.6 [list $dref_x $dref_row $dref_x [middle_y [at xtest DREF1]]]
    stack 3 5 $dref_x [middle_y [at xtest DREF1]]
    route DREF1 m3 0.8 [list [left [at xtest DREF1]] [middle_y [at xtest DREF1]] $dref_x [middle_y [at xtest DREF1]]]

    set icopy [at xs1 ICOPY]
    set icopy_y [middle_y $icopy]
    set icopy_x [expr {[left [at xs2 box]] - 1.7}]
    route ICOPY1 m2 0.6 [list [expr {[left $icopy] + 0.3}] $icopy_y $icopy_x $icopy_y $icopy_x $icopy1_row]
    stack 2 3 $icopy_x $icopy1_row 0.8 1.0
    route ICOPY1 m3 1.0 [list $icopy_x $icopy1_row $icopy1_x $icopy1_row]
    stack 3 5 $icopy1_x $icopy1_row
    set icopy1_top [middle_y [at xtest ICOPY1]]
    route ICOPY1 m5 1.6 [list $icopy1_x $icopy1_row $icopy1_x $icopy1_top]
    stack 3 5 $icopy1_x $icopy1_top
    grid_rect m3 [left [at xtest ICOPY1]] [bottom [at xtest VCOPY1]] $icopy1_x [top [at xtest ICOPY1]]

    set icopy [at xs3 ICOPY]
    set icopy_y [middle_y $icopy]
    set icopy_x [expr {[right [at xs3 box]] + 6.9}]
    route ICOPY3 m2 0.64 [list [expr {[left $icopy] + 0.3}] $icopy_y $icopy_x $icopy_y]
    stack 2 5 $icopy_x $icopy_y
    route ICOPY3 m5 1.6 [list $icopy_x $icopy_y $icopy_x $icopy3_row]
    stack 3 5 $icopy_x $icopy3_row
    route ICOPY3 m3 0.8 [list $icopy_x $icopy3_row $icopy3_x $icopy3_row]
    stack 3 5 $icopy3_x $icopy3_row
    set icopy3_top [middle_y [at xtest ICOPY3]]
    route ICOPY3 m5 1.6 [list $icopy3_x $icopy3_row $icopy3_x $icopy3_top]
    stack 3 5 $icopy3_x $icopy3_top
    grid_rect m3 [left [at xtest ICOPY3]] [bottom [at xtest VCOPY3]] $icopy3_x [top [at xtest ICOPY3]]

    # ------------------------------------------------------------ decoder lines
    # Decoder lines run on metal2 (vertical) and metal3 (horizontal): down
    # the gap between lp_bias and the decoder, and along the channel between
    # the decoder and lp_test. The bias rows of SLEEP, AWAKE and EN are
    # extended out of lp_bias to the gap.
    set gap [expr {[right [at xbias box]] + 0.8}]
    foreach {net column} {SLEEP 0 AWAKE 1 SREP 2 SI1 3 EN 4 SHIELD_A 5 IBT 6 SHIELD_B 7 PD 8} {
        set col($net) [expr {$gap + 0.8 * $column}]
    }
    set channel [expr {[top [at xtest box]] + 1.2}]
    foreach {net row} {SREP 0 SI1 1 SLEEP 2 SDET 3 SI3 4 EN 5} {
        set lane($net) [expr {$channel + 1.2 * $row}]
    }
    set decoder_right [expr {[right [at xdecode box]] + 1.6}]

    # selects to lp_test, each landing on its switch's metal1 or metal2 pin
    foreach net {SREP SI1} {
        set pin_y [middle_y [at xdecode $net]]
        route $net m3 0.3 [list [right [at xdecode $net]] $pin_y $col($net) $pin_y]
        via_23 $col($net) $pin_y
        route $net m2 0.4 [list $col($net) $pin_y $col($net) $lane($net)]
        via_23 $col($net) $lane($net)
    }
    set pin_y [middle_y [at xdecode SI3]]
    set si3_x [expr {$decoder_right + 1.8}]
    route SI3 m3 0.3 [list [left [at xdecode SI3]] $pin_y $si3_x $pin_y]
    via_23 $si3_x $pin_y
    route SI3 m2 0.4 [list $si3_x $pin_y $si3_x $lane(SI3)]
    via_23 $si3_x $lane(SI3)
    # The routed block's bottom pins start their metal 0.34 um inside the
    # die edge, so the drops reach 0.6 um in.
    set sdet_x [middle_x [at xdecode SDET]]
    route SDET m2 0.14 [list $sdet_x [expr {[bottom [at xdecode SDET]] + 0.6}] $sdet_x $lane(SDET)]
    via_23 $sdet_x $lane(SDET)

    foreach net {SDET SREP SI1 SI3} start [list $sdet_x $col(SREP) $col(SI1) $si3_x] {
        set target [at xtest $net]
        set x [middle_x $target]
        route $net m3 0.4 [list $start $lane($net) $x $lane($net)]
        via_23 $x $lane($net)
        if {$net in {SDET SREP}} {
            # metal1 pin: raised 1.7 um above the switch rows, then via1
            set via_y [expr {[top $target] + 1.6}]
            grid_rect m1 [left $target] [bottom $target] [right $target] [expr {$via_y + 0.16}]
            grid_via via1 [expr {$x - 0.13}] [expr {$via_y - 0.16}] [expr {$x + 0.13}] [expr {$via_y + 0.16}]
            route $net m2 0.4 [list $x $lane($net) $x $via_y]
        } else {
            route $net m2 0.4 [list $x $lane($net) $x [expr {[bottom $target] - 0.2}]]
        }
    }

    # SLEEP and AWAKE to lp_bias
    # Each row runs back over lp_bias's own track to its pin, so that it
    # still meets the net if the track ends short of the first device.
    set bias_sleep [at xbias SLEEP]
    set sleep_row [middle_y $bias_sleep]
    set sleep_x [middle_x [at xdecode SLEEP]]
    route SLEEP m2 0.14 [list $sleep_x [expr {[bottom [at xdecode SLEEP]] + 0.6}] $sleep_x $lane(SLEEP)]
    via_23 $sleep_x $lane(SLEEP)
    route SLEEP m3 0.4 [list $sleep_x $lane(SLEEP) $col(SLEEP) $lane(SLEEP)]
    via_23 $col(SLEEP) $lane(SLEEP)
    route SLEEP m2 0.4 [list $col(SLEEP) $lane(SLEEP) $col(SLEEP) $sleep_row]
    via_23 $col(SLEEP) $sleep_row
    route SLEEP m3 0.8 [list [middle_x $bias_sleep] $sleep_row $col(SLEEP) $sleep_row]

    set pin_y [middle_y [at xdecode AWAKE]]
    set awake_row [middle_y [at xbias AWAKE]]
    route AWAKE m3 0.3 [list [right [at xdecode AWAKE]] $pin_y $col(AWAKE) $pin_y]
    via_23 $col(AWAKE) $pin_y
    route AWAKE m2 0.4 [list $col(AWAKE) $pin_y $col(AWAKE) $awake_row]
    via_23 $col(AWAKE) $awake_row
    route AWAKE m3 0.8 [list [middle_x [at xbias AWAKE]] $awake_row $col(AWAKE) $awake_row]

    # EN: around the decoder's right side, to lp_test's switch and to lp_bias
    set pin_y [middle_y [at xdecode EN]]
    set en_x [expr {$decoder_right + 3.8}]
    route EN m3 0.3 [list [left [at xdecode EN]] $pin_y $en_x $pin_y]
    via_23 $en_x $pin_y
    route EN m2 0.4 [list $en_x $pin_y $en_x $lane(EN)]
    via_23 $en_x $lane(EN)
    route EN m3 0.4 [list $en_x $lane(EN) $col(EN) $lane(EN)]
    via_23 $col(EN) $lane(EN)
    set en_row [middle_y [at xbias EN]]
    route EN m2 0.4 [list $col(EN) $lane(EN) $col(EN) $en_row]
    via_23 $col(EN) $en_row
    route EN m3 0.8 [list [middle_x [at xbias EN]] $en_row $col(EN) $en_row]
    set test_en [at xtest EN]
    set en_drop [expr {[right $test_en] + 1.55}]
    set en_via_y [middle_y $test_en]
    set en_via_x [expr {[right $test_en] - 0.36}]
    via_23 $en_drop $lane(EN)
    route EN m2 0.4 [list $en_drop $lane(EN) $en_drop $en_via_y $en_via_x $en_via_y]
    # the pin strip is 0.3 um high: a metal1 patch above it gives the via
    # its enclosure
    grid_rect m1 [expr {$en_via_x - 0.2}] [bottom $test_en] [expr {$en_via_x + 0.2}] [expr {$en_via_y + 0.24}]
    grid_via via1 [expr {$en_via_x - 0.13}] [expr {$en_via_y - 0.13}] [expr {$en_via_x + 0.13}] [expr {$en_via_y + 0.13}]

    # ------------------------------------------------------------ IBT
    # IBT leaves lp_bias on its own row, comes down the gap between two VSS
    # shields, and runs over lp_test's upper edge, clear of the channel.
    set ibt [at xbias IBT]
    set ibt_row [middle_y $ibt]
    set ibt_lane [expr {[top [at xtest box]] - 6.0}]
    set test_ibt [at xtest IBT]
    set ibt_x [expr {[right $test_ibt] + 0.8}]
    route IBT m3 0.8 [list [right $ibt] $ibt_row $col(IBT) $ibt_row]
    via_23 $col(IBT) $ibt_row
    route IBT m2 0.4 [list $col(IBT) $ibt_row $col(IBT) $ibt_lane]
    via_23 $col(IBT) $ibt_lane
    route IBT m3 0.8 [list $col(IBT) $ibt_lane $ibt_x $ibt_lane]
    via_23 $ibt_x $ibt_lane
    route IBT m2 0.6 [list $ibt_x $ibt_lane $ibt_x [middle_y $test_ibt]]

    # ------------------------------------------------------------ control pins
    # TEST_EN, SEL1, SEL0, PD and ATEST on the right edge, beside the decoder.
    foreach {net port} {TEST_EN 9 SEL[1] 10 SEL[0] 11} {
        set name [string map {[ "" ] ""} $net]
        set pin_y [middle_y [at xdecode $net]]
        route $name m3 0.5 [list [left [at xdecode $net]] $pin_y [expr {$edge_right - 0.25}] $pin_y]
        grid_pin $name $port m3 [expr {$edge_right - 2.0}] [expr {$pin_y - 0.25}] $edge_right [expr {$pin_y + 0.25}]
    }
    set pin_y [middle_y [at xdecode PD]]
    set pd_top [expr {[top [at xdecode box]] + 6.0}]
    set pd_x [expr {$decoder_right + 5.8}]
    set pd_row [expr {[middle_y [at xdecode EN]] + 1.6}]
    route PD m3 0.3 [list [right [at xdecode PD]] $pin_y $col(PD) $pin_y]
    via_23 $col(PD) $pin_y
    route PD m2 0.4 [list $col(PD) $pin_y $col(PD) $pd_top]
    via_23 $col(PD) $pd_top
    route PD m3 0.5 [list $col(PD) $pd_top $pd_x $pd_top]
    via_23 $pd_x $pd_top
    route PD m2 0.4 [list $pd_x $pd_top $pd_x $pd_row]
    via_23 $pd_x $pd_row
    route PD m3 0.5 [list $pd_x $pd_row [expr {$edge_right - 0.25}] $pd_row]
    grid_pin PD 12 m3 [expr {$edge_right - 2.0}] [expr {$pd_row - 0.25}] $edge_right [expr {$pd_row + 0.25}]

    set atest [at xtest ATEST]
    set atest_x [expr {$decoder_right + 7.8}]
    set atest_row [expr {[middle_y [at xdecode {SEL[0]}]] - 15.0}]
    stack 3 5 [middle_x $atest] [middle_y $atest]
    route ATEST m5 1.6 [list [middle_x $atest] [middle_y $atest] $atest_x [middle_y $atest] $atest_x $atest_row]
    stack 3 5 $atest_x $atest_row
    route ATEST m3 0.8 [list $atest_x $atest_row [expr {$edge_right - 0.4}] $atest_row]
    grid_pin ATEST 13 m3 [expr {$edge_right - 2.0}] [expr {$atest_row - 0.4}] $edge_right [expr {$atest_row + 0.4}]

    # IREF on the left edge, on lp_bias's own row
    set iref [at xbias IREF]
    route IREF m3 0.8 [list [right $iref] [middle_y $iref] [expr {$edge_left + 0.4}] [middle_y $iref]]
    grid_pin IREF 8 m3 $edge_left [expr {[middle_y $iref] - 0.4}] [expr {$edge_left + 2.0}] [expr {[middle_y $iref] + 0.4}]

    # ------------------------------------------------------------ supplies
    # VSS: the bus on the lower edge, one metal5 branch from each stage's
    # source strap, from lp_bias's VSS entry and from the decoder and
    # lp_test; the port sits on the bus under stage 3's branch. lp_bias's
    # branch is 10 um wide because its own 1.05 mA would otherwise lift the
    # replicas' sources by 1.7 mV.
    route VSS m5 8.0 [list [expr {$edge_left + 4.0}] $vss_y [expr {$edge_right - 4.0}] $vss_y]
    set vss_bus_top [expr {$vss_y + 4.0}]
    foreach {cell name width} {xs1 VSS_stage1 4.0 xs2 VSS_stage2 4.0 xs3 VSS_stage3 4.0} {
        set strap [at $cell VSS]
        set x [middle_x $strap]
        set y [middle_y $strap]
        stack 2 5 $x $y [via_size [expr {[right $strap] - [left $strap]}]] [via_size [expr {[top $strap] - [bottom $strap]}]]
        route $name m5 $width [list $x $y $x $vss_bus_top]
    }
    set bias_vss [at xbias VSS]
    set entry_x [middle_x $bias_vss]
    set entry_y [middle_y $bias_vss]
    stack 3 5 $entry_x $entry_y 1.6 1.6
    route VSS_bias m5 10.0 [list $entry_x $entry_y [expr {$edge_left + 6.0}] $entry_y [expr {$edge_left + 6.0}] $vss_bus_top]
    set stage3_vss [middle_x [at xs3 VSS]]
    grid_pin VSS 7 m5 [expr {$stage3_vss - 5.0}] $edge_bottom [expr {$stage3_vss + 5.0}] [expr {$edge_bottom + 2.0}]

    set riser_x [expr {$gap + 4.4}]
    set decoder_left [left [at xdecode box]]
    set test_vss [at xtest VSS]
    foreach y {148.92 176.12} {
        set y [expr {[bottom [at xdecode box]] + $y - 127.96 + 0.8}]
        route VSS_decode m5 1.6 [list [expr {$decoder_left + 8.28}] $y [expr {$riser_x - 1.5}] $y]
    }
    set riser_top [expr {[bottom [at xdecode box]] + 176.12 - 127.96 + 1.6}]
    route VSS_decode m5 5.2 [list $riser_x $riser_top $riser_x $vss_bus_top]
    stack 2 5 [middle_x $test_vss] [middle_y $test_vss] 1.6 1.28
    foreach net {SHIELD_A SHIELD_B} {
        route VSS_shield m2 0.4 [list $col($net) [expr {$ibt_lane + 1.0}] $col($net) [expr {$ibt_row - 1.2}]]
        via_23 $col($net) [expr {$ibt_lane + 20.0}]
        grid_via via3 [expr {$col($net) - 0.32}] [expr {$ibt_lane + 19.68}] [expr {$col($net) + 0.32}] [expr {$ibt_lane + 20.32}]
        stack 4 5 $col($net) [expr {$ibt_lane + 20.0}]
    }

    # VDD: the bus on the upper edge, lp_bias's pin, the decoder's straps and
    # lp_test's pin through a metal5 riser on the right
    route VDD m5 6.0 [list [expr {$edge_left + 3.0}] $vdd_y [expr {$edge_right - 3.0}] $vdd_y]
    set bias_vdd [at xbias VDD]
    route VDD_bias m2 2.0 [list [middle_x $bias_vdd] [bottom $bias_vdd] [middle_x $bias_vdd] $vdd_y]
    stack 2 5 [middle_x $bias_vdd] $vdd_y 2.0 2.0
    set vdd_x [expr {$edge_right - 8.0}]
    route VDD_decode m5 3.0 [list $vdd_x $vdd_y $vdd_x [expr {[bottom [at xdecode box]] + 162.52 - 127.96 + 0.8}]]
    foreach y {162.52 189.72} {
        set y [expr {[bottom [at xdecode box]] + $y - 127.96 + 0.8}]
        route VDD_decode m5 1.6 [list [expr {[right [at xdecode box]] - 8.24}] $y $vdd_x $y]
    }
    set test_vdd [at xtest VDD]
    set x [middle_x $test_vdd]
    set y [middle_y $test_vdd]
    grid_via via3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    stack 4 5 $x [expr {$y + 0.9}]
    route VDD_test m5 1.6 [list $x [expr {$y + 0.9}] $x [expr {[bottom [at xdecode box]] + 162.52 - 127.96 + 0.8}]]
    grid_pin VDD 6 m5 [expr {$edge_left + 30.0}] [expr {$edge_top - 2.0}] [expr {$edge_left + 40.0}] $edge_top

    lp_macro_route_table
}

# The largest via box that fits a strap, from the sizes whose cut arrays
# keep their enclosure on every level (1.92 um, for one, does not).
proc via_size {extent} {
    foreach size {3.84 3.2 1.6 0.64} {
        if {$size <= $extent + 1e-6} { return $size }
    }
    error "via_size: no via fits $extent um"
}

# A via2 of 0.64 um, the smallest that stacks cleanly.
proc via_23 {x y} {
    grid_via via2 [expr {$x - 0.32}] [expr {$y - 0.32}] [expr {$x + 0.32}] [expr {$y + 0.32}]
}

# Writes the route table beside the GDS: name, layer, width and length.
proc lp_macro_route_table {} {
    global env lp_macro_routes
    set file [open [file join $env(LAYOUT_OUT) lp_macro.routes] w]
    foreach entry $lp_macro_routes {
        lassign $entry name layer width length points
        puts $file [format "%-12s %-3s %6.2f %8.2f  %s" $name $layer $width $length $points]
    }
    close $file
}
