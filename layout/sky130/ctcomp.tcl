# Droop comparator layout, sky130

source [file join [file dirname [file normalize [info script]]] lib lib.tcl]

# Name the parts and ports
set parts {
    tail_1 input_p input_n load_1 tail_2 input_2 load_2 tail_3 input_3 mirror sink source
    inverter_n_1 inverter_p_1 inverter_n_2 inverter_p_2
}
set port_order {INP INN OUT VDD VSS}

proc build_cell {} {
    global rule vertical ring

    read_sizes $::parts

    # Build the tail row
    set rows(tail) [device_row tail n {{tail_1 INN VSS cs_1}} down {VSS ring cs_1 up}]

    # Build the input pair
    set rows(input) [fill_row input n [place [pair_row \
        {part input_p gate INP drain out_1n} {part input_n gate INN drain out_1p} cs_1]] \
        down {cs_1 down out_1n up out_1p up}]

    # Build the later stages
    # Each pair sits beside its own tail, and the ratioed stage and the inverters close the row.
    set rows(stages) [device_row stages n {
        {tail_2 INN cs_2 VSS} {input_2 out_1p cs_2 out_2n} {input_2 out_1n cs_2 out_2p}
        {input_3 out_2n cs_3 mirror} {input_3 out_2p cs_3 out_3}
        {tail_3 INN VSS cs_3} {sink INN out_4 VSS}
        {inverter_n_1 out_4 VSS out_5} {inverter_n_2 out_5 VSS OUT}
    } down {VSS up cs_2 up out_2n up out_2p up mirror up cs_3 up out_3 up out_4 up out_5 up OUT up}]

    # Build the PMOS row
    # The first-stage loads share VDD on the row's centre line, above the input pair.
    set rows(pmos) [device_row pmos p {
        {load_2 VSS VDD out_2p} {load_2 VSS VDD out_2n}
        {load_1 VSS VDD out_1p} {load_1 VSS VDD out_1n}
        {mirror mirror VDD mirror} {mirror mirror VDD out_3} {source out_3 VDD out_4}
        {inverter_p_2 out_5 VDD OUT} {inverter_p_1 out_4 VDD out_5}
    } down {VDD rail out_1p up out_1n up out_2p up out_2n up mirror up out_3 up out_4 up out_5 up OUT up}]
    set names {tail input stages pmos}

    # Place the verticals
    # The twist bridges of the input row keep verticals away from the centre, and VREFL reaches the
    # tails through a vertical beyond either end of the input pair.
    array unset vertical
    set keepout [expr {$rule(twist_reach) + $rule(via) + $rule(lane_spacing)}]
    set upper [list $rows(stages) $rows(pmos)]
    set wishes {}
    foreach net {out_1n out_1p out_2n out_2p mirror out_3 out_4 out_5 OUT} {
        lappend wishes [list $net [pin_centre $upper $net]]
    }
    set reach [expr {max(-[dict get $rows(input) x0], [dict get $rows(input) x1]) + $rule(arm_gap)}]
    lappend wishes [list INN -$reach] [list INN $reach]
    set widest [spread_verticals $wishes $keepout]

    # Size the ring
    size_ring [expr {$widest + $rule(lane_overhang) + $rule(margin)}] \
        [list $rows(tail) $rows(input) $rows(stages) $rows(pmos)]

    # Plan every side
    set plan(tail,down) [lane_plan $rows(tail) down {{lane INN}}]
    set plan(tail,up) [lane_plan $rows(tail) up {{lane cs_1}}]
    set plan(input,down) [lane_plan $rows(input) down {{twist INP INN INN} {lane cs_1}}]

    # Keep the first-stage outputs a lane apart
    # They swing against each other, so an empty lane between them cuts their coupling, which a twist
    # on neighbouring lanes made the largest of either net.
    set plan(input,up) [lane_plan $rows(input) up {{lane out_1n} {lane} {lane out_1p}}]

    set plan(stages,down) [lane_plan $rows(stages) down {{pack INN out_1p out_1n out_2n out_2p out_4 out_5}}]
    set plan(stages,up) [lane_plan $rows(stages) up \
        {{ring VSS} {pack cs_2 out_2n out_2p mirror cs_3 out_3 out_4 out_5 OUT}}]
    set plan(pmos,down) [lane_plan $rows(pmos) down {{ring VSS} {pack mirror out_3 out_4 out_5}}]
    set plan(pmos,up) [lane_plan $rows(pmos) up {{pack out_1p out_1n out_2p out_2n mirror out_3 out_4 out_5 OUT}}]
    set plate [join_plate plan(tail,up) plan(input,down)]

    # Draw the cell
    set cell [assemble_cell ctcomp $names [array get rows] [array get plan] [list [list $plate tail input]]]

    # Label the ports
    vertical_port INN low
    lane_port INP $plan(input,down) [dict get $cell heights input,down]
    vertical_port OUT high
    label_port VDD metal1 0 [dict get $cell rails tap]
    label_port VSS metal1 0 [dict get $cell rails ring]

    write_cell ctcomp [expr {2 * $ring(outer)}] [dict get $cell height]
}

run_cell ctcomp build_cell
