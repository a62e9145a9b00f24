# Well taps and the substrate guard ring

# Size the ring
# The ring clears every NMOS row by a tap arm and the PMOS well by its margin. The result sets ring(inner)
# and ring(outer), half widths about x = 0.
proc size_ring {least rows} {
    global rule ring
    nm $least "ring reach"
    set inner $least
    foreach row $rows {
        set reach [expr {max(-[dict get $row x0], [dict get $row x1])}]
        if {[dict get $row polarity] eq "p"} {
            set reach [expr {$reach + $rule(well_margin) + $rule(margin)}]
        } else {
            set reach [expr {$reach + $rule(arm_gap) + $rule(tap)}]
        }
        set inner [expr {max($inner, $reach)}]
    }
    set ring(inner) $inner
    set ring(outer) [expr {$inner + $rule(tap)}]
    return $ring(outer)
}

# Draw a tap strip
# A strip of diffusion under a contact bar, with li and metal1 over its whole length.
proc draw_tap {diffusion contact x0 y0 x1 y1} {
    global rule
    set inset $rule(tap_contact_inset)
    rect $diffusion $x0 $y0 $x1 $y1
    rect locali $x0 $y0 $x1 $y1
    rect metal1 $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    rect viali [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
}

# Draw the well and tap of a PMOS row
# The n tap runs the row's length at tap_low, and the well covers the row and the tap with its margin.
# The result is the top of the well.
proc draw_well_tap {row centre tap_low} {
    global rule
    nm $centre "row centre"
    nm $tap_low "tap bottom"
    set x0 [dict get $row x0]
    set x1 [dict get $row x1]
    set tap_high [expr {$tap_low + $rule(tap)}]
    set well_bottom [expr {$centre + [dict get $row low] - $rule(well_margin)}]
    set well_top [expr {$tap_high + $rule(well_margin)}]
    rect nwell [expr {$x0 - $rule(well_margin)}] $well_bottom [expr {$x1 + $rule(well_margin)}] $well_top
    draw_tap nsubdiff nsubdiffcont $x0 $tap_low $x1 $tap_high
    return $well_top
}

# Draw the substrate ring
# A closed ring of p tap between ring(inner) and ring(outer) on either side, from bottom to top.
proc draw_ring {bottom top} {
    global rule ring
    nm $bottom "ring bottom"
    nm $top "ring top"
    if {![info exists ring(outer)]} {
        error "the ring is not sized"
    }
    if {$top - $bottom < 2 * $rule(tap)} {
        error "ring from $bottom to $top nm leaves no room inside"
    }
    set sides [list \
        [list -$ring(outer) $bottom $ring(outer) [expr {$bottom + $rule(tap)}]] \
        [list -$ring(outer) [expr {$top - $rule(tap)}] $ring(outer) $top] \
        [list -$ring(outer) $bottom -$ring(inner) $top] \
        [list $ring(inner) $bottom $ring(outer) $top]]
    foreach side $sides {
        draw_tap psubdiff psubdiffcont {*}$side
    }
}

# Tap both ends of an NMOS row
# The ring reaches in to both ends of the row, which keeps wide rows within the latch-up distance. Floor
# is the top of the contacts of the ring's bottom side, if given. A row whose top lies within the latch-up
# distance of it is tapped from below along its whole length and may reach farther from its arms.
proc draw_ring_arms {row centre {floor ""}} {
    global rule ring
    nm $centre "row centre"
    set low [expr {$centre + [dict get $row low]}]
    set high [expr {$centre + [dict get $row high]}]
    set x0 [expr {[dict get $row x0] - $rule(arm_gap)}]
    set x1 [expr {[dict get $row x1] + $rule(arm_gap)}]
    set below 0
    if {$floor ne ""} {
        nm $floor "ring floor"
        set below [expr {$high - $floor < $rule(latchup)}]
    }
    if {max(-$x0, $x1) >= $rule(latchup) && !$below} {
        error "row [dict get $row name] reaches [expr {max(-$x0, $x1) / 1000.0}] um from its substrate tap, at or\
            over the [expr {$rule(latchup) / 1000.0}] um latch-up limit; use fewer fingers"
    }
    set inset $rule(tap_contact_inset)
    foreach arm [list [list -$ring(outer) $x0 [expr {$x0 - $rule(tap)}]] [list $x1 $ring(outer) $x1]] {
        lassign $arm left right column
        rect psubdiff $left $low $right $high
        rect locali $left $low $right $high
        rect psubdiffcont [expr {$column + $inset}] [expr {$low + $inset}] \
            [expr {$column + $rule(tap) - $inset}] [expr {$high - $inset}]
    }
}
