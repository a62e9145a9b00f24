# TSPC latch layout, sky130

source [file join [file dirname [file normalize [info script]]] lib lib.tcl]

# Name the parts and ports
set parts {
    input_n input_p chain_data chain_enable clear bit_n bit_p track_enable_p track_data_p track_n
    keeper_inverter_n keeper_inverter_p keeper_enable_p keeper_p keeper_n keeper_enable_n
}
set port_order {D B Q ENT TRI TRI_N VDD VSS}

# Take the bit pitch shared with the other cell of the chain
source [file join [file dirname [file normalize [info script]]] chain_pitch.tcl]

proc build_cell {} {
    global rule vertical ring pitch widest_finger widest_design

    # Read the sizes
    read_sizes $::parts $widest_design

    # Build the NMOS row
    # The input inverter, the clear device, the tracking stack and the keeper share VSS. The keeper's
    # inverter and the bit inverter follow behind a break.
    set devices [fold_devices {
        {input_n D VSS X} {clear X VSS Q} {track_n Y track_down_1 Q} {track_n ENT track_down_2 track_down_1}
        {track_n TRI VSS track_down_2} {keeper_enable_n TRI_N VSS keep_down} {keeper_n QB keep_down Q}
        {keeper_inverter_n Q VSS QB} {bit_n B VSS Y}
    } $widest_finger]
    set rows(nmos) [device_row nmos n $devices up {VSS ring X down Q down Y down QB down track_down_1 down
        track_down_2 down keep_down down}]

    # Build the PMOS row
    # The devices follow the order of the NMOS row, so that most gates face their partners.
    set devices [fold_devices {
        {input_p D VDD X} {chain_data X VDD chain_up} {chain_enable ENT chain_up Q} {track_data_p Y track_up Q}
        {track_enable_p TRI_N VDD track_up} {keeper_enable_p TRI VDD keep_up} {keeper_p QB keep_up Q}
        {keeper_inverter_p Q VDD QB} {bit_p B VDD Y}
    } $widest_finger]
    set rows(pmos) [device_row pmos p $devices down {VDD rail X up Q up Y up QB up chain_up up track_up up
        keep_up up}]
    set names {nmos pmos}

    # Report the rows
    foreach name $names {
        set gates [llength [lsearch -all [lmap element [dict get $rows($name) elements] {dict get $element kind}] gate]]
        set length [expr {[dict get $rows($name) x1] - [dict get $rows($name) x0]}]
        puts "tspc_latch: [string toupper $name] row of $gates gates, [format %.2f [expr {$length / 1000.0}]] um long"
    }

    # Place the verticals
    # Each vertical sits at the middle of its net's gates, because the gate lanes between the rows are the
    # ones that add height. The lanes over the diffusion stretch to reach it instead.
    array unset vertical
    set channel [concat [pins $rows(nmos) up] [pins $rows(pmos) down]]
    set wishes {}
    foreach net {D B X Q Y QB ENT TRI TRI_N} {
        set xs [pin_xs $channel $net]
        lappend wishes [list $net [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]]
    }
    set widest [spread_verticals $wishes [expr {$rule(vertical_pitch) / 2}]]

    # Size the ring
    size_ring [expr {$widest + $rule(lane_overhang) + $rule(margin)}] [list $rows(nmos) $rows(pmos)]

    # Plan every side
    set plan(nmos,down) [lane_plan $rows(nmos) down {{pack X Q Y QB track_down_1 track_down_2 keep_down}}]
    set plan(nmos,up) [lane_plan $rows(nmos) up {{pack D X Y ENT TRI B Q TRI_N QB}}]
    set plan(pmos,down) [lane_plan $rows(pmos) down {{pack D X ENT Y TRI_N B Q TRI QB}}]
    set plan(pmos,up) [lane_plan $rows(pmos) up {{pack X Q Y QB chain_up track_up keep_up}}]

    # Draw the cell
    set cell [assemble_cell tspc_latch $names [array get rows] [array get plan] {} $pitch]

    # Report the pitch
    puts "tspc_latch: rows need [format %.2f [expr {[dict get $cell least] / 1000.0}]] um of the\
        [format %.2f [expr {$pitch / 1000.0}]] um pitch"

    # Label the ports
    foreach net {D B Q ENT TRI TRI_N} {
        vertical_port $net low
    }
    label_port VDD metal1 0 [dict get $cell rails tap]
    label_port VSS metal1 0 [dict get $cell rails ring]

    write_cell tspc_latch [expr {2 * $ring(outer)}] [dict get $cell height]
}

run_cell tspc_latch build_cell
