# Device sizes from the design file

# Set the drawn size ranges
array set range {
    width_min 420
    width_max 8000
    fingers_min 1
    fingers_max 40
    series_min 1
    series_max 16
}

# Read and check the sizes
# The file named by SIZES sets width_nm, fingers and series of each part. A part without a series entry is
# one device per finger. A cell that folds its wide parts with fold_devices may raise the width limit.
proc read_sizes {parts {widest ""}} {
    global range
    set width_max [expr {$widest eq "" ? $range(width_max) : [positive_nm $widest "widest width"]}]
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
        if {![info exists ::series($part)]} {
            set ::series($part) 1
        }
        set width $::width_nm($part)
        set count $::fingers($part)
        set links $::series($part)
        if {![string is integer -strict $width] || $width < $range(width_min) || $width > $width_max} {
            error "part $part: w_finger of $width nm is outside $range(width_min) to $width_max nm"
        }
        nm $width "part $part: w_finger"
        if {![string is integer -strict $count] || $count < $range(fingers_min) || $count > $range(fingers_max)} {
            error "part $part: $count fingers is outside $range(fingers_min) to $range(fingers_max)"
        }
        if {![string is integer -strict $links] || $links < $range(series_min) || $links > $range(series_max)} {
            error "part $part: $links devices in series is outside $range(series_min) to $range(series_max)"
        }
    }
}

# Fold a wide part
# A finger wider than widest is drawn as the fewest fingers of at most widest, which sign-off merges back
# into the schematic's one device. The drawn widths add up to the design width: they differ by one grid
# step at most, and the wider ones form a part of their own. The result lists the parts to draw, PART
# itself when it needs no fold, and otherwise PART_folded and, if any, PART_folded_wide.
proc fold_part {part widest} {
    global range rule
    positive_nm $widest "widest finger"
    if {$widest < $range(width_min)} {
        error "widest finger of $widest nm is under the narrowest width of $range(width_min) nm"
    }
    if {![info exists ::width_nm($part)] || ![info exists ::fingers($part)]} {
        error "part $part has no size"
    }
    set width [positive_nm $::width_nm($part) "part $part: w_finger"]
    if {$width <= $widest} {
        return [list $part]
    }

    # Refuse a folded chain
    # Each fold of a series chain would have links of its own, which the schematic's one chain lacks.
    set links [expr {[info exists ::series($part)] ? $::series($part) : 1}]
    if {$links != 1} {
        error "part $part: a finger of $links devices in series cannot fold; give it more fingers instead"
    }

    # Split the width on the grid
    set count [expr {($width + $widest - 1) / $widest}]
    set steps [expr {$width / $rule(grid)}]
    set base [expr {$steps / $count * $rule(grid)}]
    set wider [expr {$steps % $count}]
    if {$base < $range(width_min)} {
        error "part $part: $width nm folds into fingers of $base nm, under $range(width_min) nm"
    }
    set pieces [list ${part}_folded]
    set ::width_nm(${part}_folded) $base
    set ::fingers(${part}_folded) [expr {$::fingers($part) * ($count - $wider)}]
    set ::series(${part}_folded) 1
    if {$wider > 0} {
        lappend pieces ${part}_folded_wide
        set ::width_nm(${part}_folded_wide) [expr {$base + $rule(grid)}]
        set ::fingers(${part}_folded_wide) [expr {$::fingers($part) * $wider}]
        set ::series(${part}_folded_wide) 1
    }
    return $pieces
}

# Fold the wide parts of a device list
# Each device {part gate source drain} becomes one device for each part that fold_part draws, in order.
# A chain of devices in series cannot fold, so no part folds narrower than the widest such chain listed.
proc fold_devices {devices widest} {
    positive_nm $widest "widest finger"
    foreach device $devices {
        if {[llength $device] != 4} {
            error "device '$device' is not {part gate source drain}"
        }
        set part [lindex $device 0]
        if {![info exists ::width_nm($part)]} {
            error "part $part has no size"
        }
        if {[info exists ::series($part)] && $::series($part) > 1} {
            set widest [expr {max($widest, $::width_nm($part))}]
        }
    }
    set result {}
    foreach device $devices {
        lassign $device part gate source drain
        foreach piece [fold_part $part $widest] {
            lappend result [list $piece $gate $source $drain]
        }
    }
    return $result
}
