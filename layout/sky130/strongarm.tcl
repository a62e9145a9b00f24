# Strong-arm comparator layout, sky130

# Set drawn sizes in nm
set rule(gate_length) 350
set rule(contact) 170
set rule(contact_margin) 60
set rule(li_overhang) 80
set rule(endcap) 150
set rule(break) 270
set rule(lane_width) 260
set rule(lane_spacing) 140
set rule(via) 260
set rule(via_overhang) 30
set rule(tap) 410
set rule(tap_contact_inset) 120
set rule(margin) 300
set rule(well_margin) 300

# Space gates for a strap between contact pads
# A source or drain strap may pass between the poly contact pads of its two gates, so gates sit 0.34 um apart.
set rule(gap) 340
set rule(end) 315

# Set back diffusion steps
set rule(step) 75

# Set lane pitches
# The first lane beyond a diffusion edge keeps its poly contacts 0.235 um from p diffusion.
set rule(first_lane) 320
set rule(inner_lane) 200
set rule(lane_pitch) 400
set rule(lane_overhang) 200
set rule(vertical_pitch) 400
set rule(pad_reach) 170
set rule(item_spacing) 220

# Separate facing rows
# Rows closer than 0.76 um let Magic bridge their implant and LVTN shapes into slivers that KLayout refuses.
set rule(row_spacing) 760

# Bound the lane swaps
set rule(twist_reach) 500
set rule(twist_pin) 445

# Bound the tap distance
set rule(arm_gap) 400
set rule(latchup) 15000

# Set the drawn size ranges
array set range {
    width_min 420
    width_max 8000
    fingers_min 1
    fingers_max 16
}

# Map the p half onto the n half
array set mirror {
    INP INN INN INP drain_p drain_n drain_n drain_p out_p out_n out_n out_p
    OUTP OUTN OUTN OUTP VDD VDD VSS VSS CLK CLK tail tail
}
array set mirror_part {
    input_p input_n input_n input_p tail tail latch_n latch_n latch_p latch_p
    reset reset buffer_n buffer_n buffer_p buffer_p "" ""
}

set parts {tail input_p input_n latch_n latch_p reset buffer_n buffer_p}

# Follow the schematic's port order
set port_order {CLK INP INN OUTP OUTN VDD VSS}

proc um {nanometres} {
    return [format "%.3fum" [expr {$nanometres / 1000.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc half_down {value} {
    return [expr {$value / 2 / 5 * 5}]
}

proc other_side {side} {
    return [expr {$side eq "p" ? "n" : "p"}]
}

# Read and check the sizes
proc read_sizes {} {
    global range parts
    foreach name {SIZES GDS} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "environment variable $name is not set"
        }
    }
    if {![file readable $::env(SIZES)]} {
        error "sizes file $::env(SIZES) is missing"
    }
    uplevel #0 [list source $::env(SIZES)]
    foreach part $parts {
        if {![info exists ::width_nm($part)] || ![info exists ::fingers($part)]} {
            error "$::env(SIZES) has no size for part $part"
        }
        set width $::width_nm($part)
        set count $::fingers($part)
        if {![string is integer -strict $width] || $width < $range(width_min) || $width > $range(width_max)} {
            error "part $part: w_finger of $width nm is outside $range(width_min) to $range(width_max) nm"
        }
        if {![string is integer -strict $count] || $count < $range(fingers_min) || $count > $range(fingers_max)} {
            error "part $part: $count fingers is outside $range(fingers_min) to $range(fingers_max)"
        }
    }
}

# Chain devices from the outside inward
proc chain {devices} {
    set elements {}
    set last ""
    foreach device $devices {
        lassign $device part gate source drain
        set count $::fingers($part)

        # Share the previous end if possible
        if {$last eq $source || $last eq $drain} {
            set first $last
        } elseif {$count % 2} {
            set first $drain
        } else {
            set first $source
        }
        set second [expr {$first eq $source ? $drain : $source}]
        if {$last ne $first} {
            if {$last ne ""} {
                lappend elements [list break]
            }
            lappend elements [list region $first]
        }
        for {set finger 0} {$finger < $count} {incr finger} {
            lappend elements [list gate $gate $part]
            set last [expr {$finger % 2 ? $first : $second}]
            lappend elements [list region $last]
        }
    }
    return $elements
}

# Mirror a half row
proc mirror_half {half} {
    set other {}
    foreach element [lreverse $half] {
        lassign $element kind net part
        if {$kind eq "break"} {
            lappend other $element
        } else {
            lappend other [list $kind $::mirror($net) $::mirror_part($part)]
        }
    }
    return [concat $half [list [list break centre]] $other]
}

# Order the input units
# An odd finger goes to an end with its drain outward, and drain-sharing pairs fill the middle.
proc input_units {} {
    set count(p) $::fingers(input_p)
    set count(n) $::fingers(input_n)
    set head ""
    set last ""
    if {$count(p) % 2} {
        set head p
    }
    if {$count(n) % 2} {
        if {$head eq ""} {set head n} else {set last n}
    }

    # Alternate the pairs
    # Alternating p and n pairs makes the row its own mirror image with p and n swapped.
    set units {}
    if {$head ne ""} {
        lappend units [list $head 1]
    }
    set left(p) [expr {$count(p) / 2}]
    set left(n) [expr {$count(n) / 2}]
    set side [expr {$head eq "p" ? "n" : "p"}]
    while {$left(p) + $left(n) > 0} {
        if {$left($side) == 0} {
            set side [other_side $side]
        }
        lappend units [list $side 2]
        incr left($side) -1
        set side [other_side $side]
    }
    if {$last ne ""} {
        lappend units [list $last 1]
    }
    return $units
}

# List the input elements
proc unit_elements {units} {
    set elements {}
    set start 0
    lassign [lindex $units 0] side size
    if {$size == 1} {
        lappend elements [list region drain_$side] [list gate [input_gate $side] input_$side]
        set start 1
    }
    lappend elements [list region tail]
    foreach unit [lrange $units $start end] {
        lassign $unit side size
        set gate [list gate [input_gate $side] input_$side]
        if {$size == 2} {
            lappend elements $gate [list region drain_$side] $gate [list region tail]
        } else {
            lappend elements $gate [list region drain_$side]
        }
    }
    return $elements
}

proc input_gate {side} {
    return [expr {$side eq "p" ? "INP" : "INN"}]
}

# Build the input row
proc input_row {} {
    set units [input_units]
    if {$::fingers(input_p) == $::fingers(input_n)} {
        return [mirror_half [unit_elements [lrange $units 0 [expr {[llength $units] / 2 - 1}]]]]
    }

    # Split an unequal pair near its middle
    set elements [unit_elements $units]
    set total [expr {[llength $elements] - 1}]
    set best ""
    for {set index 1} {$index < $total} {incr index} {
        if {[lindex $elements $index 1] eq "tail"} {
            if {$best eq "" || abs(2 * $index - $total) < abs(2 * $best - $total)} {
                set best $index
            }
        }
    }
    return [concat [lrange $elements 0 $best] [list [list break centre]] [lrange $elements $best end]]
}

# Place a row about x = 0
proc place {elements} {
    global rule
    set placed {}
    set x 0
    set count [llength $elements]
    set shift ""
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $elements $index] kind net part
        switch $kind {
            gate {
                set width $rule(gate_length)
            }
            break {
                set width $rule(break)
                if {$net eq "centre"} {
                    set shift [expr {-$x - $rule(break) / 2}]
                }
            }
            region {
                set before [expr {$index > 0 && [lindex $elements [expr {$index - 1}] 0] eq "gate"}]
                set after [expr {$index < $count - 1 && [lindex $elements [expr {$index + 1}] 0] eq "gate"}]
                set width [expr {$before && $after ? $rule(gap) : $rule(end)}]
            }
        }
        lappend placed [dict create kind $kind net $net part $part x0 $x x1 [expr {$x + $width}]]
        set x [expr {$x + $width}]
    }
    if {$shift eq ""} {
        set shift [expr {-[half_down $x]}]
    }
    set result {}
    foreach element $placed {
        dict set element x0 [expr {[dict get $element x0] + $shift}]
        dict set element x1 [expr {[dict get $element x1] + $shift}]
        lappend result $element
    }
    return $result
}

# Shape the gates and regions
proc fill_row {name polarity elements gate_side sides} {
    global rule
    set count [llength $elements]
    set low 0
    set high 0

    # Centre the channels
    for {set index 0} {$index < $count} {incr index} {
        set element [lindex $elements $index]
        if {[dict get $element kind] eq "gate"} {
            set width $::width_nm([dict get $element part])
            dict set element low [expr {-[half_down $width]}]
            dict set element high [expr {$width - [half_down $width]}]
            dict set element centre [expr {([dict get $element x0] + [dict get $element x1]) / 2}]
            dict set element side $gate_side
            set low [expr {min($low, [dict get $element low])}]
            set high [expr {max($high, [dict get $element high])}]
            lset elements $index $element
        }
    }

    # Fit regions to their gates
    for {set index 0} {$index < $count} {incr index} {
        set element [lindex $elements $index]
        if {[dict get $element kind] ne "region"} {
            continue
        }
        set x0 [dict get $element x0]
        set x1 [dict get $element x1]
        set left [expr {$index > 0 ? [lindex $elements [expr {$index - 1}]] : ""}]
        set right [expr {$index < $count - 1 ? [lindex $elements [expr {$index + 1}]] : ""}]
        set has_left [expr {$left ne "" && [dict get $left kind] eq "gate"}]
        set has_right [expr {$right ne "" && [dict get $right kind] eq "gate"}]
        set shapes {}
        if {$has_left && $has_right} {
            set narrow_low [expr {max([dict get $left low], [dict get $right low])}]
            set narrow_high [expr {min([dict get $left high], [dict get $right high])}]
            lappend shapes [list $x0 $narrow_low $x1 $narrow_high]

            # Step clear of narrower poly
            if {[dict get $left high] - [dict get $left low] > $narrow_high - $narrow_low} {
                lappend shapes [list $x0 [dict get $left low] [expr {$x1 - $rule(step)}] [dict get $left high]]
            }
            if {[dict get $right high] - [dict get $right low] > $narrow_high - $narrow_low} {
                lappend shapes [list [expr {$x0 + $rule(step)}] [dict get $right low] $x1 [dict get $right high]]
            }
            set centre [expr {($x0 + $x1) / 2}]
        } elseif {$has_left} {
            set narrow_low [dict get $left low]
            set narrow_high [dict get $left high]
            lappend shapes [list $x0 $narrow_low $x1 $narrow_high]
            set centre [expr {$x0 + $rule(gap) / 2}]
        } else {
            set narrow_low [dict get $right low]
            set narrow_high [dict get $right high]
            lappend shapes [list $x0 $narrow_low $x1 $narrow_high]
            set centre [expr {$x1 - $rule(gap) / 2}]
        }
        set net [dict get $element net]
        if {![dict exists $sides $net]} {
            error "row $name has no side for net $net"
        }
        dict set element shapes $shapes
        dict set element centre $centre
        dict set element contact_low [expr {$narrow_low + $rule(contact_margin)}]
        dict set element contact_high [expr {$narrow_high - $rule(contact_margin)}]
        dict set element side [dict get $sides $net]
        lset elements $index $element
    }
    return [dict create name $name polarity $polarity gate_side $gate_side elements $elements low $low high $high \
        x0 [dict get [lindex $elements 0] x0] x1 [dict get [lindex $elements end] x1]]
}

# List the pins of a side
proc pins {row side} {
    set result {}
    foreach element [dict get $row elements] {
        if {[dict get $element kind] ne "break" && [dict get $element side] eq $side} {
            lappend result [list [dict get $element net] [dict get $element centre]]
        }
    }
    return $result
}

proc pin_xs {pins net} {
    set xs {}
    foreach pin $pins {
        if {[lindex $pin 0] eq $net} {
            lappend xs [lindex $pin 1]
        }
    }
    return $xs
}

proc span {net xs} {
    global rule
    return [list $net [expr {[tcl::mathfunc::min {*}$xs] - $rule(lane_overhang)}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $rule(lane_overhang)}]]
}

# Span a net on one lane
# A split net breaks at the centre and a ring net runs out to the ring on either side.
proc net_segments {net pins mode} {
    global rule vertical ring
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
proc twist_lanes {pins left_a left_b bridge} {
    global rule vertical
    set reach $rule(twist_reach)
    set bar [expr {$rule(lane_width) / 2}]
    set overhang $rule(lane_overhang)
    foreach net [list $left_a $left_b] {
        set xs [pin_xs $pins $net]
        foreach x $xs {
            if {abs($x) < $rule(twist_pin)} {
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
        if {$net eq $bridge} {
            set outer $reach
            set stop [expr {$reach - $overhang}]
        } else {
            set outer [expr {$bar + $overhang}]
            set stop [expr {-$bar}]
        }
        set part(left,$net) [list $net [expr {[tcl::mathfunc::min -$outer {*}$left] - $overhang}] [expr {-$stop}]]
        set part(right,$net) [list $net $stop [expr {[tcl::mathfunc::max $outer {*}$right] + $overhang}]]
    }
    return [list [list $part(left,$left_a) $part(right,$left_b)] [list $part(left,$left_b) $part(right,$left_a)]]
}

proc check_lane {segments} {
    global rule
    set sorted [lsort -integer -index 1 $segments]
    for {set index 1} {$index < [llength $sorted]} {incr index} {
        set before [lindex $sorted [expr {$index - 1}]]
        set after [lindex $sorted $index]
        if {[lindex $after 1] < [lindex $before 2] + $rule(lane_spacing)} {
            error "lane segments of [lindex $before 0] and [lindex $after 0] overlap"
        }
    }
}

# Plan the lanes of a side
proc lane_plan {row side specs} {
    set pins [pins $row $side]
    set lanes {}
    set twists {}
    set planned {}
    foreach spec $specs {
        set mode [lindex $spec 0]
        if {$mode in {lane split ring}} {
            set segments {}
            foreach net [lrange $spec 1 end] {
                lappend planned $net
                set segments [concat $segments [net_segments $net $pins $mode]]
            }
            check_lane $segments
            lappend lanes $segments
        } else {
            lassign $spec kind left_a left_b bridge
            lappend planned $left_a $left_b
            lappend twists [list [llength $lanes] $left_a $left_b $bridge]
            set lanes [concat $lanes [twist_lanes $pins $left_a $left_b $bridge]]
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
    if {$count > $inside} {
        return [expr {$rule(first_lane) + ($count - $inside - 1) * $rule(lane_pitch) + $rule(pad_reach)}]
    }
    return $rule(endcap)
}

# Find a pin's lane
proc lane_at {lanes heights net x} {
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

# Draw a row
proc draw_row {row centre up down rails} {
    global rule
    if {[dict get $row polarity] eq "n"} {
        lassign {ndiff ndiffc nfetlvt} diffusion contact channel
    } else {
        lassign {pdiff pdiffc pfetlvt} diffusion contact channel
    }
    set half [expr {$rule(contact) / 2}]
    foreach element [dict get $row elements] {
        set kind [dict get $element kind]
        if {$kind eq "break"} {
            continue
        }
        set side [dict get $element side]
        set net [dict get $element net]
        set x [dict get $element centre]
        if {$side eq "up" || $side eq "down"} {
            set lane_y [lane_at {*}[set $side] $net $x]
        }

        # Contact the gate on its lane
        if {$kind eq "gate"} {
            set x0 [dict get $element x0]
            set x1 [dict get $element x1]
            set low [expr {$centre + [dict get $element low]}]
            set high [expr {$centre + [dict get $element high]}]
            set reach [expr {$half + $half}]
            rect $channel $x0 $low $x1 $high
            if {$side eq "up"} {
                rect poly $x0 [expr {$low - $rule(endcap)}] $x1 $low
                rect poly $x0 $high $x1 [expr {$lane_y + $reach}]
            } else {
                rect poly $x0 $high $x1 [expr {$high + $rule(endcap)}]
                rect poly $x0 [expr {$lane_y - $reach}] $x1 $low
            }
            square polycont $x $lane_y $half
            rect locali [expr {$x - $half}] [expr {$lane_y - $reach}] [expr {$x + $half}] [expr {$lane_y + $reach}]
            square viali $x $lane_y $half
            continue
        }

        # Strap the region to its lane
        foreach shape [dict get $element shapes] {
            lassign $shape x0 y0 x1 y1
            rect $diffusion $x0 [expr {$centre + $y0}] $x1 [expr {$centre + $y1}]
        }
        set contact_low [expr {$centre + [dict get $element contact_low]}]
        set contact_high [expr {$centre + [dict get $element contact_high]}]
        rect $contact [expr {$x - $half}] $contact_low [expr {$x + $half}] $contact_high
        set strap_low [expr {$contact_low - $rule(li_overhang)}]
        set strap_high [expr {$contact_high + $rule(li_overhang)}]
        switch $side {
            up - down {
                set strap_low [expr {min($strap_low, $lane_y - $half)}]
                set strap_high [expr {max($strap_high, $lane_y + $half)}]
                square viali $x $lane_y $half
            }
            ring {
                set strap_low [dict get $rails ring]
            }
            rail {
                set strap_high [dict get $rails tap]
            }
        }
        rect locali [expr {$x - $half}] $strap_low [expr {$x + $half}] $strap_high
    }
}

# Draw the lanes of a side
proc draw_lanes {plan heights} {
    global rule vertical via_heights
    set lanes [dict get $plan lanes]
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

proc label_port {name layer x y} {
    box values [um [expr {$x - 50}]] [um [expr {$y - 50}]] [um [expr {$x + 50}]] [um [expr {$y + 50}]]
    label $name c $layer
    port make [expr {[lsearch -exact $::port_order $name] + 1}]
}

proc build_cell {} {
    global rule vertical via_heights ring mirror

    read_sizes

    # Build the four rows
    set rows(tail) [fill_row tail n [place [chain {{tail CLK VSS tail}}]] down {VSS ring tail up}]
    set rows(input) [fill_row input n [place [input_row]] down {tail down drain_p up drain_n up}]
    set rows(latch) [fill_row latch n [place [mirror_half [chain {
        {buffer_n out_n VSS OUTP} {latch_n out_p drain_p out_n}
    }]]] up {drain_p down drain_n down VSS down out_n up out_p up OUTP up OUTN up}]
    set rows(pmos) [fill_row pmos p [place [mirror_half [chain {
        {buffer_p out_n VDD OUTP} {reset CLK VDD drain_p} {reset CLK VDD out_n} {latch_p out_p VDD out_n}
    }]]] down {VDD rail out_n up out_p up drain_p up drain_n up OUTP up OUTN up}]

    # Place the verticals
    array unset vertical
    set first [expr {$rule(twist_reach) + $rule(via) + $rule(lane_spacing)}]
    set index 0
    foreach net {out_n drain_p OUTP CLK} {
        set x [expr {$first + $index * $rule(vertical_pitch)}]
        lappend vertical($net) [expr {-$x}]
        lappend vertical($mirror($net)) $x
        incr index
    }
    set vertical(CLK) [lsort -integer -unique $vertical(CLK)]

    # Size the ring
    set ring(inner) [expr {$x + $rule(lane_overhang) + $rule(margin)}]
    foreach name {tail input latch pmos} {
        set reach [expr {max(-[dict get $rows($name) x0], [dict get $rows($name) x1])}]
        if {$name eq "pmos"} {
            set reach [expr {$reach + $rule(well_margin) + $rule(margin)}]
        } else {
            set reach [expr {$reach + $rule(arm_gap) + $rule(tap)}]
        }
        set ring(inner) [expr {max($ring(inner), $reach)}]
    }
    set ring(outer) [expr {$ring(inner) + $rule(tap)}]

    # Plan every side
    set plan(tail,down) [lane_plan $rows(tail) down {{lane CLK}}]
    set plan(tail,up) [lane_plan $rows(tail) up {{lane tail}}]
    set plan(input,down) [lane_plan $rows(input) down {{twist INP INN INN} {lane tail}}]
    set plan(input,up) [lane_plan $rows(input) up {{twist drain_p drain_n drain_p}}]
    set plan(latch,down) [lane_plan $rows(latch) down {{lane drain_p drain_n} {ring VSS}}]
    set plan(latch,up) [lane_plan $rows(latch) up {{twist out_n out_p out_n} {lane OUTP OUTN}}]
    set plan(pmos,down) [lane_plan $rows(pmos) down {{split CLK} {twist out_p out_n out_p}}]
    set plan(pmos,up) [lane_plan $rows(pmos) up {{lane out_n out_p} {lane drain_p drain_n} {lane OUTP OUTN}}]
    foreach group [array names plan] {
        set count($group) [llength [dict get $plan($group) lanes]]
    }

    # Join the tail lanes
    set below [lindex [dict get $plan(tail,up) lanes] end 0]
    set above [lindex [dict get $plan(input,down) lanes] end 0]
    set plate [list tail [expr {min([lindex $below 1], [lindex $above 1])}] \
        [expr {max([lindex $below 2], [lindex $above 2])}]]
    foreach group {tail,up input,down} {
        set lanes [dict get $plan($group) lanes]
        lset lanes end [list $plate]
        dict set plan($group) lanes $lanes
    }

    # Count the lanes over diffusion
    foreach name {tail input latch pmos} {
        set height [expr {[dict get $rows($name) high] - [dict get $rows($name) low]}]
        set fit [expr {$height < 2 * $rule(inner_lane) ? 0 : ($height - 2 * $rule(inner_lane)) / $rule(lane_pitch) + 1}]
        foreach side {up down} {
            if {$side eq [dict get $rows($name) gate_side]} {
                set inside($name,$side) 0
            } else {
                set inside($name,$side) [expr {min($fit, $count($name,$side))}]
            }
            set beyond($name,$side) [side_reach $count($name,$side) $inside($name,$side)]
        }
    }

    # Stack the rows upward
    set ring_bottom 0
    set edge [expr {$ring_bottom + $rule(tap) + $rule(margin) + $beyond(tail,down)}]
    set centre(tail) [expr {$edge - [dict get $rows(tail) low]}]
    set heights(tail,down) [lane_heights $edge -1 $count(tail,down) $inside(tail,down)]
    foreach {below above} {tail input input latch latch pmos} {
        set edge [expr {$centre($below) + [dict get $rows($below) high]}]
        set heights($below,up) [lane_heights $edge 1 $count($below,up) $inside($below,up)]
        set edge [expr {$edge + max($beyond($below,up) + $rule(item_spacing) + $beyond($above,down), $rule(row_spacing))}]
        set centre($above) [expr {$edge - [dict get $rows($above) low]}]
        set heights($above,down) [lane_heights $edge -1 $count($above,down) $inside($above,down)]
    }
    set edge [expr {$centre(pmos) + [dict get $rows(pmos) high]}]
    set heights(pmos,up) [lane_heights $edge 1 $count(pmos,up) $inside(pmos,up)]

    # Place the tap and ring
    set tap_low [expr {$edge + $beyond(pmos,up) + $rule(item_spacing)}]
    set tap_high [expr {$tap_low + $rule(tap)}]
    set well_top [expr {$tap_high + $rule(well_margin)}]
    set well_bottom [expr {$centre(pmos) + [dict get $rows(pmos) low] - $rule(well_margin)}]
    set ring_top [expr {$well_top + $rule(margin)}]
    set ring_high [expr {$ring_top + $rule(tap)}]
    set rails [dict create ring [expr {$ring_bottom + $rule(tap) / 2}] tap [expr {($tap_low + $tap_high) / 2}]]

    # Start an empty cell
    load strongarm -silent
    drc off
    box values [um -$ring(outer)] [um $ring_bottom] [um $ring(outer)] [um $ring_high]
    select area
    delete
    erase *

    # Draw rows, lanes and verticals
    foreach name {tail input latch pmos} {
        draw_row $rows($name) $centre($name) [list [dict get $plan($name,up) lanes] $heights($name,up)] \
            [list [dict get $plan($name,down) lanes] $heights($name,down)] $rails
    }
    array unset via_heights
    foreach group {tail,down tail,up input,down input,up latch,down latch,up pmos,down pmos,up} {
        draw_lanes $plan($group) $heights($group)
    }
    set half [expr {$rule(lane_width) / 2}]
    rect metal1 [lindex $plate 1] [expr {[lindex $heights(tail,up) end] - $half}] \
        [lindex $plate 2] [expr {[lindex $heights(input,down) end] + $half}]
    foreach key [array names via_heights] {
        lassign [split $key ,] net x
        set low [tcl::mathfunc::min {*}$via_heights($key)]
        set high [tcl::mathfunc::max {*}$via_heights($key)]
        set half [expr {$rule(via) / 2}]
        rect metal2 [expr {$x - $half}] [expr {$low - $rule(lane_overhang)}] \
            [expr {$x + $half}] [expr {$high + $rule(lane_overhang)}]
    }

    # Draw the well and tap
    set x0 [dict get $rows(pmos) x0]
    set x1 [dict get $rows(pmos) x1]
    set inset $rule(tap_contact_inset)
    set tap_rail [dict get $rails tap]
    rect nwell [expr {$x0 - $rule(well_margin)}] $well_bottom [expr {$x1 + $rule(well_margin)}] $well_top
    rect nsubdiff $x0 $tap_low $x1 $tap_high
    rect locali $x0 $tap_low $x1 $tap_high
    rect metal1 $x0 $tap_low $x1 $tap_high
    rect nsubdiffcont [expr {$x0 + $inset}] [expr {$tap_low + $inset}] [expr {$x1 - $inset}] [expr {$tap_high - $inset}]
    rect viali [expr {$x0 + $inset}] [expr {$tap_low + $inset}] [expr {$x1 - $inset}] [expr {$tap_high - $inset}]

    # Draw the substrate ring
    set sides [list \
        [list -$ring(outer) $ring_bottom $ring(outer) [expr {$ring_bottom + $rule(tap)}]] \
        [list -$ring(outer) $ring_top $ring(outer) $ring_high] \
        [list -$ring(outer) $ring_bottom -$ring(inner) $ring_high] \
        [list $ring(inner) $ring_bottom $ring(outer) $ring_high]]
    foreach side $sides {
        lassign $side x0 y0 x1 y1
        rect psubdiff $x0 $y0 $x1 $y1
        rect locali $x0 $y0 $x1 $y1
        rect metal1 $x0 $y0 $x1 $y1
    }
    foreach side $sides {
        lassign $side x0 y0 x1 y1
        rect psubdiffcont [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
        rect viali [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }

    # Tap both ends of NMOS rows
    # The ring reaches in to both ends of every NMOS row, which keeps wide rows within the latch-up distance.
    foreach name {tail input latch} {
        set low [expr {$centre($name) + [dict get $rows($name) low]}]
        set high [expr {$centre($name) + [dict get $rows($name) high]}]
        set x0 [expr {[dict get $rows($name) x0] - $rule(arm_gap)}]
        set x1 [expr {[dict get $rows($name) x1] + $rule(arm_gap)}]
        if {max(-$x0, $x1) >= $rule(latchup)} {
            error "row $name reaches [expr {max(-$x0, $x1) / 1000.0}] um from its substrate tap, at or over the\
                [expr {$rule(latchup) / 1000.0}] um latch-up limit; use fewer fingers"
        }
        foreach arm [list [list -$ring(outer) $x0 [expr {$x0 - $rule(tap)}]] [list $x1 $ring(outer) $x1]] {
            lassign $arm left right column
            rect psubdiff $left $low $right $high
            rect locali $left $low $right $high
            rect psubdiffcont [expr {$column + $inset}] [expr {$low + $inset}] \
                [expr {$column + $rule(tap) - $inset}] [expr {$high - $inset}]
        }
    }

    # Label the ports
    set x [lindex $vertical(CLK) 0]
    label_port CLK metal2 $x [tcl::mathfunc::min {*}$via_heights(CLK,$x)]
    set lanes [dict get $plan(input,down) lanes]
    foreach net {INP INN} {
        set place ""
        for {set lane 0} {$lane < [llength $lanes] && $place eq ""} {incr lane} {
            foreach segment [lindex $lanes $lane] {
                if {[lindex $segment 0] eq $net && $place eq ""} {
                    set place [list [expr {[lindex $segment 1] + 100}] [lindex $heights(input,down) $lane]]
                }
            }
        }
        label_port $net metal1 {*}$place
    }
    foreach net {OUTP OUTN} {
        set x $vertical($net)
        label_port $net metal2 $x [tcl::mathfunc::max {*}$via_heights($net,$x)]
    }
    label_port VDD metal1 0 $tap_rail
    label_port VSS metal1 0 [dict get $rails ring]

    # Write the GDS
    gds write $::env(GDS)
    set width [expr {2 * $ring(outer) / 1000.0}]
    set height [expr {($ring_high - $ring_bottom) / 1000.0}]
    puts "strongarm: wrote $::env(GDS), [format %.2f $width] um by [format %.2f $height] um"
}

if {[catch {build_cell} message]} {
    puts stderr "strongarm: $message"
    exit 1
}
exit 0
