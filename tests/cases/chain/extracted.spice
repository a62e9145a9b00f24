* Extracted netlist in the form that signoff writes, cut to a few devices and capacitors
.subckt tspc_latch D B Q ENT TRI TRI_N VDD VSS
X0 y B VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1323 pd=1.47 as=0.0714 ps=0.76 w=0.42 l=0.35
X1 Q x VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.0714 pd=0.76 as=0.40065 ps=3.245 w=0.42 l=0.35
Cw0 B Q 6.6495e-16
Cw1 Q VDD 1.31393e-15
Cw2 Q VSS 1.5646e-15
Cw3 Q x 6.318e-17
Cw4 D x 7.1611e-16
.ends
