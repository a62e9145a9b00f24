* Behavioural stand-ins of the chain's two cells, with known timing
* Each latch output charges through 5 kohm into 100 fF, so it crosses half the supply 0.3466 ns
* (5k x 100f x ln 2) after its cause. The gate is the ideal inverse of the latch output, and the flag
* charges through 1 kohm into 10 fF.

.subckt tspc_latch D B Q ENT TRI TRI_N VDD VSS
Bcharge 0 Q I = ((v(ENT) < v(VDD) / 2 && v(D) > v(VDD) / 2) ? (v(VDD) - v(Q)) : 0) / 5k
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
