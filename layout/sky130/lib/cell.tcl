# Cell start and finish

# Start an empty cell
# Refuse a saved copy in the working folder, which load would read, and clear whatever an earlier load
# left in memory as well as the cell's own box.
proc start_cell {name x0 y0 x1 y1} {
    foreach value [list $x0 $y0 $x1 $y1] {
        nm $value "cell corner"
    }
    if {[file exists $name.mag]} {
        error "a saved $name.mag lies in [pwd]; draw in a folder without one"
    }
    load $name -silent
    drc off

    # Clear the old contents
    select top cell
    lassign [select bbox] left bottom right top
    box values ${left}i ${bottom}i ${right}i ${top}i
    select area
    delete
    erase *

    # Clear the new box
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    select area
    delete
    erase *
}

# Write the GDS
proc write_cell {name width height} {
    positive_nm $width "cell width"
    positive_nm $height "cell height"
    gds write $::env(GDS)
    puts "$name: wrote $::env(GDS), [format %.2f [expr {$width / 1000.0}]] um by\
        [format %.2f [expr {$height / 1000.0}]] um"
}

# Run a cell script
# Any error ends Magic with status 1, so that make stops on a broken layout.
proc run_cell {name body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "$name: $message"
        exit 1
    }
    exit 0
}
