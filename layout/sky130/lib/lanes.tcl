# Routing lanes and verticals
#
# A lane is a metal1 track beside a row that joins the pins of its nets. A vertical is a metal2 track at a
# fixed x that joins the lanes of one net across rows, and vertical(NET) lists its x places. ring(outer)
# is the outer edge of the substrate ring, which ring lanes run out to.

proc pin_xs {pins net} {
    set xs {}
    foreach pin $pins {
        nm [lindex $pin 1] "pin [lindex $pin 0] x"
        if {[lindex $pin 0] eq $net} {
            lappend xs [lindex $pin 1]
        }
    }
    return $xs
}

proc span {net xs} {
    global rule
    foreach x $xs {
        nm $x "net $net x"
    }
    return [list $net [expr {[tcl::mathfunc::min {*}$xs] - $rule(lane_overhang)}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $rule(lane_overhang)}]]
}

# Span a net on one lane
# A split net breaks at the centre and a ring net runs out to the ring on either side.
proc net_segments {net pins mode} {
    global rule vertical ring
    if {$mode ni {lane split ring}} {
        error "lane mode $mode is not lane, split or ring"
    }
    set xs [pin_xs $pins $net]
    if {[info exists vertical($net)]} {
        set xs [concat $xs $vertical($net)]
    }
    if {$xs eq ""} {
        return {}
    }
    set left {}
    set right {}
    foreach x $xs {
        if {$x < 0} {lappend left $x} else {lappend right $x}
    }
    set result {}
    switch $mode {
        ring {
            if {$left ne ""} {
                lappend result [list $net -$ring(outer) [lindex [span $net $left] 2]]
            }
            if {$right ne ""} {
                lappend result [list $net [lindex [span $net $right] 1] $ring(outer)]
            }
            return $result
        }
        split {
            if {$left ne "" && $right ne ""} {
                set result [list [span $net $left] [span $net $right]]
                if {[lindex $result 1 1] - [lindex $result 0 2] >= $rule(lane_spacing)} {
                    return $result
                }
            }
        }
    }
    return [list [span $net $xs]]
}

# Twist two lanes at the centre
# The p and n nets swap lanes at x = 0, so that each runs half its length on either lane and both sides see the same parasitics.
# Only the bridged net must keep its pins off the centre. The other runs on both lanes over the metal1 bar,
# so that a common-centroid row may hold its pin on x = 0.
proc twist_lanes {pins left_a left_b bridge} {
    global rule vertical
    if {$bridge ni [list $left_a $left_b]} {
        error "twist bridge $bridge is neither $left_a nor $left_b"
    }
    set reach $rule(twist_reach)
    set bar [expr {$rule(lane_width) / 2}]
    set overhang $rule(lane_overhang)
    foreach net [list $left_a $left_b] {
        set xs [pin_xs $pins $net]
        foreach x $xs {
            if {$net eq $bridge && abs($x) < $rule(twist_pin)} {
                error "net $net has a pin at x = $x nm, too near the centre to swap lanes"
            }
        }
        if {[info exists vertical($net)]} {
            set xs [concat $xs $vertical($net)]
        }
        set left {}
        set right {}
        foreach x $xs {
            if {$x < 0} {lappend left $x} else {lappend right $x}
        }

        # End the bridged net at its vias
        # The other net runs 30 nm past the bar, so that a contact on x = 0 keeps its metal1 enclosure.
        if {$net eq $bridge} {
            set outer $reach
            set stop [expr {$reach - $overhang}]
        } else {
            set outer [expr {$bar + $overhang}]
            set stop [expr {-$bar - $rule(via_overhang)}]
        }
        set part(left,$net) [list $net [expr {[tcl::mathfunc::min -$outer {*}$left] - $overhang}] [expr {-$stop}]]
        set part(right,$net) [list $net $stop [expr {[tcl::mathfunc::max $outer {*}$right] + $overhang}]]
    }
    return [list [list $part(left,$left_a) $part(right,$left_b)] [list $part(left,$left_b) $part(right,$left_a)]]
}

proc check_lane {segments} {
    global rule
    foreach segment $segments {
        nm [lindex $segment 1] "lane [lindex $segment 0] end"
        nm [lindex $segment 2] "lane [lindex $segment 0] end"
    }
    set sorted [lsort -integer -index 1 $segments]
    for {set index 1} {$index < [llength $sorted]} {incr index} {
        set before [lindex $sorted [expr {$index - 1}]]
        set after [lindex $sorted $index]
        if {[lindex $after 1] < [lindex $before 2] + $rule(lane_spacing)} {
            error "lane segments of [lindex $before 0] and [lindex $after 0] overlap"
        }
    }
}

# Pack segments onto few lanes
# Each segment goes on the first lane where it clears the others, in order of its left end.
proc pack_segments {segments} {
    global rule
    foreach segment $segments {
        nm [lindex $segment 1] "lane [lindex $segment 0] end"
        nm [lindex $segment 2] "lane [lindex $segment 0] end"
    }
    set lanes {}
    set ends {}
    foreach segment [lsort -integer -index 1 $segments] {
        set placed 0
        for {set lane 0} {$lane < [llength $lanes] && !$placed} {incr lane} {
            if {[lindex $segment 1] >= [lindex $ends $lane] + $rule(lane_spacing)} {
                lset lanes $lane [concat [lindex $lanes $lane] [list $segment]]
                lset ends $lane [lindex $segment 2]
                set placed 1
            }
        }
        if {!$placed} {
            lappend lanes [list $segment]
            lappend ends [lindex $segment 2]
        }
    }
    return $lanes
}

# Plan the lanes of a side
# Each spec is {lane NET ...}, {split NET ...} or {ring NET ...} for one lane, {pack NET ...} for as few
# lanes as the nets need, or {twist A B BRIDGE} for two lanes that swap at the centre. A bare {lane}
# keeps an empty lane between its neighbours.
proc lane_plan {row side specs} {
    set pins [pins $row $side]
    set lanes {}
    set twists {}
    set planned {}
    foreach spec $specs {
        set mode [lindex $spec 0]
        switch $mode {
            lane - split - ring {
                set segments {}
                foreach net [lrange $spec 1 end] {
                    lappend planned $net
                    set segments [concat $segments [net_segments $net $pins $mode]]
                }
                check_lane $segments
                lappend lanes $segments
            }
            pack {
                set segments {}
                foreach net [lrange $spec 1 end] {
                    lappend planned $net
                    set segments [concat $segments [net_segments $net $pins lane]]
                }
                set lanes [concat $lanes [pack_segments $segments]]
            }
            twist {
                if {[llength $spec] != 4} {
                    error "twist spec '$spec' is not {twist A B BRIDGE}"
                }
                lassign $spec kind left_a left_b bridge
                lappend planned $left_a $left_b
                lappend twists [list [llength $lanes] $left_a $left_b $bridge]
                set lanes [concat $lanes [twist_lanes $pins $left_a $left_b $bridge]]
            }
            default {
                error "lane spec '$spec' is of no known mode"
            }
        }
    }
    foreach pin $pins {
        if {[lsearch -exact $planned [lindex $pin 0]] < 0} {
            error "row [dict get $row name] has no lane for net [lindex $pin 0] on its $side side"
        }
    }
    return [dict create lanes $lanes twists $twists]
}

# Set the lane heights
# The first lanes of a side without gates run over the diffusion and the rest beyond its edge.
proc lane_heights {edge direction count inside} {
    global rule
    nm $edge "lane edge"
    whole_count $count "lane count"
    whole_count $inside "lanes over diffusion"
    if {$direction ni {1 -1}} {
        error "lane direction $direction is neither 1 nor -1"
    }
    set result {}
    for {set lane 0} {$lane < $count} {incr lane} {
        if {$lane < $inside} {
            lappend result [expr {$edge - $direction * ($rule(inner_lane) + $lane * $rule(lane_pitch))}]
        } else {
            lappend result [expr {$edge + $direction * ($rule(first_lane) + ($lane - $inside) * $rule(lane_pitch))}]
        }
    }
    return $result
}

# Measure a side's reach
proc side_reach {count inside} {
    global rule
    whole_count $count "lane count"
    whole_count $inside "lanes over diffusion"
    if {$count > $inside} {
        return [expr {$rule(first_lane) + ($count - $inside - 1) * $rule(lane_pitch) + $rule(pad_reach)}]
    }
    return $rule(endcap)
}

# Find a pin's lane
proc lane_at {lanes heights net x} {
    nm $x "pin $net x"
    for {set lane 0} {$lane < [llength $lanes]} {incr lane} {
        foreach segment [lindex $lanes $lane] {
            lassign $segment lane_net x0 x1
            if {$lane_net eq $net && $x >= $x0 && $x <= $x1} {
                return [lindex $heights $lane]
            }
        }
    }
    error "no lane for $net at x = $x nm"
}

# Draw the lanes of a side
# Each via onto a vertical is recorded in via_heights, which draw_verticals spans.
proc draw_lanes {plan heights} {
    global rule vertical via_heights
    set lanes [dict get $plan lanes]
    if {[llength $heights] != [llength $lanes]} {
        error "[llength $lanes] lanes have [llength $heights] heights"
    }
    set half [expr {$rule(lane_width) / 2}]
    for {set lane 0} {$lane < [llength $lanes]} {incr lane} {
        set y [lindex $heights $lane]
        foreach segment [lindex $lanes $lane] {
            lassign $segment net x0 x1
            rect metal1 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
            if {![info exists vertical($net)]} {
                continue
            }
            foreach x $vertical($net) {
                if {$x > $x0 && $x < $x1} {
                    square via1 $x $y [expr {$rule(via) / 2}]
                    lappend via_heights($net,$x) $y
                }
            }
        }
    }

    # Cross the twisted nets
    # One net steps across on a metal1 bar at x = 0 and the other bridges over it on metal2.
    foreach twist [dict get $plan twists] {
        lassign $twist lane left_a left_b bridge
        set near [lindex $heights $lane]
        set far [lindex $heights [expr {$lane + 1}]]
        set middle [expr {($near + $far) / 2}]
        set reach $rule(twist_reach)
        set via [expr {$rule(via) / 2}]
        set extend [expr {$via + $rule(via_overhang)}]
        rect metal1 -$half [expr {min($near, $far) - $half}] $half [expr {max($near, $far) + $half}]
        if {$bridge eq $left_a} {
            lassign [list $near $far] left_y right_y
        } else {
            lassign [list $far $near] left_y right_y
        }
        square via1 -$reach $left_y $via
        square via1 $reach $right_y $via
        foreach {x y} [list -$reach $left_y $reach $right_y] {
            set y0 [expr {min($y, $middle)}]
            set y1 [expr {max($y, $middle)}]
            rect metal2 [expr {$x - $via}] [expr {$y0 - ($y0 == $y ? $extend : $via)}] \
                [expr {$x + $via}] [expr {$y1 + ($y1 == $y ? $extend : $via)}]
        }
        rect metal2 [expr {-$reach - $via}] [expr {$middle - $via}] [expr {$reach + $via}] [expr {$middle + $via}]
    }
}

# Draw the verticals
# Each vertical runs on metal2 from its lowest via to its highest.
proc draw_verticals {} {
    global rule via_heights
    set half [expr {$rule(via) / 2}]
    foreach key [lsort [array names via_heights]] {
        lassign [split $key ,] net x
        set low [tcl::mathfunc::min {*}$via_heights($key)]
        set high [tcl::mathfunc::max {*}$via_heights($key)]
        rect metal2 [expr {$x - $half}] [expr {$low - $rule(lane_overhang)}] \
            [expr {$x + $half}] [expr {$high + $rule(lane_overhang)}]
    }
}

# Place verticals in a column
# Nets are placed outward from x = first at the vertical pitch, and each net's partner, if given, at the
# same distance on the other side.
proc place_verticals {first nets {partners {}}} {
    global rule vertical
    nm $first "first vertical"
    if {[catch {dict size $partners}]} {
        error "vertical partners '$partners' are not a dict of NET PARTNER"
    }
    set index 0
    set x $first
    foreach net $nets {
        set x [expr {$first + $index * $rule(vertical_pitch)}]
        lappend vertical($net) [expr {-$x}]
        if {[dict exists $partners $net]} {
            lappend vertical([dict get $partners $net]) $x
        }
        incr index
    }
    return $x
}

# Centre a net's pins
# The result is the middle of the span of the net's pins over both sides of the rows given.
proc pin_centre {rows net} {
    set xs {}
    foreach row $rows {
        foreach side {up down} {
            set xs [concat $xs [pin_xs [pins $row $side] $net]]
        }
    }
    if {$xs eq ""} {
        error "net $net has no pin in the rows given"
    }
    return [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
}

# Spread verticals near their pins
# Each wish is {NET X}. Verticals keep the vertical pitch, stay out of |x| < keepout, where the twists
# bridge on metal2, and move outward from x = 0 when they crowd.
proc spread_verticals {wishes keepout} {
    global rule vertical
    positive_nm $keepout "vertical keep-out"
    set right {}
    set left {}
    foreach wish $wishes {
        if {[llength $wish] != 2} {
            error "vertical wish '$wish' is not {NET X}"
        }
        lassign $wish net x
        if {![string is integer -strict $x]} {
            error "vertical wish for $net at '$x' is not a whole number of nm"
        }
        if {$x >= 0} {lappend right [list $net $x]} else {lappend left [list $net [expr {-$x}]]}
    }
    set widest 0
    foreach {group sign} [list $right 1 $left -1] {
        set last ""
        foreach wish [lsort -integer -index 1 $group] {
            lassign $wish net x
            set x [expr {max($x / $rule(grid) * $rule(grid), $keepout)}]
            if {$last ne ""} {
                set x [expr {max($x, $last + $rule(vertical_pitch))}]
            }
            lappend vertical($net) [expr {$sign * $x}]
            set last $x
            set widest [expr {max($widest, $x)}]
        }
    }
    return $widest
}
