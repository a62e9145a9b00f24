# Tri-state selector layout, sky130

source [file join [file dirname [file normalize [info script]]] lib lib.tcl]

# Name the parts and ports
set parts {
    flag_p flag_n set_p set_n driver_n driver_p dff_enable_p dff_data_p dff_n latch_p latch_n
}
set port_order {B Q G ENT SET_N TRI TRI_N VGL VDD VSS}

# Take the bit pitch shared with the other cell of the chain
source [file join [file dirname [file normalize [info script]]] chain_pitch.tcl]

proc build_cell {} {
    global rule vertical ring pitch widest_finger widest_design

    # Read the sizes
    read_sizes $::parts $widest_design

    # Build the NMOS row
    # The flag's output driver and the pull-down of S share VSS, and the pull-down of TRI_N follows behind
    # a break. The pull-downs of G follow behind another on VGL, which must stay apart from VSS: only the
    # substrate under them is tied to VSS.
    set devices [fold_devices {
        {driver_n TRI_N VSS TRI} {set_n TRI_N VSS set_down} {set_n SET_N set_down S}
        {flag_n S flag_down VSS} {flag_n ENT flag_down TRI_N}
        {dff_n B dff_down G} {dff_n TRI VGL dff_down} {latch_n Q VGL G}
    } $widest_finger]
    set rows(nmos) [device_row nmos n $devices up {VSS ring TRI down TRI_N down S down G down VGL down
        flag_down down set_down down dff_down down}]

    # Build the PMOS row
    # The devices follow the order of the NMOS row, so that most gates face their partners.
    set devices [fold_devices {
        {driver_p TRI_N VDD TRI} {set_p TRI_N VDD S} {set_p SET_N VDD S} {flag_p S VDD TRI_N}
        {flag_p ENT VDD TRI_N} {dff_enable_p TRI_N VDD dff_up} {dff_data_p B dff_up G}
        {latch_p Q latch_up G} {latch_p TRI VDD latch_up}
    } $widest_finger]
    set rows(pmos) [device_row pmos p $devices down {VDD rail TRI up TRI_N up S up G up dff_up up
        latch_up up}]
    set names {nmos pmos}

    # Report the rows
    foreach name $names {
        set gates [llength [lsearch -all [lmap element [dict get $rows($name) elements] {dict get $element kind}] gate]]
        set length [expr {[dict get $rows($name) x1] - [dict get $rows($name) x0]}]
        puts "tri_selector: [string toupper $name] row of $gates gates, [format %.2f [expr {$length / 1000.0}]] um\
            long"
    }

    # Place the verticals
    # Each vertical but G's sits at the middle of its net's gates, because the gate lanes between the rows
    # are the ones that add height. G has no gate and sits at the middle of its drains.
    array unset vertical
    set channel [concat [pins $rows(nmos) up] [pins $rows(pmos) down]]
    set wishes [list [list G [pin_centre [list $rows(nmos) $rows(pmos)] G]]]
    foreach net {B Q ENT SET_N S TRI TRI_N} {
        set xs [pin_xs $channel $net]
        lappend wishes [list $net [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]]
    }
    set widest [spread_verticals $wishes [expr {$rule(vertical_pitch) / 2}]]

    # Size the ring
    size_ring [expr {$widest + $rule(lane_overhang) + $rule(margin)}] [list $rows(nmos) $rows(pmos)]

    # Plan every side
    set plan(nmos,down) [lane_plan $rows(nmos) down {{pack TRI TRI_N S G VGL flag_down set_down dff_down}}]
    set plan(nmos,up) [lane_plan $rows(nmos) up {{pack TRI_N S ENT SET_N B TRI Q}}]
    set plan(pmos,down) [lane_plan $rows(pmos) down {{pack TRI_N ENT S SET_N B Q TRI}}]
    set plan(pmos,up) [lane_plan $rows(pmos) up {{pack TRI TRI_N S G dff_up latch_up}}]

    # Draw the cell
    set cell [assemble_cell tri_selector $names [array get rows] [array get plan] {} $pitch]

    # Report the pitch
    puts "tri_selector: rows need [format %.2f [expr {[dict get $cell least] / 1000.0}]] um of the\
        [format %.2f [expr {$pitch / 1000.0}]] um pitch"

    # Label the ports
    foreach net {B Q G ENT SET_N TRI TRI_N} {
        vertical_port $net low
    }
    lane_port VGL $plan(nmos,down) [dict get $cell heights nmos,down]
    label_port VDD metal1 0 [dict get $cell rails tap]
    label_port VSS metal1 0 [dict get $cell rails ring]

    write_cell tri_selector [expr {2 * $ring(outer)}] [dict get $cell height]
}

run_cell tri_selector build_cell
