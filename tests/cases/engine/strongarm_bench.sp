* Strong-arm bench of the engine tests: one decision with INP 1 mV above INN near VREF
Xcomparator clk inp inn outp outn supply 0 strongarm
Vsupply supply 0 {vdd}
Vclock clk 0 pulse(0 {vdd} 2n 50p 50p 9.95n 20n)
Vinp inp 0 0.9005
Vinn inn 0 0.8995
Cload_p outp 0 5f
Cload_n outn 0 5f
