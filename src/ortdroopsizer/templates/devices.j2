{#- Devices of the project's templates, shared by the cells drawn since the TSPC latch.
    Each device carries the junctions of a contacted side at its ends and of a link inside a chain. -#}
{%- macro device(name, drain, gate, source, bulk, polarity, part) %}
{%- for finger in range(part.fingers) %}
{%- if part.series == 1 %}
{{ kit.instance(name ~ "_" ~ finger, drain, gate, source, bulk, polarity, part.w_finger, ("contact", "contact")) }}
{%- else %}
{%- for link in range(part.series) %}
{%- set top = drain if link == 0 else name ~ "_" ~ finger ~ "_" ~ link %}
{%- set bottom = source if link == part.series - 1 else name ~ "_" ~ finger ~ "_" ~ (link + 1) %}
{%- set sides = ("contact" if link == 0 else "link", "contact" if link == part.series - 1 else "link") %}
{{ kit.instance(name ~ "_" ~ finger ~ "_" ~ link, top, gate, bottom, bulk, polarity, part.w_finger, sides) }}
{%- endfor %}
{%- endif %}
{%- endfor %}
{%- endmacro %}
