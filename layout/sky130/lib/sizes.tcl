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
# one device per finger.
proc read_sizes {parts} {
    global range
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
        if {![string is integer -strict $width] || $width < $range(width_min) || $width > $range(width_max)} {
            error "part $part: w_finger of $width nm is outside $range(width_min) to $range(width_max) nm"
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
