# Rows stacked into a cell

# Count the lanes over diffusion
# A side without gates takes as many of its lanes over the diffusion as fit there, and the rest beyond.
proc lane_fit {row side count} {
    global rule
    if {$side ni {up down}} {
        error "row [dict get $row name]: side $side is neither up nor down"
    }
    whole_count $count "lane count"
    if {$side eq [dict get $row gate_side]} {
        return 0
    }
    set height [expr {[dict get $row high] - [dict get $row low]}]
    set fit [expr {$height < 2 * $rule(inner_lane) ? 0 : ($height - 2 * $rule(inner_lane)) / $rule(lane_pitch) + 1}]
    return [expr {min($fit, $count)}]
}

# Stack rows upward
# Names are listed bottom first, rows maps each name to its row and plans each NAME,SIDE to its lane plan.
# The result gives each row's centre, each side's lane heights and the top of the last row's lanes.
proc stack_rows {names rows plans bottom} {
    global rule
    nm $bottom "stack bottom"
    foreach name $names {
        foreach side {up down} {
            set count [llength [dict get $plans $name,$side lanes]]
            set inside($name,$side) [lane_fit [dict get $rows $name] $side $count]
            set lanes($name,$side) $count
            set beyond($name,$side) [side_reach $count $inside($name,$side)]
        }
    }

    # Place the first row
    set first [lindex $names 0]
    set edge [expr {$bottom + $beyond($first,down)}]
    set result [dict create]
    dict set result centre $first [expr {$edge - [dict get $rows $first low]}]
    dict set result heights $first,down [lane_heights $edge -1 $lanes($first,down) $inside($first,down)]

    # Place each row above the last
    foreach below [lrange $names 0 end-1] above [lrange $names 1 end] {
        set edge [expr {[dict get $result centre $below] + [dict get $rows $below high]}]
        dict set result heights $below,up [lane_heights $edge 1 $lanes($below,up) $inside($below,up)]
        set gap [expr {max($beyond($below,up) + $rule(item_spacing) + $beyond($above,down), $rule(row_spacing))}]
        set edge [expr {$edge + $gap}]
        dict set result centre $above [expr {$edge - [dict get $rows $above low]}]
        dict set result heights $above,down [lane_heights $edge -1 $lanes($above,down) $inside($above,down)]
    }

    # Close the top row
    set last [lindex $names end]
    set edge [expr {[dict get $result centre $last] + [dict get $rows $last high]}]
    dict set result heights $last,up [lane_heights $edge 1 $lanes($last,up) $inside($last,up)]
    dict set result top [expr {$edge + $beyond($last,up)}]
    return $result
}

# Join facing lanes into a plate
# The last lane above the lower row and the last lane below the upper row carry the same net, and both
# take the span of the two, which draw_plate later fills between their heights.
proc join_plate {below_var above_var} {
    upvar 1 $below_var below $above_var above
    set low [lindex [dict get $below lanes] end 0]
    set high [lindex [dict get $above lanes] end 0]
    if {[llength [lindex [dict get $below lanes] end]] != 1 || [llength [lindex [dict get $above lanes] end]] != 1} {
        error "a plate joins two lanes of one segment each"
    }
    if {[lindex $low 0] ne [lindex $high 0]} {
        error "a plate cannot join [lindex $low 0] to [lindex $high 0]"
    }
    set plate [list [lindex $low 0] [expr {min([lindex $low 1], [lindex $high 1])}] \
        [expr {max([lindex $low 2], [lindex $high 2])}]]
    foreach name {below above} {
        set lanes [dict get [set $name] lanes]
        lset lanes end [list $plate]
        dict set $name lanes $lanes
    }
    return $plate
}

proc draw_plate {plate low high} {
    global rule
    set half [expr {$rule(lane_width) / 2}]
    rect metal1 [lindex $plate 1] [expr {$low - $half}] [lindex $plate 2] [expr {$high + $half}]
}
