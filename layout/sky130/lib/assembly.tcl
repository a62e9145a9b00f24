# Cell assembly from stacked rows

# Assemble a cell
# Names are listed bottom first and the last row is the PMOS row under the n tap. Rows and plans are
# dicts as for stack_rows, and each plate is {PLATE BELOW ABOVE} from join_plate. The ring must be
# sized. A cell given a height is padded to it, and otherwise takes the least height of its rows. The
# result gives centre, heights, rails, height, the top of the ring, and least, the height the rows need.
proc assemble_cell {name names rows plans plates {height ""}} {
    global rule ring via_heights
    if {![info exists ring(outer)]} {
        error "the ring is not sized"
    }
    set last [lindex $names end]
    if {[dict get $rows $last polarity] ne "p"} {
        error "the top row $last is not the PMOS row under the n tap"
    }

    # Stack the rows above the ring
    set bottom 0
    set floor [expr {$bottom + $rule(tap) + $rule(margin)}]
    set stack [stack_rows $names $rows $plans $floor]
    set above [expr {$rule(item_spacing) + 2 * $rule(tap) + $rule(well_margin) + $rule(margin)}]
    set least [expr {[dict get $stack top] + $above}]

    # Pad the cell to its height
    # The padding goes under the PMOS row, which rises with its lanes and tap, so that every row keeps
    # short straps to the ring or the tap.
    if {$height ne ""} {
        positive_nm $height "cell height"
        if {$height < $least} {
            error "cell $name needs [format %.2f [expr {$least / 1000.0}]] um, more than its height of\
                [format %.2f [expr {$height / 1000.0}]] um"
        }
        set padding [expr {$height - $least}]
        dict set stack centre $last [expr {[dict get $stack centre $last] + $padding}]
        foreach side {down up} {
            dict set stack heights $last,$side [lmap y [dict get $stack heights $last,$side] {expr {$y + $padding}}]
        }
        dict set stack top [expr {[dict get $stack top] + $padding}]
    }

    # Place the tap and ring
    set tap_low [expr {[dict get $stack top] + $rule(item_spacing)}]
    set rails [dict create ring [expr {$bottom + $rule(tap) / 2}] tap [expr {$tap_low + $rule(tap) / 2}]]
    set height [expr {$tap_low + 2 * $rule(tap) + $rule(well_margin) + $rule(margin)}]

    # Start an empty cell
    start_cell $name -$ring(outer) $bottom $ring(outer) $height

    # Draw rows, lanes and verticals
    foreach row $names {
        set centre [dict get $stack centre $row]
        set up [list [dict get $plans $row,up lanes] [dict get $stack heights $row,up]]
        set down [list [dict get $plans $row,down lanes] [dict get $stack heights $row,down]]
        draw_row [dict get $rows $row] $centre $up $down $rails
    }
    array unset via_heights
    foreach row $names {
        foreach side {down up} {
            draw_lanes [dict get $plans $row,$side] [dict get $stack heights $row,$side]
        }
    }
    foreach plate $plates {
        lassign $plate segment below above
        draw_plate $segment [lindex [dict get $stack heights $below,up] end] \
            [lindex [dict get $stack heights $above,down] end]
    }
    draw_verticals

    # Draw the well, tap and ring
    draw_well_tap [dict get $rows $last] [dict get $stack centre $last] $tap_low
    draw_ring $bottom $height
    foreach row $names {
        if {[dict get $rows $row polarity] eq "n"} {
            draw_ring_arms [dict get $rows $row] [dict get $stack centre $row] \
                [expr {$bottom + $rule(tap) - $rule(tap_contact_inset)}]
        }
    }
    return [dict create centre [dict get $stack centre] heights [dict get $stack heights] rails $rails \
        height $height least $least]
}

# Label a port on its lane
# The label sits 0.1 um inside the left end of the net's first segment on the side's lanes.
proc lane_port {net plan heights} {
    set lanes [dict get $plan lanes]
    for {set lane 0} {$lane < [llength $lanes]} {incr lane} {
        foreach segment [lindex $lanes $lane] {
            if {[lindex $segment 0] eq $net} {
                label_port $net metal1 [expr {[lindex $segment 1] + 100}] [lindex $heights $lane]
                return
            }
        }
    }
    error "net $net has no lane to label"
}

# Label a port on its vertical
# The label sits on the first vertical of the net, at its lowest or highest via.
proc vertical_port {net end} {
    global vertical via_heights
    if {$end ni {low high}} {
        error "vertical end $end is neither low nor high"
    }
    if {![info exists vertical($net)]} {
        error "net $net has no vertical to label"
    }
    set x [lindex $vertical($net) 0]
    if {![info exists via_heights($net,$x)]} {
        error "the vertical of $net at x = $x nm meets no lane"
    }
    set heights $via_heights($net,$x)
    foreach height $heights {
        nm $height "via height of $net"
    }
    set y [expr {$end eq "low" ? [tcl::mathfunc::min {*}$heights] : [tcl::mathfunc::max {*}$heights]}]
    label_port $net metal2 $x $y
}
