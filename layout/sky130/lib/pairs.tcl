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

# Check both halves of a pair
# Each half names its part, gate and drain, and each part needs a size of one device per finger.
proc pair_halves {p n} {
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
    return $halves
}

# Build a pair row
# Each half is a dict of part, gate and drain, and both share the common source. An equal pair is drawn as a
# mirror image about x = 0, and an unequal one is split at the common region nearest its middle.
proc pair_row {p n common} {
    set halves [pair_halves $p $n]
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

# Order the units of a common-centroid pair
# Both sides have the same count. A count divisible by four is read outward from the centre as n2 p2 p2 n2
# over and over, and any other even count puts a p finger at each end and an n pair on the centre, so
# both orders are their own mirror image, the two centroids meet and n gates stand beside the centre. An
# odd count cannot be split so, and alternates as pair_units does.
proc centroid_units {count} {
    whole_count $count "fingers" 1
    set pairs [expr {$count / 2}]
    if {$count % 2} {
        return [pair_units $count $count]
    }
    set pattern {n p p n}
    if {$pairs % 2 == 0} {
        set outward {}
        for {set index 0} {$index < $pairs} {incr index} {
            lappend outward [list [lindex $pattern [expr {$index % 4}]] 2]
        }
        return [concat [lreverse $outward] $outward]
    }

    # Fill each side of the centre pair
    set half {}
    for {set index 0} {$index < $pairs - 1} {incr index} {
        lappend half [list [lindex $pattern [expr {$index % 4}]] 2]
    }
    return [concat [list {p 1}] $half [list {n 2}] [lreverse $half] [list {p 1}]]
}

# Build a common-centroid pair row
# Each half is a dict of part, gate and drain as for pair_row. The region on the centre of an even pair is
# marked so that place puts it on x = 0, and an odd pair is drawn as pair_row draws it.
proc centroid_row {p n common} {
    set halves [pair_halves $p $n]
    set count $::fingers([dict get $p part])
    if {$count != $::fingers([dict get $n part])} {
        error "a common-centroid pair needs the same count on both sides"
    }
    if {$count % 2} {
        return [pair_row $p $n $common]
    }
    set elements [pair_elements [centroid_units $count] $halves $common]
    set middle [expr {[llength $elements] / 2}]
    lset elements $middle [list region [lindex $elements $middle 1] {} centre]
    return $elements
}

# Flank elements with a half and its mirror
# The half is listed outside in, and each side is kept off the inner elements by a break unless they
# share an end region.
proc flank {half inner nets parts} {
    set other [mirror_elements $half $nets $parts]
    set left [expr {[lindex $half end 0] eq "region" && [lindex $inner 0 0] eq "region" && \
        [lindex $half end 1] eq [lindex $inner 0 1]}]
    set right [expr {[lindex $other 0 0] eq "region" && [lindex $inner end 0] eq "region" && \
        [lindex $other 0 1] eq [lindex $inner end 1]}]
    set result [expr {$left ? [lrange $half 0 end-1] : [concat $half [list break]]}]
    set result [concat $result $inner]
    return [concat $result [expr {$right ? [lrange $other 1 end] : [concat [list break] $other]}]]
}

# Split a pair about inner elements
# The pair's fingers go half to each side of the inner elements, the right half the mirror image of the
# left, so that an even pair has one centroid. An odd pair gives its extra finger to p on the left and n on
# the right.
proc nest_pair {p n common inner} {
    foreach side {p n} {
        if {![dict exists [set $side] part] || ![dict exists [set $side] gate] || ![dict exists [set $side] drain]} {
            error "pair half $side is not a dict of part, gate and drain"
        }
    }
    set part [dict get $p part]
    if {![info exists ::fingers($part)]} {
        error "part $part has no size"
    }
    set count $::fingers($part)
    whole_count $count "fingers" 1
    if {$count != $::fingers([dict get $n part])} {
        error "a nested pair needs the same count on both sides"
    }
    set halves [dict create p $p n $n]
    set units [expr {$count == 1 ? {{p 1}} : [pair_units [expr {($count + 1) / 2}] [expr {$count / 2}]]}]
    set half [pair_elements $units $halves $common]
    if {$count % 2} {
        set nets [dict create [dict get $p gate] [dict get $n gate] [dict get $n gate] [dict get $p gate] \
            [dict get $p drain] [dict get $n drain] [dict get $n drain] [dict get $p drain] $common $common]
        set parts [dict create [dict get $p part] [dict get $n part] [dict get $n part] [dict get $p part]]
    } else {
        set nets [dict create [dict get $p gate] [dict get $p gate] [dict get $n gate] [dict get $n gate] \
            [dict get $p drain] [dict get $p drain] [dict get $n drain] [dict get $n drain] $common $common]
        set parts [dict create [dict get $p part] [dict get $p part] [dict get $n part] [dict get $n part]]
    }
    return [flank $half $inner $nets $parts]
}

# Add a dummy at each end of a row
# Each dummy is one gate of the named part's width with gate and both regions on the rail net. It shares
# an end region already on that net, and stands off any other behind a break.
proc dummy_ends {elements net left right} {
    foreach part [list $left $right] {
        if {![info exists ::width_nm($part)]} {
            error "part $part has no size"
        }
    }
    if {$elements eq ""} {
        error "a row without elements takes no dummies"
    }
    set head [list [list region $net] [list gate $net $left]]
    if {[lindex $elements 0 0] ne "region" || [lindex $elements 0 1] ne $net} {
        lappend head [list region $net] [list break]
    }
    set tail [list [list gate $net $right] [list region $net]]
    if {[lindex $elements end 0] ne "region" || [lindex $elements end 1] ne $net} {
        set tail [concat [list [list break] [list region $net]] $tail]
    }
    return [concat $head $elements $tail]
}

# Find the centroid of a pair side
# The result is the mean x in nm of the row's gates of the part on the gate net, to 0.1 nm.
proc gate_centroid {row part gate} {
    set sum 0
    set count 0
    foreach element [dict get $row elements] {
        if {[dict get $element kind] eq "gate" && [dict get $element part] eq $part && \
            [dict get $element net] eq $gate} {
            incr sum [dict get $element centre]
            incr count
        }
    }
    if {$count == 0} {
        error "row [dict get $row name] has no gate of $part on $gate"
    }
    return [format %.1f [expr {double($sum) / $count}]]
}
