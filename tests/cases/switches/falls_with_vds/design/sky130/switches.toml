# Small switch table for the reader tests

kit = "sky130"
generator = "python -m ortdroopsizer.switches --kit sky130"
simulator = "ngspice-45"
model = "sky130_fd_pr__pfet_01v8_lvt"
width_um = 5.0
length_um = 0.35
corners = ["tt", "slow_cold", "fast_hot", "fast_cold"]
models = [".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"]
vgs_v = [0.0, 0.5, 1.0]
vds_v = [0.0, 0.05, 0.1, 1.0]

[definitions]
magnitudes = "Voltages and currents are magnitudes, so the PMOS figures carry no sign. Source and bulk are tied."
current_ua_per_um = "Drain current |ID| of one device of width_um and length_um divided by its width, in uA per um. Each corner holds one row per vgs_v point and, in each row, one value per vds_v point."
vgs_v = "Gate drive |VGS| of each row. Every corner has the same grid, so a row above the corner's vin is a stronger drive than that corner's supply can give."
vds_v = "Drop |VDS| of each column, in 5 mV steps up to 0.2 V and in 50 mV steps above."
interpolation = "Between grid points the current is interpolated linearly in |VGS| and in |VDS|. Below |VGS| = 0.2 V the current is subthreshold and linear interpolation from VGS = 0 overstates it, so a gate drive there counts as off."
extraction_size = "Every figure comes from one device of width_um and length_um. Narrow devices depart from these per-um figures, so a switch near the minimum width needs a run of its own size."

[corner.tt]
process = "tt"
vin = 1.0
temp = 27.0
current_ua_per_um = [
  [0.0, 0.0001, 0.0002, 0.0004],
  [0.0, 0.2, 0.38, 1.1],
  [0.0, 4.0, 3.6, 19.0],
]

[corner.slow_cold]
process = "ss"
vin = 0.95
temp = 0.0
current_ua_per_um = [
  [0.0, 7e-05, 0.00014, 0.00028],
  [0.0, 0.14, 0.266, 0.77],
  [0.0, 2.8, 5.32, 13.3],
]

[corner.fast_hot]
process = "ff"
vin = 1.05
temp = 85.0
current_ua_per_um = [
  [0.0, 0.00012, 0.00024, 0.00048],
  [0.0, 0.24, 0.456, 1.32],
  [0.0, 4.8, 9.12, 22.8],
]

[corner.fast_cold]
process = "ff"
vin = 1.05
temp = 0.0
current_ua_per_um = [
  [0.0, 0.00013, 0.00026, 0.00052],
  [0.0, 0.26, 0.494, 1.43],
  [0.0, 5.2, 9.88, 24.7],
]
