# Targets of the chain for the tests, in the form that the loop model writes
design = "test"
run = 7

[chain]
bit_ns = 0.5
handoff_ns = 0.5

[bank]
coarse_width_um = 41.6

[corners.slow_cold]
gate_drive_v = 0.95

[corners.fast_hot]
gate_drive_v = 0.5945
