# Strong-arm comparator layout, sky130

source [file join [file dirname [file normalize [info script]]] lib lib.tcl]

# Name the parts and ports
set parts {tail input_p input_n latch_n latch_p reset buffer_n buffer_p}
set port_order {CLK INP INN OUTP OUTN VDD VSS}

# Map the p half onto the n half
set mirror_nets [dict create INP INN INN INP drain_p drain_n drain_n drain_p out_p out_n out_n out_p \
    OUTP OUTN OUTN OUTP VDD VDD VSS VSS CLK CLK tail tail]
set mirror_parts [dict create input_p input_n input_n input_p tail tail latch_n latch_n latch_p latch_p \
    reset reset buffer_n buffer_n buffer_p buffer_p]

proc build_cell {} {
    global rule vertical ring mirror_nets mirror_parts

    read_sizes $::parts

    # Build the four rows
    set rows(tail) [device_row tail n {{tail CLK VSS tail}} down {VSS ring tail up}]
    set rows(input) [fill_row input n [place [pair_row \
        {part input_p gate INP drain drain_p} {part input_n gate INN drain drain_n} tail]] \
        down {tail down drain_p up drain_n up}]
    set rows(latch) [fill_row latch n [place [mirror_half [chain {
        {buffer_n out_n VSS OUTP} {latch_n out_p drain_p out_n}
    }] $mirror_nets $mirror_parts]] up {drain_p down drain_n down VSS down out_n up out_p up OUTP up OUTN up}]
    set rows(pmos) [fill_row pmos p [place [mirror_half [chain {
        {buffer_p out_n VDD OUTP} {reset CLK VDD drain_p} {reset CLK VDD out_n} {latch_p out_p VDD out_n}
    }] $mirror_nets $mirror_parts]] down {VDD rail out_n up out_p up drain_p up drain_n up OUTP up OUTN up}]

    # Place the verticals
    array unset vertical
    set first [expr {$rule(twist_reach) + $rule(via) + $rule(lane_spacing)}]
    set x [place_verticals $first {out_n drain_p OUTP CLK} $mirror_nets]

    # Size the ring
    size_ring [expr {$x + $rule(lane_overhang) + $rule(margin)}] [list $rows(tail) $rows(input) $rows(latch) $rows(pmos)]

    # Plan every side
    set plan(tail,down) [lane_plan $rows(tail) down {{lane CLK}}]
    set plan(tail,up) [lane_plan $rows(tail) up {{lane tail}}]
    set plan(input,down) [lane_plan $rows(input) down {{twist INP INN INN} {lane tail}}]
    set plan(input,up) [lane_plan $rows(input) up {{twist drain_p drain_n drain_p}}]
    set plan(latch,down) [lane_plan $rows(latch) down {{lane drain_p drain_n} {ring VSS}}]
    set plan(latch,up) [lane_plan $rows(latch) up {{twist out_n out_p out_n} {lane OUTP OUTN}}]
    set plan(pmos,down) [lane_plan $rows(pmos) down {{split CLK} {twist out_p out_n out_p}}]
    set plan(pmos,up) [lane_plan $rows(pmos) up {{lane out_n out_p} {lane drain_p drain_n} {lane OUTP OUTN}}]
    set plate [join_plate plan(tail,up) plan(input,down)]

    # Draw the cell
    set names {tail input latch pmos}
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
