rom16x16_column margin bench: least distance of the sense inputs from their thresholds at the SAE edge
* Power up, read word 0 (0xFFFF, every input falls) at 20 ns and word 15 (0x0000) at 30 ns
* A second transient sweeps all sixteen sense inputs together to find each slice's switching threshold

* Read sequence of the macro
* Edges of rom16x16's schematic at commit f07bf95, from `signoff sim CONFIG read --schematic --corner CORNER`
* at tt, ss_hot and ff_cold, with a copy of benches/read.sp that probed xdut.pchb, xdut.wl0, xdut.wl3,
* xdut.cs0, xdut.cs3, xdut.sae, xdut.rst and xdut.clamp. A time is the 50% crossing of VDD after EN, in the
* read of word 0 at 30 ns; the falls of word 15 are from its read at 40 ns. A ramp is the edge's own
* 30-to-70% time over 0.4, which leaves out the tails that VDDI's droop adds.
* signoff gives a deck only vdd, so the corner is told by it: 1.62 V is ss_hot, 1.98 V ff_cold, others tt.
.param timing_corner = {vdd < 1.71 ? 1 : vdd > 1.89 ? 2 : 0}
.func pick(typical, slow, fast) {timing_corner == 1 ? slow : timing_corner == 2 ? fast : typical}

* Each edge's time and ramp at tt, ss_hot and ff_cold; RST's fall is after power-up, CLAMP's after EN
.param pchb_rise = {pick(0.946n, 1.326n, 0.709n)} pchb_rise_ramp = {pick(217p, 278p, 186p)}
.param wl_rise = {pick(1.068n, 1.455n, 0.835n)} wl_rise_ramp = {pick(460p, 511p, 397p)}
.param cs_rise = {pick(0.952n, 1.329n, 0.711n)} cs_rise_ramp = {pick(89p, 115p, 73p)}
.param sae_rise = {pick(1.329n, 1.878n, 0.982n)} sae_rise_ramp = {pick(131p, 163p, 113p)}
.param sae_fall0 = {pick(2.013n, 2.926n, 1.443n)} sae_fall0_ramp = {pick(118p, 166p, 92p)}
.param wl_fall0 = {pick(1.754n, 2.500n, 1.269n)} wl_fall0_ramp = {pick(162p, 241p, 117p)}
.param cs_fall0 = {pick(1.706n, 2.444n, 1.234n)} cs_fall0_ramp = {pick(144p, 237p, 100p)}
.param pchb_fall0 = {pick(2.007n, 2.926n, 1.438n)} pchb_fall0_ramp = {pick(166p, 236p, 129p)}
.param sae_fall15 = {pick(1.960n, 2.851n, 1.409n)} sae_fall15_ramp = {pick(119p, 168p, 92p)}
.param wl_fall15 = {pick(1.710n, 2.444n, 1.241n)} wl_fall15_ramp = {pick(135p, 196p, 101p)}
.param cs_fall15 = {pick(1.645n, 2.357n, 1.193n)} cs_fall15_ramp = {pick(87p, 145p, 62p)}
.param pchb_fall15 = {pick(1.952n, 2.848n, 1.404n)} pchb_fall15_ramp = {pick(168p, 244p, 128p)}
.param rst_fall = {pick(7.965n, 13.047n, 5.059n)} rst_fall_ramp = {pick(129p, 184p, 96p)}
.param clamp_fall = {pick(1.912n, 2.709n, 1.406n)} clamp_fall_ramp = {pick(71p, 101p, 53p)}

* Ends of each ramp
.param pchb_rise_start = {pchb_rise - pchb_rise_ramp/2} pchb_rise_end = {pchb_rise + pchb_rise_ramp/2}
.param wl_rise_start = {wl_rise - wl_rise_ramp/2} wl_rise_end = {wl_rise + wl_rise_ramp/2}
.param cs_rise_start = {cs_rise - cs_rise_ramp/2} cs_rise_end = {cs_rise + cs_rise_ramp/2}
.param sae_rise_start = {sae_rise - sae_rise_ramp/2} sae_rise_end = {sae_rise + sae_rise_ramp/2}
.param sae_fall0_start = {sae_fall0 - sae_fall0_ramp/2} sae_fall0_end = {sae_fall0 + sae_fall0_ramp/2}
.param wl_fall0_start = {wl_fall0 - wl_fall0_ramp/2} wl_fall0_end = {wl_fall0 + wl_fall0_ramp/2}
.param cs_fall0_start = {cs_fall0 - cs_fall0_ramp/2} cs_fall0_end = {cs_fall0 + cs_fall0_ramp/2}
.param pchb_fall0_start = {pchb_fall0 - pchb_fall0_ramp/2} pchb_fall0_end = {pchb_fall0 + pchb_fall0_ramp/2}
.param sae_fall15_start = {sae_fall15 - sae_fall15_ramp/2} sae_fall15_end = {sae_fall15 + sae_fall15_ramp/2}
.param wl_fall15_start = {wl_fall15 - wl_fall15_ramp/2} wl_fall15_end = {wl_fall15 + wl_fall15_ramp/2}
.param cs_fall15_start = {cs_fall15 - cs_fall15_ramp/2} cs_fall15_end = {cs_fall15 + cs_fall15_ramp/2}
.param pchb_fall15_start = {pchb_fall15 - pchb_fall15_ramp/2} pchb_fall15_end = {pchb_fall15 + pchb_fall15_ramp/2}
.param rst_fall_start = {rst_fall - rst_fall_ramp/2} rst_fall_end = {rst_fall + rst_fall_ramp/2}
.param clamp_fall_start = {clamp_fall - clamp_fall_ramp/2} clamp_fall_end = {clamp_fall + clamp_fall_ramp/2}

* Supply, reset and clamp as the always-on part drives them
Vddi vddi 0 pwl(0 0 1n {vdd})
Vrst rst 0 pwl(0 0 1n {vdd} {rst_fall_start} {vdd} {rst_fall_end} 0)
Vclamp clamp 0 pwl(0 0 1n {vdd} {20n+clamp_fall_start} {vdd} {20n+clamp_fall_end} 0)

* Wordlines, column selects, precharge and sense enable of each read
Vwl0 wl0 0 pwl(0 0
+ {20n+wl_rise_start} 0 {20n+wl_rise_end} {vdd}
+ {20n+wl_fall0_start} {vdd} {20n+wl_fall0_end} 0)
Vwl1 wl1 0 0
Vwl2 wl2 0 0
Vwl3 wl3 0 pwl(0 0
+ {30n+wl_rise_start} 0 {30n+wl_rise_end} {vdd}
+ {30n+wl_fall15_start} {vdd} {30n+wl_fall15_end} 0)
Vcs0 cs0 0 pwl(0 0
+ {20n+cs_rise_start} 0 {20n+cs_rise_end} {vdd}
+ {20n+cs_fall0_start} {vdd} {20n+cs_fall0_end} 0)
Vcs1 cs1 0 0
Vcs2 cs2 0 0
Vcs3 cs3 0 pwl(0 0
+ {30n+cs_rise_start} 0 {30n+cs_rise_end} {vdd}
+ {30n+cs_fall15_start} {vdd} {30n+cs_fall15_end} 0)
Vpchb pchb 0 pwl(0 0
+ {20n+pchb_rise_start} 0 {20n+pchb_rise_end} {vdd}
+ {20n+pchb_fall0_start} {vdd} {20n+pchb_fall0_end} 0
+ {30n+pchb_rise_start} 0 {30n+pchb_rise_end} {vdd}
+ {30n+pchb_fall15_start} {vdd} {30n+pchb_fall15_end} 0)
Vsae sae 0 pwl(0 0
+ {20n+sae_rise_start} 0 {20n+sae_rise_end} {vdd}
+ {20n+sae_fall0_start} {vdd} {20n+sae_fall0_end} 0
+ {30n+sae_rise_start} 0 {30n+sae_rise_end} {vdd}
+ {30n+sae_fall15_start} {vdd} {30n+sae_fall15_end} 0)

Xdut wl0 wl1 wl2 wl3 cs0 cs1 cs2 cs3 pchb mo0 mo1 mo2 mo3 mo4 mo5 mo6 mo7 mo8 mo9 mo10 mo11 mo12 mo13 mo14 mo15 sae rst clamp q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddi 0 rom16x16_column
C0 q0 0 20f
C1 q1 0 20f
C2 q2 0 20f
C3 q3 0 20f
C4 q4 0 20f
C5 q5 0 20f
C6 q6 0 20f
C7 q7 0 20f
C8 q8 0 20f
C9 q9 0 20f
C10 q10 0 20f
C11 q11 0 20f
C12 q12 0 20f
C13 q13 0 20f
C14 q14 0 20f
C15 q15 0 20f

* Sweep source, joined to the sense inputs only for the threshold sweep
Vsweep sweep 0 pwl(0 {0.6*vdd} 1n {0.6*vdd} 9n {0.25*vdd})
Rs0 mo0 sweep 1e15
Rs1 mo1 sweep 1e15
Rs2 mo2 sweep 1e15
Rs3 mo3 sweep 1e15
Rs4 mo4 sweep 1e15
Rs5 mo5 sweep 1e15
Rs6 mo6 sweep 1e15
Rs7 mo7 sweep 1e15
Rs8 mo8 sweep 1e15
Rs9 mo9 sweep 1e15
Rs10 mo10 sweep 1e15
Rs11 mo11 sweep 1e15
Rs12 mo12 sweep 1e15
Rs13 mo13 sweep 1e15
Rs14 mo14 sweep 1e15
Rs15 mo15 sweep 1e15
.control
* Stop each run a few odd picoseconds past a round time. On a round stop time the steps can arrive
* 1e-21 s short of it, and ngspice aborts on that last step (seen in the energy bench).
tran 20p 34.00337n
let supply = v(vddi)[length(v(vddi))-1]
let half = 0.5*supply

* sense inputs at each read's SAE edge
let falling = vector(16)
let steady = vector(16)
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran first find v(mo$bit) when v(sae)=half rise=1 from=20n
  meas tran second find v(mo$bit) when v(sae)=half rise=1 from=30n
  let falling[$bit] = first
  let steady[$bit] = second
end

* join the sweep with VDDI held at its final value
alter @vddi[pwl] = [ 0 $&supply 1e-9 $&supply ]
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter rs$bit = 1
end
tran 10p 10.00337n

* each slice's threshold, where its sense node crosses its input
* A failed measure keeps its vector's last value, so each threshold starts at -1 and counts only if found
let least = 10
let found = 0
let bit = 0
foreach node xdut.xsense0.sn xdut.xsense1.sn xdut.xsense2.sn xdut.xsense3.sn xdut.xsense4.sn xdut.xsense5.sn xdut.xsense6.sn xdut.xsense7.sn xdut.xsense8.sn xdut.xsense9.sn xdut.xsense10.sn xdut.xsense11.sn xdut.xsense12.sn xdut.xsense13.sn xdut.xsense14.sn xdut.xsense15.sn
  let threshold = -1
  meas tran threshold find v(sweep) when v($node)=v(sweep) cross=1 from=1n
  let found = found + (threshold gt 0)
  let reads_one = threshold - tran1.falling[bit]
  let reads_zero = tran1.steady[bit] - threshold
  let least = min(least, min(reads_one, reads_zero))
  let bit = bit + 1
end

* print nothing unless every slice switched in the sweep
if found eq 16
  let sense_margin_mv = least*1e3
  print sense_margin_mv
else
  echo a sense node did not cross its input in the threshold sweep
end
.endc
.end
