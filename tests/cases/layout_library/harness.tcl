# Layout library test harness
#
# The driver sets library, work_folder and results_path, sources this file, calls case once for each case
# and finish at the end. Each case writes one line to the results file: "case NAME ok VALUES" or
# "case NAME error MESSAGE".

source $library
set results [open $results_path w]
fconfigure $results -buffering line
set cell_index 0

# Keep Magic's exit for the end
# run_cell ends Magic on purpose, so exit raises an error that carries its status for exit_status to read.
rename exit session_exit
proc exit {{status 0}} {
    return -code error -errorcode [list EXIT $status] "exit $status"
}

# Set the sizes of the test parts
proc test_sizes {} {
    global width_nm fingers series
    unset -nocomplain width_nm fingers series
    array set width_nm {single 1000 double 1000 stacked 1000 narrow 600 left 1000 right 1000 odd 1000}
    array set fingers {single 1 double 2 stacked 1 narrow 1 left 2 right 2 odd 1}
    array set series {stacked 2}
}

# Start a case in a fresh cell
proc reset {} {
    global cell cell_index env
    unset -nocomplain ::vertical ::via_heights ::ring
    test_sizes
    set ::port_order {A B}
    set env(GDS) [file join $::work_folder probe.gds]
    unset -nocomplain env(SIZES)
    incr cell_index
    set cell case_$cell_index
    load $cell -silent
    drc off
}

# Run one case
# The script runs in a procedure body of its own, so its variables do not leak into the next case.
proc case {name script} {
    reset
    if {[catch {apply [list {} $script]} result]} {
        puts $::results "case $name error [string map {"\n" " "} $result]"
    } else {
        puts $::results "case $name ok [string map {"\n" " "} $result]"
    }
}

# End the session
proc finish {} {
    puts $::results "session done"
    close $::results
    session_exit 0
}

# Read back the box of a layer in nm
# An empty selection still reports a box of one grid unit, so emptiness is read from what instead.
proc measure {layer {window {-100000 -100000 100000 100000}}} {
    units microns
    box values {*}[lmap value $window {um $value}]
    select clear
    select area $layer
    if {[lindex [what -list] 0] eq ""} {
        set result none
    } else {
        set result [lmap value [select bbox] {expr {round($value * 1000)}}]
    }
    select clear
    units default
    return $result
}

# Read the cursor box in nm
proc box_nm {} {
    units microns
    set result [lmap value [box values] {expr {round($value * 1000)}}]
    units default
    return $result
}

# Read a written GDS back into the case cell
# The drawn cell is renamed first, because Magic merges a GDS structure into a cell of the same name.
proc read_back {path} {
    cellname rename $::cell ${::cell}_drawn
    gds read $path
    load $::cell -silent
}

# Catch the status of exit
proc exit_status {script} {
    if {[catch {uplevel 1 $script} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "EXIT"} {
            return [lindex $code 1]
        }
        return -options $options $message
    }
    error "script ended without calling exit"
}

# Catch the lines that a script prints
# Magic prints its own messages through puts as well, so the caller picks its line out of the list.
proc printed {script} {
    set ::printed_lines {}
    rename ::puts ::original_puts
    proc ::puts {args} {
        lappend ::printed_lines [lindex $args end]
    }
    set failed [catch {uplevel 1 $script} message options]
    rename ::puts {}
    rename ::original_puts ::puts
    if {$failed} {
        return -options $options $message
    }
    return $::printed_lines
}

# Write a sizes file for read_sizes
proc sizes_file {text} {
    set path [file join $::work_folder sizes.tcl]
    set file [open $path w]
    puts $file $text
    close $file
    set ::env(SIZES) $path
}

# Build the test rows
# single_row is one n device {single g s d}: d on the left to the ring, the gate down and s up. top_row is
# the same device in p with its gate up, s down and d to the tap rail. pair_fixture is the equal pair of
# left and right on common source c, with its drains up.
proc single_row {} {
    return [device_row single n {{single g s d}} down {s up d ring}]
}

proc top_row {} {
    return [device_row top p {{single g s d}} up {s down d rail}]
}

proc pair_fixture {} {
    return [fill_row pair n [place [pair_row {part left gate gp drain dp} {part right gate gn drain dn} c]] \
        down {c down dp up dn up}]
}

# Build a two-row cell plan
# The n row is single_row and the p row the same device with its gate down, s up and d to the tap rail,
# each with one lane a side.
proc two_rows {} {
    set low [device_row low n {{single g s d}} down {s up d ring}]
    set high [device_row high p {{single g s d}} down {s up d rail}]
    set plans [dict create \
        low,down [lane_plan $low down {{lane g}}] low,up [lane_plan $low up {{lane s}}] \
        high,down [lane_plan $high down {{lane g}}] high,up [lane_plan $high up {{lane s}}]]
    return [list [dict create low $low high $high] $plans]
}
