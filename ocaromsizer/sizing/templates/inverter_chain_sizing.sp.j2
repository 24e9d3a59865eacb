inverter chain, energy and delay against the widths of its last two stages
{# The energy is drawn over one input cycle, less C V squared of the 200 fF load #}
{% import "devices.sp.j2" as device %}
{# One chain with the sampler's offsets, or one copy for each set of offsets in chains #}
{% set copies = chains if chains is defined else [offsets] %}
{% set half = corner.vdd / 2 %}
Vin in 0 pulse(0 {vdd} 50p 20p 20p 5n 10n)
{% for shift in copies %}
{% set k = "" if chains is not defined else loop.index0 %}
Vdd{{ k }} vdd{{ k }} 0 {vdd}
{{ device.nfet("n1" ~ k, "a" ~ k, "in", "0", "0", 1.0, 0.15, shift.n1) }}
{{ device.pfet("p1" ~ k, "a" ~ k, "in", "vdd" ~ k, "vdd" ~ k, 2.0, 0.15, shift.p1) }}
{{ device.nfet("n2" ~ k, "b" ~ k, "a" ~ k, "0", "0", w_2, 0.15, shift.n2) }}
{{ device.pfet("p2" ~ k, "b" ~ k, "a" ~ k, "vdd" ~ k, "vdd" ~ k, 2 * w_2, 0.15, shift.p2) }}
{{ device.nfet("n3" ~ k, "out" ~ k, "b" ~ k, "0", "0", w_3, 0.15, shift.n3) }}
{{ device.pfet("p3" ~ k, "out" ~ k, "b" ~ k, "vdd" ~ k, "vdd" ~ k, 2 * w_3, 0.15, shift.p3) }}
Cload{{ k }} out{{ k }} 0 200f
{% endfor %}

.tran 1p 10n
.control
run
{% for shift in copies %}
{% set k = "" if chains is not defined else loop.index0 %}
{% set name = "" if chains is not defined else "_" ~ loop.index0 %}
meas tran fall{{ k }} trig v(in) val={{ half }} rise=1 targ v(out{{ k }}) val={{ half }} fall=1
meas tran rise{{ k }} trig v(in) val={{ half }} fall=1 targ v(out{{ k }}) val={{ half }} rise=1
meas tran charge{{ k }} integ i(vdd{{ k }}) from=0 to=10n
let delay_ps{{ name }} = (fall{{ k }} + rise{{ k }}) / 2 * 1e12
let energy_fj{{ name }} = -charge{{ k }} * {{ corner.vdd }} * 1e15 - 200 * {{ corner.vdd }}^2
print delay_ps{{ name }} energy_fj{{ name }}
{% endfor %}
.endc
.end
