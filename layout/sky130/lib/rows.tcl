# Device rows with fingers

# Chain devices along a row
# Each device is {part gate source drain}. Fingers alternate so that neighbours share a source or drain,
# and a part of several devices in series draws each finger as that many gates on uncontacted diffusion.
proc chain {devices} {
    set elements {}
    set last ""
    foreach device $devices {
        if {[llength $device] != 4} {
            error "device '$device' is not {part gate source drain}"
        }
        lassign $device part gate source drain
        if {![info exists ::fingers($part)]} {
            error "part $part has no size"
        }
        set count $::fingers($part)
        set links [expr {[info exists ::series($part)] ? $::series($part) : 1}]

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
            for {set link 0} {$link < $links} {incr link} {
                if {$link > 0} {
                    lappend elements [list inner "" $part]
                }
                lappend elements [list gate $gate $part]
            }
            set last [expr {$finger % 2 ? $first : $second}]
            lappend elements [list region $last]
        }
    }
    return $elements
}

# Mirror a half row
# The second half is the first reversed, with nets and parts mapped to their partners.
proc mirror_half {half nets parts} {
    return [concat $half [list [list break centre]] [mirror_elements $half $nets $parts]]
}

# Reverse elements onto their partners
# Breaks stay as they are, and a centre mark is dropped, so that a mirrored copy never holds a second centre.
proc mirror_elements {elements nets parts} {
    set other {}
    foreach element [lreverse $elements] {
        lassign $element kind net part
        switch $kind {
            break {
                lappend other $element
            }
            inner {
                if {![dict exists $parts $part]} {
                    error "part $part has no partner in the mirror"
                }
                lappend other [list inner "" [dict get $parts $part]]
            }
            default {
                if {![dict exists $nets $net]} {
                    error "net $net has no partner in the mirror"
                }
                if {$part ne "" && ![dict exists $parts $part]} {
                    error "part $part has no partner in the mirror"
                }
                set partner [expr {$part eq "" ? "" : [dict get $parts $part]}]
                lappend other [list $kind [dict get $nets $net] $partner]
            }
        }
    }
    return $other
}

# Place a row about x = 0
# A break named centre, or a region marked {region NET {} centre}, is put on x = 0, and a row without
# either is centred on its width.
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
            inner {
                set width $rule(inner_gap)
            }
            break {
                set width $rule(break)
                if {$net eq "centre"} {
                    if {$shift ne ""} {
                        error "row has more than one centre"
                    }
                    set shift [expr {-$x - $rule(break) / 2}]
                }
            }
            region {
                set before [expr {$index > 0 && [lindex $elements [expr {$index - 1}] 0] eq "gate"}]
                set after [expr {$index < $count - 1 && [lindex $elements [expr {$index + 1}] 0] eq "gate"}]
                set width [expr {$before && $after ? $rule(gap) : $rule(end)}]
                if {[lindex $elements $index 3] eq "centre"} {
                    if {$shift ne ""} {
                        error "row has more than one centre"
                    }
                    set shift [expr {-$x - [half_down $width]}]
                }
            }
            default {
                error "row element '[lindex $elements $index]' is of no known kind"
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
# Sides map each region net to up, down, ring (a strap to the ring below the row) or rail (a strap to the
# tap above it). Gates reach the gate side, except that a gate on a net strapped to the ring or rail is tied
# to it as well, which is how a dummy is switched off.
proc fill_row {name polarity elements gate_side sides} {
    global rule
    if {$polarity ni {n p}} {
        error "row $name: polarity $polarity is neither n nor p"
    }
    if {$gate_side ni {up down}} {
        error "row $name: gate side $gate_side is neither up nor down"
    }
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
            set net [dict get $element net]
            if {[dict exists $sides $net] && [dict get $sides $net] in {ring rail}} {
                dict set element side [dict get $sides $net]
            } else {
                dict set element side $gate_side
            }
            set low [expr {min($low, [dict get $element low])}]
            set high [expr {max($high, [dict get $element high])}]
            lset elements $index $element
        }
    }

    # Fit regions to their gates
    for {set index 0} {$index < $count} {incr index} {
        set element [lindex $elements $index]
        set kind [dict get $element kind]
        if {$kind ni {region inner}} {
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
        } elseif {$kind eq "inner"} {
            error "row $name: a series chain ends without a gate"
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
        dict set element shapes $shapes
        dict set element centre $centre
        if {$kind eq "inner"} {
            dict set element side none
            lset elements $index $element
            continue
        }
        set net [dict get $element net]
        if {![dict exists $sides $net]} {
            error "row $name has no side for net $net"
        }
        dict set element contact_low [expr {$narrow_low + $rule(contact_margin)}]
        dict set element contact_high [expr {$narrow_high - $rule(contact_margin)}]
        dict set element side [dict get $sides $net]
        lset elements $index $element
    }
    return [dict create name $name polarity $polarity gate_side $gate_side elements $elements low $low high $high \
        x0 [dict get [lindex $elements 0] x0] x1 [dict get [lindex $elements end] x1]]
}

# Build a row from devices
proc device_row {name polarity devices gate_side sides} {
    return [fill_row $name $polarity [place [chain $devices]] $gate_side $sides]
}

# List the pins of a side
proc pins {row side} {
    if {$side ni {up down ring rail}} {
        error "side $side is not up, down, ring or rail"
    }
    set result {}
    foreach element [dict get $row elements] {
        if {[dict get $element kind] in {gate region} && [dict get $element side] eq $side} {
            lappend result [list [dict get $element net] [dict get $element centre]]
        }
    }
    return $result
}

# Draw a row
# Up and down are {lanes heights} of each side, and rails gives the heights of the ring and the tap.
proc draw_row {row centre up down rails} {
    global rule
    nm $centre "row centre"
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

            # Tie the gate to the ring or rail
            # The poly contact sits where the first lane would, clear of the diffusion, and li runs to the rail.
            if {$side in {ring rail}} {
                if {$side eq "rail"} {
                    set contact_y [expr {$high + $rule(first_lane)}]
                    rect poly $x0 [expr {$low - $rule(endcap)}] $x1 [expr {$contact_y + $reach}]
                    set strap_low [expr {$contact_y - $reach}]
                    set strap_high [dict get $rails tap]
                } else {
                    set contact_y [expr {$low - $rule(first_lane)}]
                    rect poly $x0 [expr {$contact_y - $reach}] $x1 [expr {$high + $rule(endcap)}]
                    set strap_low [dict get $rails ring]
                    set strap_high [expr {$contact_y + $reach}]
                }
                square polycont $x $contact_y $half
                rect locali [expr {$x - $half}] $strap_low [expr {$x + $half}] $strap_high
                continue
            }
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

        # Fill the diffusion
        foreach shape [dict get $element shapes] {
            lassign $shape x0 y0 x1 y1
            rect $diffusion $x0 [expr {$centre + $y0}] $x1 [expr {$centre + $y1}]
        }
        if {$kind eq "inner"} {
            continue
        }

        # Strap the region to its lane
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
            default {
                error "row [dict get $row name]: net $net has side $side, not up, down, ring or rail"
            }
        }
        rect locali [expr {$x - $half}] $strap_low [expr {$x + $half}] $strap_high
    }
}
