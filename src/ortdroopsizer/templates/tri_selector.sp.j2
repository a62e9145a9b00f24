* Tri-state selector of a coarse switch gate, {{ kit.name }}
* Rendered by ortdroopsizer from design/{{ kit.name }}/tri_selector.toml; edit the sizes there, not here.
*
* G is the gate of one coarse power switch, low (at VGL) to turn it on. While EN_TRI is set the
* DFF bit B drives G through its tri-state inverter. While it is clear the latch output Q drives G.
* The latch side's pull-down is not gated by the flag, so that a latch that turns on pulls its gate
* at once. While the flag is set the latch copies B, so both sides then agree.
*
* Each selector holds its own copy of the EN_TRI flag, a set-reset latch of two NAND gates. EN_T
* low clears it by its level and holds it clear, and only SET_N low sets it, with EN_T high.
{%- from "devices.j2" import device with context %}

.subckt tri_selector B Q G ENT SET_N TRI TRI_N VGL VDD VSS

* flag, TRI_N = NAND(EN_T, S)
{{- device("flag_enable_p", "TRI_N", "ENT", "VDD", "VDD", "p", sizes.flag_p) }}
{{- device("flag_state_p", "TRI_N", "S", "VDD", "VDD", "p", sizes.flag_p) }}
{{- device("flag_enable_n", "TRI_N", "ENT", "flag_down", "VSS", "n", sizes.flag_n) }}
{{- device("flag_state_n", "flag_down", "S", "VSS", "VSS", "n", sizes.flag_n) }}

* flag, S = NAND(SET_N, TRI_N)
{{- device("set_input_p", "S", "SET_N", "VDD", "VDD", "p", sizes.set_p) }}
{{- device("set_state_p", "S", "TRI_N", "VDD", "VDD", "p", sizes.set_p) }}
{{- device("set_input_n", "S", "SET_N", "set_down", "VSS", "n", sizes.set_n) }}
{{- device("set_state_n", "set_down", "TRI_N", "VSS", "VSS", "n", sizes.set_n) }}

* flag output, TRI = EN_TRI
{{- device("driver_n", "TRI", "TRI_N", "VSS", "VSS", "n", sizes.driver_n) }}
{{- device("driver_p", "TRI", "TRI_N", "VDD", "VDD", "p", sizes.driver_p) }}

* DFF side, a tri-state inverter enabled while the flag is set
{{- device("dff_enable_p", "dff_up", "TRI_N", "VDD", "VDD", "p", sizes.dff_enable_p) }}
{{- device("dff_data_p", "G", "B", "dff_up", "VDD", "p", sizes.dff_data_p) }}
{{- device("dff_data_n", "G", "B", "dff_down", "VSS", "n", sizes.dff_n) }}
{{- device("dff_enable_n", "dff_down", "TRI", "VGL", "VSS", "n", sizes.dff_n) }}

* latch side, its pull-up enabled while the flag is clear
{{- device("latch_enable_p", "latch_up", "TRI", "VDD", "VDD", "p", sizes.latch_p) }}
{{- device("latch_data_p", "G", "Q", "latch_up", "VDD", "p", sizes.latch_p) }}
{{- device("latch_n", "G", "Q", "VGL", "VSS", "n", sizes.latch_n) }}

.ends tri_selector
