inverter chain, delay against the widths of its last two stages
{% import "devices.sp.j2" as device %}
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 50p 20p 20p 2n 4n)

{{ device.nfet("n1", "a", "in", "0", "0", 1.0, 0.15, offsets.nfet) }}
{{ device.pfet("p1", "a", "in", "vdd", "vdd", 2.0, 0.15, offsets.pfet) }}
{{ device.nfet("n2", "b", "a", "0", "0", w_2, 0.15, offsets.nfet) }}
{{ device.pfet("p2", "b", "a", "vdd", "vdd", 2 * w_2, 0.15, offsets.pfet) }}
{{ device.nfet("n3", "out", "b", "0", "0", w_3, 0.15, offsets.nfet) }}
{{ device.pfet("p3", "out", "b", "vdd", "vdd", 2 * w_3, 0.15, offsets.pfet) }}
Cload out 0 200f

.tran 1p 4.2n
.control
run
meas tran fall_s trig v(in) val={{ corner.vdd / 2 }} rise=1 targ v(out) val={{ corner.vdd / 2 }} fall=1
meas tran rise_s trig v(in) val={{ corner.vdd / 2 }} fall=1 targ v(out) val={{ corner.vdd / 2 }} rise=1
let delay_ps = (fall_s + rise_s) / 2 * 1e12
print delay_ps
.endc
.end
