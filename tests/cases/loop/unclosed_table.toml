# Loop design cut short inside a table header, so not TOML
name = "capped_floor"

# Bank of power switches and its straps.
# unit_cap_ua is the current of one fine unit at |VDS| = VIN - VREF that the gate-low level holds at each corner.
# The model takes that tracking as exact. Without it the switch gates swing to 0 V.
[bank]
fine_width_um = 1.30
strap_ohm = 4.0
unit_cap_ua = 8.0

# Block delays at slow_cold in ns
[timing
ctcomp_fall_ns = 4.0
