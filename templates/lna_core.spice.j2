* lna_core schematic
* ============================================================================
* lna_core.spice  Schematic of the LNA core, from biarx netlist
* ============================================================================
* Written by biarx netlist from design/lna.toml and templates/lna_core.spice.j2.
{%- macro um(value) %}{{ '%g' % value }}u{% endmacro %}
{%- macro mim(name, top, bottom) %}
{%- for n in range(d[name].count) %}
x{{ name }}_{{ n + 1 }} {{ top }} {{ bottom }} cap_cmim w={{ um(d[name].w) }} l={{ um(d[name].l) }}
{%- endfor %}
{%- endmacro %}
{%- macro mos(name, drain, gate, source, bulk, model) %}
x{{ name }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} {{ model }} w={{ um(d[name].w) }} l={{ um(d[name].l) }} ng={{ d[name].ng }}
{%- endmacro %}
{%- macro fingers(name, drain, gate, source, bulk, model) %}
{%- for n in range(d[name].ng) %}
x{{ name }}_{{ n + 1 }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} {{ model }} w={{ um(d[name].w / d[name].ng) }} l={{ um(d[name].l) }} ng=1 rfmode=1
{%- endfor %}
{%- endmacro %}
{%- macro res(name, a, b, model) %}
x{{ name }} {{ a }} {{ b }} vss {{ model }} w={{ um(d[name].w) }} l={{ um(d[name].l) }} b=0
{%- endmacro %}

.subckt lna_core in out tank tune1 tune2 lg vdd vss

* input and bias
{{- fingers("mcg", "tank", "gate", "src", "vss", "sg13_lv_nmos") }}
{{- mim("cin", "in", "src") }}
{{- res("rb", "src", "vss", "rppd") }}
{{- res("rg", "gate", "vdd", "rhigh") }}

* feedback divider
{{- mim("cf1", "tank", "gate") }}
{{- mim("cf2", "gate", "vss") }}

* tank bank
{{- mim("ct0", "tank", "vss") }}
{{- mim("ct1", "tank", "sw1") }}
{{- mos("mt1", "sw1", "tune1", "vss", "vss", "sg13_lv_nmos") }}
{{- res("rt1", "sw1", "vdd", "rhigh") }}
{{- mim("ct2", "tank", "sw2") }}
{{- mos("mt2", "sw2", "tune2", "vss", "vss", "sg13_lv_nmos") }}
{{- res("rt2", "sw2", "vdd", "rhigh") }}

* gain step
{{- mim("c1", "tank", "out") }}
{{- mos("mhg", "out", "lg", "tank", "vdd", "sg13_lv_pmos") }}
{{- res("rout", "out", "vdd", "rhigh") }}
{{- mim("c2", "out", "swg") }}
{{- mos("mlg", "swg", "lg", "vss", "vss", "sg13_lv_nmos") }}
{{- res("rlg", "swg", "vdd", "rhigh") }}

* decoupling
{{- mos("cdec", "vss", "vdd", "vss", "vss", "sg13_lv_nmos") }}
.ends lna_core
