* Test input: a kit parameter file whose nfet_01v8_lvt coefficient is garbled
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = five ;  Nmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02 ;  Pmos LowVt VT
