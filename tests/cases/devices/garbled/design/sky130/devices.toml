# Device table of sky130 cut off in the middle of a table header

kit = "sky130"
generator = "python -m ortdroopsizer.devices --kit sky130"
simulator = "ngspice-45"
corners = ["tt", "slow_cold", "fast_hot", "fast_cold"]
mismatch_seeds = [1, 2, 3, 4, 5, 6, 7, 8, 9, 10]
pairs_per_seed = 20

[definitions]
magnitudes = "Voltages and currents are magnitudes, so PMOS figures carry no sign. Source and bulk are tied."
vt_v = "Constant-current threshold, the |VGS| at which |ID| = 100 nA x W/L with |VDS| = 50 mV."
vt_sat_v = "Intercept on the |VGS| axis of the line through sqrt(|ID|) with |VDS| = |VGS|, fitted over |VGS| from vt_v + 0.1 V to vt_v + 0.3 V."
beta_ua_per_v2_um = "Current factor per um of width, 2 x slope^2 / W of that same line, so that |ID| = beta / 2 x W x (|VGS| - vt_sat)^2 in saturation."
ion_lin_ua_per_um = "Drain current per um of width with |VGS| = VDD and |VDS| = 50 mV, the power-switch figure."
ioff_na_per_um = "Drain current per um of width with VGS = 0 and |VDS| = VDD."
cgg_on_ff_per_um2 = "Gate capacitance per um^2 of W x L at tt, from the imaginary gate current of an AC run at 1 MHz with |VGS| = VDD and drain, source and bulk at ground. Overlap is included."
cgg_off_ff_per_um2 = "The same with VGS = 0."
avt_mv_um = "Pelgrom coefficient at tt, sigma(dVT) x sqrt(W L) / sqrt(2) of pairs under the kit's mismatch models. The device figure pools the sizes by degrees of freedom."
extraction_size = "Every figure except the mismatch ones comes from one device of width_um and length_um."

[nmos]
model = "sky130_fd_pr__nfet_01v8_lvt"
width_um = 5.0
length_um = 0.35
cgg_on_ff_per_um2 = 8.338
cgg_off_ff_per_um2 = 3.537
avt_mv_um = 5.505

[[nmos.mismatch]]
width_um = 4.0
length_um = 0.35
samples = 200
sigma_dvt_mv = 6.802
avt_mv_um = 5.691

[[nmos.mismatch]]
width_um = 16.0
length_um = 0.35
samples = 200
sigma_dvt_mv = 3.175
avt_mv_um = 5.313

[nmos.corners.tt
process = 
