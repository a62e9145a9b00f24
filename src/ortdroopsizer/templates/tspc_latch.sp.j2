* TSPC latch of the coarse chain, {{ kit.name }}
* Rendered by ortdroopsizer from design/{{ kit.name }}/tspc_latch.toml; edit the sizes there, not here.
*
* Q is high when the latch turns its coarse switch on. While EN_TRI is set (TRI high) the latch
* copies its own DFF bit B. While EN_T is low, Q rises as soon as D, the previous latch's Q, is
* high. With EN_T high and the flag clear it holds Q on its keeper, which is on only then and
* while EN_T is low.
* The chain stage has no clocked pull-down. In a thermometer code a latch whose D is low is low
* itself, so the clear device pulls Q low whenever D is low, in every mode, and only the rise
* waits for EN_T.
{%- from "devices.j2" import device with context %}

.subckt tspc_latch D B Q ENT TRI TRI_N VDD VSS

* input inverter, X low when D is high
{{- device("input_n", "X", "D", "VSS", "VSS", "n", sizes.input_n) }}
{{- device("input_p", "X", "D", "VDD", "VDD", "p", sizes.input_p) }}

* chain stage, Q pulled up while EN_T is low and X is low
{{- device("chain_data", "chain_up", "X", "VDD", "VDD", "p", sizes.chain_data) }}
{{- device("chain_enable", "Q", "ENT", "chain_up", "VDD", "p", sizes.chain_enable) }}
{{- device("clear", "Q", "X", "VSS", "VSS", "n", sizes.clear) }}

* DFF bit inverter, Y low when B is high
{{- device("bit_n", "Y", "B", "VSS", "VSS", "n", sizes.bit_n) }}
{{- device("bit_p", "Y", "B", "VDD", "VDD", "p", sizes.bit_p) }}

* tracking stage, Q copies B while the flag is set
{{- device("track_enable_p", "track_up", "TRI_N", "VDD", "VDD", "p", sizes.track_enable_p) }}
{{- device("track_data_p", "Q", "Y", "track_up", "VDD", "p", sizes.track_data_p) }}
{{- device("track_data_n", "Q", "Y", "track_down_1", "VSS", "n", sizes.track_n) }}
{{- device("track_hold_n", "track_down_1", "ENT", "track_down_2", "VSS", "n", sizes.track_n) }}
{{- device("track_enable_n", "track_down_2", "TRI", "VSS", "VSS", "n", sizes.track_n) }}

* keeper, on only while the flag is clear
{{- device("keeper_inverter_n", "QB", "Q", "VSS", "VSS", "n", sizes.keeper_inverter_n) }}
{{- device("keeper_inverter_p", "QB", "Q", "VDD", "VDD", "p", sizes.keeper_inverter_p) }}
{{- device("keeper_enable_p", "keep_up", "TRI", "VDD", "VDD", "p", sizes.keeper_enable_p) }}
{{- device("keeper_p", "Q", "QB", "keep_up", "VDD", "p", sizes.keeper_p) }}
{{- device("keeper_n", "Q", "QB", "keep_down", "VSS", "n", sizes.keeper_n) }}
{{- device("keeper_enable_n", "keep_down", "TRI_N", "VSS", "VSS", "n", sizes.keeper_enable_n) }}

.ends tspc_latch
