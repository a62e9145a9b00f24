# Loop model targets with the offset sigma written as text, a case of tests/test_ctcomp.py

design = "capped_floor"
run = 7

[ctcomp]
fall_delay_ns = 4.0
rise_delay_ns = 4.0
offset_sigma_mv = "1.4"
