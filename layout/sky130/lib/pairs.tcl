# Interdigitated differential pairs

# Order the units of a pair
# An odd finger goes to an end with its drain outward, and drain-sharing pairs fill the middle.
proc pair_units {count_p count_n} {
    whole_count $count_p "p fingers" 1
    whole_count $count_n "n fingers" 1
    set count(p) $count_p
    set count(n) $count_n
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
            set side [expr {$side eq "p" ? "n" : "p"}]
        }
        lappend units [list $side 2]
        incr left($side) -1
        set side [expr {$side eq "p" ? "n" : "p"}]
    }
    if {$last ne ""} {
        lappend units [list $last 1]
    }
    return $units
}

# List the elements of pair units
proc pair_elements {units halves common} {
    foreach unit $units {
        if {[llength $unit] != 2 || [lindex $unit 0] ni {p n} || [lindex $unit 1] ni {1 2}} {
            error "pair unit '$unit' is not a side p or n with 1 or 2 fingers"
        }
    }
    set elements {}
    set start 0
    lassign [lindex $units 0] side size
    if {$size == 1} {
        lappend elements [list region [dict get $halves $side drain]] [pair_gate $halves $side]
        set start 1
    }
    lappend elements [list region $common]
    foreach unit [lrange $units $start end] {
        lassign $unit side size
        set gate [pair_gate $halves $side]
        if {$size == 2} {
            lappend elements $gate [list region [dict get $halves $side drain]] $gate [list region $common]
        } else {
            lappend elements $gate [list region [dict get $halves $side drain]]
        }
    }
    return $elements
}

proc pair_gate {halves side} {
    return [list gate [dict get $halves $side gate] [dict get $halves $side part]]
}

# Build a pair row
# Each half is a dict of part, gate and drain, and both share the common source. An equal pair is drawn as a
# mirror image about x = 0, and an unequal one is split at the common region nearest its middle.
proc pair_row {p n common} {
    set halves [dict create p $p n $n]
    foreach side {p n} {
        foreach key {part gate drain} {
            if {![dict exists $halves $side $key]} {
                error "pair half $side has no $key"
            }
        }
        set part [dict get $halves $side part]
        if {![info exists ::fingers($part)]} {
            error "part $part has no size"
        }
        if {[info exists ::series($part)] && $::series($part) != 1} {
            error "part $part: a pair row draws one device per finger"
        }
    }
    set part_p [dict get $p part]
    set part_n [dict get $n part]
    set units [pair_units $::fingers($part_p) $::fingers($part_n)]
    if {$::fingers($part_p) == $::fingers($part_n)} {
        set nets [dict create [dict get $p gate] [dict get $n gate] [dict get $n gate] [dict get $p gate] \
            [dict get $p drain] [dict get $n drain] [dict get $n drain] [dict get $p drain] $common $common]
        set parts [dict create $part_p $part_n $part_n $part_p]
        set half [lrange $units 0 [expr {[llength $units] / 2 - 1}]]
        return [mirror_half [pair_elements $half $halves $common] $nets $parts]
    }

    # Split an unequal pair near its middle
    set elements [pair_elements $units $halves $common]
    set total [expr {[llength $elements] - 1}]
    set best ""
    for {set index 1} {$index < $total} {incr index} {
        if {[lindex $elements $index 1] eq $common} {
            if {$best eq "" || abs(2 * $index - $total) < abs(2 * $best - $total)} {
                set best $index
            }
        }
    }
    return [concat [lrange $elements 0 $best] [list [list break centre]] [lrange $elements $best end]]
}
