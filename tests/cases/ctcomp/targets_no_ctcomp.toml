# Loop model targets without a [ctcomp] table, a case of tests/test_ctcomp.py

design = "capped_floor"
run = 7

[strongarm_fine]
offset_sigma_mv = 1.4
decision_within_ns = 28.0
update_delay_ns = 44.0
