* Strong-arm comparator, {{ kit.name }}
* Rendered by ortdroopsizer from design/{{ kit.name }}/strongarm.toml; edit the sizes there, not here.
*
* OUTP rises when INP is above INN at the rising edge of CLK.
* Both outputs are low while CLK is low.
{%- macro device(name, drain, gate, source, bulk, polarity, part) %}
{%- for finger in range(part.fingers) %}
{{ kit.instance(name ~ "_" ~ finger, drain, gate, source, bulk, polarity, part.w_finger) }}
{%- endfor %}
{%- endmacro %}

.subckt strongarm CLK INP INN OUTP OUTN VDD VSS

* tail switch
{{- device("tail", "tail", "CLK", "VSS", "VSS", "n", sizes.tail) }}

* input pair
{{- device("input_p", "drain_p", "INP", "tail", "VSS", "n", sizes.input_p) }}
{{- device("input_n", "drain_n", "INN", "tail", "VSS", "n", sizes.input_n) }}

* cross-coupled NMOS
{{- device("latch_n_p", "out_n", "gate_n" if probe else "out_p", "drain_p", "VSS", "n", sizes.latch_n) }}
{{- device("latch_n_n", "out_p", "out_n", "drain_n", "VSS", "n", sizes.latch_n) }}

* cross-coupled PMOS
{{- device("latch_p_p", "out_n", "gate_p" if probe else "out_p", "VDD", "VDD", "p", sizes.latch_p) }}
{{- device("latch_p_n", "out_p", "out_n", "VDD", "VDD", "p", sizes.latch_p) }}
{%- if probe %}

* gate shifts of one latch device each, for the sizing benches only
Vshift_n gate_n out_p 0
Vshift_p gate_p out_p 0
{%- endif %}

* reset of outputs and input-pair drains
{{- device("reset_out_p", "out_p", "CLK", "VDD", "VDD", "p", sizes.reset) }}
{{- device("reset_out_n", "out_n", "CLK", "VDD", "VDD", "p", sizes.reset) }}
{{- device("reset_drain_p", "drain_p", "CLK", "VDD", "VDD", "p", sizes.reset) }}
{{- device("reset_drain_n", "drain_n", "CLK", "VDD", "VDD", "p", sizes.reset) }}

* output inverters
{{- device("buffer_n_p", "OUTP", "out_n", "VSS", "VSS", "n", sizes.buffer_n) }}
{{- device("buffer_p_p", "OUTP", "out_n", "VDD", "VDD", "p", sizes.buffer_p) }}
{{- device("buffer_n_n", "OUTN", "out_p", "VSS", "VSS", "n", sizes.buffer_n) }}
{{- device("buffer_p_n", "OUTN", "out_p", "VDD", "VDD", "p", sizes.buffer_p) }}

.ends strongarm
