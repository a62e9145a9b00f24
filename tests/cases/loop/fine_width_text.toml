# Loop design whose fine switch width is text, not a number
name = "capped_floor"

# Bank of power switches and its straps.
# unit_cap_ua is the current of one fine unit at |VDS| = VIN - VREF that the gate-low level holds at each corner.
# The model takes that tracking as exact. Without it the switch gates swing to 0 V.
[bank]
fine_width_um = "wide"
strap_ohm = 4.0
unit_cap_ua = 8.0

# Block delays at slow_cold in ns
[timing]
ctcomp_fall_ns = 4.0
ctcomp_rise_ns = 4.0
bit_ns = 0.5
handoff_ns = 0.5
update_ns = 20.0
generator_ns = 1.0

# Delays at each corner as a fraction of slow_cold.
# The gate factors are VDD / (beta / 2 x (VDD - vt_sat)^2), summed over nmos and pmos of the device table.
# The ctcomp keeps its slow-corner delays, since its current is bounded across corners.
[timing_scale.tt]
gates = 0.673
ctcomp = 1.0

[timing_scale.tt_vin_min]
gates = 0.758
ctcomp = 1.0

[timing_scale.slow_cold]
gates = 1.0
ctcomp = 1.0

[timing_scale.fast_hot]
gates = 0.537
ctcomp = 1.0

[timing_scale.fast_cold]
gates = 0.506
ctcomp = 1.0

# Step-down rule above VREFH. 'plain' steps the coarse code down with the fine code held.
# 'floor' also stops the coarse code one above the code from which the last droop started, and steps
# the fine register down there by fine_step_above units per decision. floor_periods = 0 keeps the floor
# until a borrow takes the coarse code below it.
[rules]
step_down = "floor"
fine_step_above = 2
floor_periods = 0

# Offset sigma of each comparator in mV
[offset_sigma]
fine_mv = 1.4
ctcomp_mv = 1.4
coarse_mv = 1.4
