{# Devices with a threshold shift #}
{#
A positive offset weakens either device: the source in series with the gate lowers an nfet's gate
and raises a pfet's by the offset. The kit's subcircuits already set delvto from their own mismatch
parameters, so a shift passed as an instance parameter would replace the kit's value.
#}
{% macro nfet(name, drain, gate, source, bulk, w, l, offset) %}
V{{ name }} {{ gate }} {{ name }}_g {{ offset }}
X{{ name }} {{ drain }} {{ name }}_g {{ source }} {{ bulk }} sky130_fd_pr__nfet_01v8 w={{ w }} l={{ l }}
{%- endmacro %}
{% macro pfet(name, drain, gate, source, bulk, w, l, offset) %}
V{{ name }} {{ name }}_g {{ gate }} {{ offset }}
X{{ name }} {{ drain }} {{ name }}_g {{ source }} {{ bulk }} sky130_fd_pr__pfet_01v8 w={{ w }} l={{ l }}
{%- endmacro %}
