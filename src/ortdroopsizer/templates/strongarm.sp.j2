* Clocked comparator, {{ kit.name }}
* Rendered by ortdroopsizer from design/{{ kit.name }}/strongarm.toml; edit the sizes there, not here.
*
* A double-tail latch: the input pair discharges the drains, and the latch on its own tail
* decides as the release devices let go of its outputs.
* OUTP rises when INP is above INN at the rising edge of CLK.
* Both outputs are low while CLK is low.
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

.subckt strongarm CLK INP INN OUTP OUTN VDD VSS

* clock inverter for the latch tail
{{- device("clock_n", "clock_bar", "CLK", "VSS", "VSS", "n", sizes.clock_n) }}
{{- device("clock_p", "clock_bar", "CLK", "VDD", "VDD", "p", sizes.clock_p) }}

* first stage tail
{{- device("tail", "tail", "CLK", "VSS", "VSS", "n", sizes.tail) }}

* input pair
{{- device("input_p", "drain_p", gate("INP", "input"), "tail", "VSS", "n", sizes.input_p) }}
{{- device("input_n", "drain_n", "INN", "tail", "VSS", "n", sizes.input_n) }}

* reset of the input-pair drains
{{- device("reset_p", "drain_p", gate("CLK", "reset"), "VDD", "VDD", "p", sizes.reset) }}
{{- device("reset_n", "drain_n", "CLK", "VDD", "VDD", "p", sizes.reset) }}

* latch tail
{{- device("latch_tail", "latch_top", "clock_bar", "VDD", "VDD", "p", sizes.latch_tail) }}

* cross-coupled PMOS
{{- device("latch_p_p", "out_p", gate("out_n", "latch_p"), "latch_top", "VDD", "p", sizes.latch_p) }}
{{- device("latch_p_n", "out_n", "out_p", "latch_top", "VDD", "p", sizes.latch_p) }}

* cross-coupled NMOS
{{- device("latch_n_p", "out_p", gate("out_n", "latch_n"), "VSS", "VSS", "n", sizes.latch_n) }}
{{- device("latch_n_n", "out_n", "out_p", "VSS", "VSS", "n", sizes.latch_n) }}

* release of the latch outputs, held low while the drains are high
{{- device("release_p", "out_p", gate("drain_p", "release"), "VSS", "VSS", "n", sizes.release) }}
{{- device("release_n", "out_n", "drain_n", "VSS", "VSS", "n", sizes.release) }}

* output buffers, two inverters each
{{- device("inverter_n_p", "out_bar_p", "out_p", "VSS", "VSS", "n", sizes.inverter_n) }}
{{- device("inverter_p_p", "out_bar_p", "out_p", "VDD", "VDD", "p", sizes.inverter_p) }}
{{- device("inverter_n_n", "out_bar_n", "out_n", "VSS", "VSS", "n", sizes.inverter_n) }}
{{- device("inverter_p_n", "out_bar_n", "out_n", "VDD", "VDD", "p", sizes.inverter_p) }}
{{- device("buffer_n_p", "OUTP", "out_bar_p", "VSS", "VSS", "n", sizes.buffer_n) }}
{{- device("buffer_p_p", "OUTP", "out_bar_p", "VDD", "VDD", "p", sizes.buffer_p) }}
{{- device("buffer_n_n", "OUTN", "out_bar_n", "VSS", "VSS", "n", sizes.buffer_n) }}
{{- device("buffer_p_n", "OUTN", "out_bar_n", "VDD", "VDD", "p", sizes.buffer_p) }}
{%- if probe %}

* gate shifts of the p side of each pair, for the sizing benches only
Vshift_input shift_input INP 0
Vshift_reset shift_reset CLK 0
Vshift_latch_p shift_latch_p out_n 0
Vshift_latch_n shift_latch_n out_n 0
Vshift_release shift_release drain_p 0
{%- endif %}

* dummies at the ends of the rows that hold matched pairs, every terminal on a rail
* The layout draws one at each end of the input, release and n latch rows, and of the PMOS row, whose
* left end is the clock inverter's p device. They are as wide as the devices beside them.
{{ kit.instance("dummy_input_0", "VSS", "VSS", "VSS", "VSS", "n", sizes.input_p.w_finger) }}
{{ kit.instance("dummy_input_1", "VSS", "VSS", "VSS", "VSS", "n", sizes.input_p.w_finger) }}
{{ kit.instance("dummy_release_0", "VSS", "VSS", "VSS", "VSS", "n", sizes.release.w_finger) }}
{{ kit.instance("dummy_release_1", "VSS", "VSS", "VSS", "VSS", "n", sizes.release.w_finger) }}
{{ kit.instance("dummy_latch_0", "VSS", "VSS", "VSS", "VSS", "n", sizes.buffer_n.w_finger) }}
{{ kit.instance("dummy_latch_1", "VSS", "VSS", "VSS", "VSS", "n", sizes.buffer_n.w_finger) }}
{{ kit.instance("dummy_pmos_0", "VDD", "VDD", "VDD", "VDD", "p", sizes.clock_p.w_finger) }}
{{ kit.instance("dummy_pmos_1", "VDD", "VDD", "VDD", "VDD", "p", sizes.buffer_p.w_finger) }}

.ends strongarm
