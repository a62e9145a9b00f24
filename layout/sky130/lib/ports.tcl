# Port labels

# Label a port on metal
# The port index follows port_order, the schematic's order, which the cell script sets.
proc label_port {name layer x y} {
    nm $x "port $name x"
    nm $y "port $name y"
    if {![info exists ::port_order] || [lsearch -exact $::port_order $name] < 0} {
        error "port $name is not in the port order"
    }
    if {$layer ni {metal1 metal2 metal3}} {
        error "port $name: $layer is not a metal"
    }
    box values [um [expr {$x - 50}]] [um [expr {$y - 50}]] [um [expr {$x + 50}]] [um [expr {$y + 50}]]
    label $name c $layer
    port make [expr {[lsearch -exact $::port_order $name] + 1}]
}
