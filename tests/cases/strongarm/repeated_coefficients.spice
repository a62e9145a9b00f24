* Test input: a kit parameter file that gives the nfet_01v8_lvt coefficient twice
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 6.0e-03 ;  Nmos LowVt VT
