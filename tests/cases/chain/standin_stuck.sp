* Deliberate test bug: latches that never take the chain
* The gates then follow the DFF code alone, and a droop moves none of them.

.subckt tspc_latch D B Q ENT TRI TRI_N VDD VSS
Bcharge 0 Q I = 0
+ + (v(TRI) > v(VDD) / 2 ? (v(B) - v(Q)) : 0) / 5k
+ + (v(D) < v(VDD) / 2 ? (0 - v(Q)) : 0) / 5k
Cnode Q 0 100f
.ends tspc_latch

.subckt tri_selector B Q G ENT SET_N TRI TRI_N VGL VDD VSS
Bflag 0 state I = ((v(SET_N) < v(VDD) / 2 && v(ENT) > v(VDD) / 2) ? (v(VDD) - v(state)) : 0) / 1k
+ + (v(ENT) < v(VDD) / 2 ? (0 - v(state)) : 0) / 1k
Cflag state 0 10f
Etri TRI 0 state 0 1
Btri_n TRI_N 0 V = v(VDD) - v(state)
Bgate G 0 V = v(TRI) > v(VDD) / 2 ? min(v(VDD) - v(B), v(VDD) - v(Q)) : v(VDD) - v(Q)
.ends tri_selector
