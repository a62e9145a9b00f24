# Double-tail comparator layout, sky130

source [file join [file dirname [file normalize [info script]]] lib lib.tcl]

# Name the parts and ports
set parts {
    clock_n clock_p tail input_p input_n reset latch_tail latch_p latch_n release
    inverter_n inverter_p buffer_n buffer_p
}
set port_order {CLK INP INN OUTP OUTN VDD VSS}

# Map the p side onto the n side
set swap_nets [dict create out_p out_n out_n out_p out_bar_p out_bar_n out_bar_n out_bar_p OUTP OUTN OUTN OUTP \
    VDD VDD VSS VSS]
set same_parts [dict create inverter_n inverter_n buffer_n buffer_n inverter_p inverter_p buffer_p buffer_p]

proc build_cell {} {
    global rule vertical ring swap_nets same_parts

    read_sizes $::parts

    # Build the tail row
    # The clock inverter's n device shares the tail's source, at the end nearest the clock verticals. Its
    # drain takes a lane below the clock, because the tail plate above covers every lane over the row.
    set rows(tail) [device_row tail n {{clock_n CLK VSS clock_bar} {tail CLK VSS tail}} down \
        {VSS ring clock_bar down tail up}]

    # Build the input pair
    set input [centroid_row {part input_p gate INP drain drain_p} {part input_n gate INN drain drain_n} tail]
    set rows(input) [fill_row input n [place [dummy_ends $input VSS input_p input_p]] down \
        {tail down drain_p up drain_n up VSS up}]

    # Build the release pair
    set release [centroid_row {part release gate drain_p drain out_p} {part release gate drain_n drain out_n} VSS]
    set rows(release) [fill_row release n [place [dummy_ends $release VSS release release]] down \
        {VSS up out_p up out_n up}]

    # Build the NMOS latch row
    # The output stages of each side sit outside the cross-coupled pair, the p side on the left.
    set latch [centroid_row {part latch_n gate out_n drain out_p} {part latch_n gate out_p drain out_n} VSS]
    set outer [chain {{buffer_n out_bar_p VSS OUTP} {inverter_n out_p VSS out_bar_p}}]
    set rows(latch) [fill_row latch n [place [dummy_ends [flank $outer $latch $swap_nets $same_parts] VSS \
        buffer_n buffer_n]] up {VSS down out_p down out_n down out_bar_p down out_bar_n down OUTP down OUTN down}]

    # Build the PMOS row
    # The reset pair sits on the centre inside the two halves of the cross-coupled pair, and the clock
    # inverter's p device and the latch tail close the left end.
    set reset [centroid_row {part reset gate CLK drain drain_p} {part reset gate CLK drain drain_n} VDD]
    set latch [nest_pair {part latch_p gate out_n drain out_p} {part latch_p gate out_p drain out_n} latch_top $reset]
    set outer [chain {{buffer_p out_bar_p VDD OUTP} {inverter_p out_p VDD out_bar_p}}]
    set clock [chain {{clock_p CLK VDD clock_bar} {latch_tail clock_bar VDD latch_top}}]
    set pmos [concat $clock [list break] [flank $outer $latch $swap_nets $same_parts]]
    set rows(pmos) [fill_row pmos p [place [dummy_ends $pmos VDD clock_p buffer_p]] down \
        {VDD rail latch_top up out_p up out_n up drain_p up drain_n up out_bar_p up out_bar_n up OUTP up OUTN up \
        clock_bar up}]
    set names {tail input release latch pmos}

    # Report the centroids
    foreach {row p_part p_gate n_part n_gate} {
        input input_p INP input_n INN release release drain_p release drain_n latch latch_n out_n latch_n out_p
        pmos latch_p out_n latch_p out_p
    } {
        puts "strongarm: centroids of $p_part and $n_part, [gate_centroid $rows($row) $p_part $p_gate] nm and\
            [gate_centroid $rows($row) $n_part $n_gate] nm"
    }
    puts "strongarm: centroid of the reset pair, [gate_centroid $rows(pmos) reset CLK] nm"

    # Place the verticals
    # The input-pair drains come down beside the centre and the latch outputs three pitches out, so that
    # the two run apart. The clock and its inverse pass over the input row's dummies, clear of every
    # output lane.
    array unset vertical
    set keepout [expr {$rule(twist_reach) + $rule(via) + $rule(lane_spacing)}]
    set apart [expr {$keepout + 3 * $rule(vertical_pitch)}]
    set upper [list $rows(latch) $rows(pmos)]
    set wishes [list [list drain_p -$keepout] [list drain_n $keepout] [list out_p -$apart] [list out_n $apart]]
    foreach net {out_bar_p out_bar_n OUTP OUTN} {
        lappend wishes [list $net [pin_centre $upper $net]]
    }
    set far [expr {[dict get $rows(input) x1] - 2 * $rule(gap) - $rule(gate_length)}]
    lappend wishes [list CLK -$far] [list clock_bar [expr {-$far - $rule(vertical_pitch)}]]
    set widest [spread_verticals $wishes $keepout]

    # Size the ring
    size_ring [expr {$widest + $rule(lane_overhang) + $rule(margin)}] [lmap name $names {set rows($name)}]

    # Plan every side
    set plan(tail,down) [lane_plan $rows(tail) down {{lane CLK} {lane clock_bar}}]
    set plan(tail,up) [lane_plan $rows(tail) up {{lane tail}}]
    set plan(input,down) [lane_plan $rows(input) down {{twist INP INN INP} {ring VSS} {lane tail}}]
    set plan(input,up) [lane_plan $rows(input) up {{twist drain_p drain_n drain_p} {ring VSS}}]
    set plan(release,down) [lane_plan $rows(release) down {{twist drain_p drain_n drain_p} {ring VSS}}]
    set plan(release,up) [lane_plan $rows(release) up {{twist out_p out_n out_p} {ring VSS}}]
    set plan(latch,down) [lane_plan $rows(latch) down \
        {{twist out_p out_n out_p} {ring VSS} {pack out_bar_p out_bar_n OUTP OUTN}}]
    set plan(latch,up) [lane_plan $rows(latch) up {{twist out_p out_n out_n} {pack out_bar_p out_bar_n} {ring VSS}}]

    # Keep the clock lane farthest from the PMOS row
    # Only the reset gates then cross under the output lanes, one on each side of the centre.
    set plan(pmos,down) [lane_plan $rows(pmos) down \
        {{twist out_p out_n out_n} {pack out_bar_p out_bar_n} {lane clock_bar} {lane CLK}}]
    set plan(pmos,up) [lane_plan $rows(pmos) up \
        {{twist out_p out_n out_p} {lane latch_top} {twist drain_p drain_n drain_p} \
        {pack out_bar_p out_bar_n OUTP OUTN clock_bar}}]
    set plate [join_plate plan(tail,up) plan(input,down)]

    # Draw the cell
    set cell [assemble_cell strongarm $names [array get rows] [array get plan] [list [list $plate tail input]]]

    # Label the ports
    vertical_port CLK low
    foreach net {INP INN} {
        lane_port $net $plan(input,down) [dict get $cell heights input,down]
    }
    foreach net {OUTP OUTN} {
        vertical_port $net high
    }
    label_port VDD metal1 0 [dict get $cell rails tap]
    label_port VSS metal1 0 [dict get $cell rails ring]

    write_cell strongarm [expr {2 * $ring(outer)}] [dict get $cell height]
}

run_cell strongarm build_cell
