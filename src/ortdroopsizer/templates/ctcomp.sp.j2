* Droop comparator, {{ kit.name }}
* Rendered by ortdroopsizer from design/{{ kit.name }}/ctcomp.toml; edit the sizes there, not here.
*
* OUT (EN_T) is high while INP (VOUT) is above INN (VREFL), and falls when VOUT drops below it.
* Every tail and the sink take their gate from INN, so the currents follow VREFL and no bias
* line is needed.
{%- macro device(name, drain, gate, source, bulk, polarity, part) %}
{%- for finger in range(part.fingers) %}
{%- if part.series == 1 %}
{{ kit.instance(name ~ "_" ~ finger, drain, gate, source, bulk, polarity, part.w_finger) }}
{%- else %}
{%- for link in range(part.series) %}
{%- set top = drain if link == 0 else name ~ "_" ~ finger ~ "_" ~ link %}
{%- set bottom = source if link == part.series - 1 else name ~ "_" ~ finger ~ "_" ~ (link + 1) %}
{{ kit.instance(name ~ "_" ~ finger ~ "_" ~ link, top, gate, bottom, bulk, polarity, part.w_finger) }}
{%- endfor %}
{%- endif %}
{%- endfor %}
{%- endmacro %}
{%- macro gate(net, shift) %}{{ "shift_" ~ shift if probe else net }}{% endmacro %}

.subckt ctcomp INP INN OUT VDD VSS

* first stage tail
{{- device("tail_1", "cs_1", "INN", "VSS", "VSS", "n", sizes.tail_1) }}

* input pair
{{- device("input_p", "out_1n", "INP", "cs_1", "VSS", "n", sizes.input_p) }}
{{- device("input_n", "out_1p", "INN", "cs_1", "VSS", "n", sizes.input_n) }}

* first stage loads, in triode with their gates at VSS
{{- device("load_1_p", "out_1p", gate("VSS", "load_1"), "VDD", "VDD", "p", sizes.load_1) }}
{{- device("load_1_n", "out_1n", "VSS", "VDD", "VDD", "p", sizes.load_1) }}


* second stage
{{- device("tail_2", "cs_2", "INN", "VSS", "VSS", "n", sizes.tail_2) }}
{{- device("input_2_p", "out_2n", gate("out_1p", "input_2"), "cs_2", "VSS", "n", sizes.input_2) }}
{{- device("input_2_n", "out_2p", "out_1n", "cs_2", "VSS", "n", sizes.input_2) }}
{{- device("load_2_p", "out_2p", gate("VSS", "load_2"), "VDD", "VDD", "p", sizes.load_2) }}
{{- device("load_2_n", "out_2n", "VSS", "VDD", "VDD", "p", sizes.load_2) }}

* third stage into a current mirror
{{- device("tail_3", "cs_3", "INN", "VSS", "VSS", "n", sizes.tail_3) }}
{{- device("input_3_d", "mirror", gate("out_2n", "input_3"), "cs_3", "VSS", "n", sizes.input_3) }}
{{- device("input_3_o", "out_3", "out_2p", "cs_3", "VSS", "n", sizes.input_3) }}
{{- device("mirror_d", "mirror", "mirror", "VDD", "VDD", "p", sizes.mirror) }}
{{- device("mirror_o", "out_3", gate("mirror", "mirror"), "VDD", "VDD", "p", sizes.mirror) }}

* ratioed output stage
* The sink copies the third tail and the source the mirror, so that the stage switches where
* the mirror is balanced at every corner.
{{- device("sink", "out_4", "INN", "VSS", "VSS", "n", sizes.sink) }}
{{- device("source", "out_4", gate("out_3", "source"), "VDD", "VDD", "p", sizes.source) }}

* output inverters
{{- device("inverter_n_1", "out_5", "out_4", "VSS", "VSS", "n", sizes.inverter_n_1) }}
{{- device("inverter_p_1", "out_5", "out_4", "VDD", "VDD", "p", sizes.inverter_p_1) }}
{{- device("inverter_n_2", "OUT", "out_5", "VSS", "VSS", "n", sizes.inverter_n_2) }}
{{- device("inverter_p_2", "OUT", "out_5", "VDD", "VDD", "p", sizes.inverter_p_2) }}
{%- if probe %}

* gate shifts of one device of each pair, for the sizing benches only
Vshift_load_1 shift_load_1 VSS 0
Vshift_input_2 shift_input_2 out_1p 0
Vshift_load_2 shift_load_2 VSS 0
Vshift_input_3 shift_input_3 out_2n 0
Vshift_mirror shift_mirror mirror 0
Vshift_source shift_source out_3 0
{%- endif %}

.ends ctcomp
