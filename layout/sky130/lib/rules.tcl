# Drawn rules and units, sky130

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

# Space gates of a series chain
# Diffusion between two gates of one chain carries no contact, so the gates sit at the poly spacing.
set rule(inner_gap) 210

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

# Keep coordinates on Magic's grid
set rule(grid) 5

# Check a size argument
# Every drawing procedure takes whole nm on the 5 nm grid, so a size in um or a garbled word stops the
# script instead of drawing a shape that Magic would round. Only plain decimals pass, because Tcl reads
# 0x0a as 10 and 0120 as 80.
proc nm {value {what size}} {
    if {![regexp {^-?(0|[1-9][0-9]*)$} $value]} {
        error "$what '$value' is not a whole number of nm"
    }
    if {$value % $::rule(grid)} {
        error "$what $value nm is off the $::rule(grid) nm grid"
    }
    return $value
}

proc positive_nm {value {what size}} {
    nm $value $what
    if {$value <= 0} {
        error "$what $value nm is not positive"
    }
    return $value
}

# Check a count argument
proc whole_count {value {what count} {least 0}} {
    if {![regexp {^-?(0|[1-9][0-9]*)$} $value] || $value < $least} {
        error "$what '$value' is not a whole number of at least $least"
    }
    return $value
}

proc um {nanometres} {
    nm $nanometres coordinate
    return [format "%.3fum" [expr {$nanometres / 1000.0}]]
}

# Paint a box
# Look the layer up first, because Magic's paint only prints a warning for a layer it does not know.
proc rect {layer x0 y0 x1 y1} {
    if {[tech layers $layer] eq ""} {
        error "layer $layer is not a layer of the technology"
    }
    foreach value [list $x0 $y0 $x1 $y1] {
        nm $value "$layer coordinate"
    }
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "$layer box $x0 $y0 $x1 $y1 has no area"
    }
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Paint a square about a centre
proc square {layer x y half} {
    nm $x "$layer centre"
    nm $y "$layer centre"
    positive_nm $half "$layer half size"
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc half_down {value} {
    nm $value
    return [expr {$value / 2 / $::rule(grid) * $::rule(grid)}]
}
