# Loop model targets with a negative fall delay, a case of tests/test_ctcomp.py

design = "capped_floor"
run = 7

[ctcomp]
fall_delay_ns = -4.0
rise_delay_ns = 4.0
offset_sigma_mv = 1.4
