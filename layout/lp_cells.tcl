# ----------------------------------------------------------------------------
# lp_cells.tcl  Magic script drawing the ladder-pulse analog cells
# ----------------------------------------------------------------------------
# Run by make layout:
#   LAYOUT_OUT=build/layout LAYOUT_CELLS="lp_stage1 lp_stage2 lp_stage3" \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lp_cells.tcl

drc off
set layout_dir [file dirname [file normalize [info script]]]

# ---------------------------------------------------------------- shapes
# Every coordinate is in um.
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A via is painted as its contact area, from which Magic cuts the array.
interp alias {} via {} rect

# Shapes snapped to the 5 nm grid, for cells whose coordinates are sums of
# finger pitches, which drift off it.
proc on_grid {value} {
    format %.3f [expr {round($value * 200) / 200.0}]
}

proc grid_rect {layer x1 y1 x2 y2} {
    rect $layer [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
}

interp alias {} grid_via {} grid_rect

proc grid_pin {name index layer x1 y1 x2 y2} {
    pin $name $index $layer [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
}

# One metal3 track for each net, from the leftmost to the rightmost x that
# reached it (reach: net to x list, track: net to y).
proc join_tracks {track reach} {
    dict for {net xs} $reach {
        set y [dict get $track $net]
        grid_rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] [expr {$y - 0.4}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.4}] [expr {$y + 0.4}]
    }
}

# ---------------------------------------------------------------- devices
# Generates a kit device, puts its lower-left corner at x y and returns its
# bounding box.
proc device {name gencell x y args} {
    box 0 0 0 0
    magic::gencell sky130::$gencell $name {*}$args
    select cell $name
    move to ${x}um ${y}um
    return [bounds $name]
}

proc bounds {name} {
    select cell $name
    set values {}
    foreach value [box values] {
        lappend values [expr {$value / 200.0}]
    }
    select clear
    return $values
}

# ---------------------------------------------------------------- ports
# Labels a port on metal in the cell's top level, in schematic order.
proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# ---------------------------------------------------------------- cells
set out $env(LAYOUT_OUT)
file mkdir $out
foreach cell $env(LAYOUT_CELLS) {
    source [file join $layout_dir $cell.tcl]
    load $cell
    box 0 0 0 0
    draw_$cell
    select top cell
    gds write [file join $out $cell.gds]
}
quit -noprompt
