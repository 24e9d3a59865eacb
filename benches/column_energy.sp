rom16x16_column energy bench: energy drawn from VDDI over one read cycle, and by each driving source
* Power up, read word 15, then word 0 (every Q rises) and word 15 (every Q falls), one read each 10 ns
* Each read's window runs from the macro's EN edge to its next address change, 9 ns later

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
+ {30n+wl_rise_start} 0 {30n+wl_rise_end} {vdd}
+ {30n+wl_fall0_start} {vdd} {30n+wl_fall0_end} 0)
Vwl1 wl1 0 0
Vwl2 wl2 0 0
Vwl3 wl3 0 pwl(0 0
+ {20n+wl_rise_start} 0 {20n+wl_rise_end} {vdd}
+ {20n+wl_fall15_start} {vdd} {20n+wl_fall15_end} 0
+ {40n+wl_rise_start} 0 {40n+wl_rise_end} {vdd}
+ {40n+wl_fall15_start} {vdd} {40n+wl_fall15_end} 0)
Vcs0 cs0 0 pwl(0 0
+ {30n+cs_rise_start} 0 {30n+cs_rise_end} {vdd}
+ {30n+cs_fall0_start} {vdd} {30n+cs_fall0_end} 0)
Vcs1 cs1 0 0
Vcs2 cs2 0 0
Vcs3 cs3 0 pwl(0 0
+ {20n+cs_rise_start} 0 {20n+cs_rise_end} {vdd}
+ {20n+cs_fall15_start} {vdd} {20n+cs_fall15_end} 0
+ {40n+cs_rise_start} 0 {40n+cs_rise_end} {vdd}
+ {40n+cs_fall15_start} {vdd} {40n+cs_fall15_end} 0)
Vpchb pchb 0 pwl(0 0
+ {20n+pchb_rise_start} 0 {20n+pchb_rise_end} {vdd}
+ {20n+pchb_fall15_start} {vdd} {20n+pchb_fall15_end} 0
+ {30n+pchb_rise_start} 0 {30n+pchb_rise_end} {vdd}
+ {30n+pchb_fall0_start} {vdd} {30n+pchb_fall0_end} 0
+ {40n+pchb_rise_start} 0 {40n+pchb_rise_end} {vdd}
+ {40n+pchb_fall15_start} {vdd} {40n+pchb_fall15_end} 0)
Vsae sae 0 pwl(0 0
+ {20n+sae_rise_start} 0 {20n+sae_rise_end} {vdd}
+ {20n+sae_fall15_start} {vdd} {20n+sae_fall15_end} 0
+ {30n+sae_rise_start} 0 {30n+sae_rise_end} {vdd}
+ {30n+sae_fall0_start} {vdd} {30n+sae_fall0_end} 0
+ {40n+sae_rise_start} 0 {40n+sae_rise_end} {vdd}
+ {40n+sae_fall15_start} {vdd} {40n+sae_fall15_end} 0)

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
.control
* Stop a few odd picoseconds past the last window. On a round stop time the steps can arrive
* 1e-21 s short of it, and ngspice aborts on that last step (seen at ss_hot and ff_cold).
tran 10p 49.00337n
let supply = v(vddi)[length(v(vddi))-1]
let half = 0.5*supply
let load = 20e-15*supply*supply
let idrawn = -i(vddi)

* charge that each driving source delivers while its line is up
* A source holding its line at 0 V also gives out charge when a neighbour falls, but a driver takes that
* from VSS, and a source takes back on the fall what it gave on the rise; so only current out of a
* source while its line is above 1% of VDD counts, as a driver on VDDI would draw it.
let floor = 0.01*v(vddi)[length(v(vddi))-1]
let wl_out = 0*v(vddi)
foreach line wl0 wl1 wl2 wl3
  let out = -i(v$line)
  let wl_out = wl_out + out*(out gt 0)*(v($line) gt floor)
end
let cs_out = 0*v(vddi)
foreach line cs0 cs1 cs2 cs3
  let out = -i(v$line)
  let cs_out = cs_out + out*(out gt 0)*(v($line) gt floor)
end
let out = -i(vpchb)
let pchb_out = out*(out gt 0)*(v(pchb) gt floor)
let out = -i(vsae)
let sae_out = out*(out gt 0)*(v(sae) gt floor)

* idle current, after the first read has restored everything
meas tran idle_q integ idrawn from=26n to=28.9n
let idle = idle_q/2.9e-9

* each read: charge drawn less idle and the loads that rise, each source's energy, outputs restored
let worst = -1
let restored = 1
foreach start 30e-9 40e-9
  let stop = $start + 9e-9
  meas tran drawn integ idrawn from=$start to=$&stop
  meas tran wl_charge integ wl_out from=$start to=$&stop
  meas tran cs_charge integ cs_out from=$start to=$&stop
  meas tran pchb_charge integ pchb_out from=$start to=$&stop
  meas tran sae_charge integ sae_out from=$start to=$&stop
  let rising = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran before find v(q$bit) at=$start
    meas tran after find v(q$bit) at=$&stop
    let rising = rising + ((before lt half) and (after gt half))
    let mo = 0
    meas tran mo find v(mo$bit) at=$&stop
    let restored = restored and (mo gt 0.98*supply)
  end
  let energy = supply*(drawn - idle*9e-9) - rising*load
  if energy gt worst
    let worst = energy
    let wl_worst = supply*wl_charge
    let cs_worst = supply*cs_charge
    let pchb_worst = supply*pchb_charge
    let sae_worst = supply*sae_charge
  end
end

* refuse a window that ends before precharge has restored the read
* Each mux output is set to 0 before its measure, because a failed measure keeps the last value.
if restored
  let read_pj = worst*1e12
  let wl_pj = wl_worst*1e12
  let cs_pj = cs_worst*1e12
  let pchb_pj = pchb_worst*1e12
  let sae_pj = sae_worst*1e12
  print read_pj wl_pj cs_pj pchb_pj sae_pj
else
  echo a read window ended before the mux outputs were restored
end
.endc
.end
