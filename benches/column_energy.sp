rom16x16_column energy bench: energy drawn from VDDI over one read cycle, and by each driving source
* Written by benches/make_column_energy.py
* Power up, read word 15, then word 0 (every Q rises) and word 15 (every Q falls), one read each 10 ns
* Each read's window runs from the macro's EN edge to its next address change, 9 ns later
* pchb_pj counts the PCHB source and the four group precharge sources (PCHB_0 to PCHB_3) together.

* Read sequence of the macro
* Edges of rom16x16's schematic at commit 297751b (its netlist's sha256 begins 6d58bd0963fa), from
* `python benches/column_edges.py`, which wrote benches/column_edges.json. A time is the 50% crossing of VDD
* after EN rises, in ns, in the read of word 0 at 30 ns of benches/read.sp; the falls of word 15 are from its
* read at 40 ns, RST's fall from power-up and CLAMP's from the first read at 20 ns. wl is WL0_0 in word 0 and
* WL3_3 in word 15, cs is CS0 and CS3, and pchb_group is PCHB_0 and PCHB_3. A ramp is the time from 30% to 70%
* of the line's own peak (the highest level within 2 ns of the crossing) over 0.4, in ps, which leaves out the
* tails that VDDI's droop adds.
* signoff gives a deck only vdd, so the corner is told by it: 1.62 V is ss_hot, 1.98 V ff_cold, others tt.
.param slow = {vdd < 1.71} fast = {vdd > 1.89}

* Time and ramp of each edge; RST's fall is after power-up, CLAMP's after EN
.param pchb_rise = {slow ? 0.886n : fast ? 0.461n : 0.618n} pchb_rise_ramp = {slow ? 217p : fast ? 150p : 176p}
.param pchb_rise_start = {pchb_rise - pchb_rise_ramp/2} pchb_rise_end = {pchb_rise + pchb_rise_ramp/2}
.param pchb_group_rise = {slow ? 1.047n : fast ? 0.539n : 0.729n} pchb_group_rise_ramp = {slow ? 99p : fast ? 65p : 77p}
.param pchb_group_rise_start = {pchb_group_rise - pchb_group_rise_ramp/2} pchb_group_rise_end = {pchb_group_rise + pchb_group_rise_ramp/2}
.param wl_rise = {slow ? 1.147n : fast ? 0.592n : 0.795n} wl_rise_ramp = {slow ? 157p : fast ? 137p : 147p}
.param wl_rise_start = {wl_rise - wl_rise_ramp/2} wl_rise_end = {wl_rise + wl_rise_ramp/2}
.param cs_rise = {slow ? 0.998n : fast ? 0.51n : 0.69n} cs_rise_ramp = {slow ? 118p : fast ? 76p : 93p}
.param cs_rise_start = {cs_rise - cs_rise_ramp/2} cs_rise_end = {cs_rise + cs_rise_ramp/2}
.param sae_rise = {slow ? 1.514n : fast ? 0.759n : 1.037n} sae_rise_ramp = {slow ? 111p : fast ? 73p : 88p}
.param sae_rise_start = {sae_rise - sae_rise_ramp/2} sae_rise_end = {sae_rise + sae_rise_ramp/2}
.param sae_fall0 = {slow ? 2.601n : fast ? 1.23n : 1.742n} sae_fall0_ramp = {slow ? 137p : fast ? 80p : 101p}
.param sae_fall0_start = {sae_fall0 - sae_fall0_ramp/2} sae_fall0_end = {sae_fall0 + sae_fall0_ramp/2}
.param wl_fall0 = {slow ? 2.279n : fast ? 1.113n : 1.557n} wl_fall0_ramp = {slow ? 121p : fast ? 64p : 82p}
.param wl_fall0_start = {wl_fall0 - wl_fall0_ramp/2} wl_fall0_end = {wl_fall0 + wl_fall0_ramp/2}
.param cs_fall0 = {slow ? 2.071n : fast ? 1.019n : 1.418n} cs_fall0_ramp = {slow ? 243p : fast ? 104p : 150p}
.param cs_fall0_start = {cs_fall0 - cs_fall0_ramp/2} cs_fall0_end = {cs_fall0 + cs_fall0_ramp/2}
.param pchb_group_fall0 = {slow ? 3.236n : fast ? 1.557n : 2.192n} pchb_group_fall0_ramp = {slow ? 124p : fast ? 67p : 85p}
.param pchb_group_fall0_start = {pchb_group_fall0 - pchb_group_fall0_ramp/2} pchb_group_fall0_end = {pchb_group_fall0 + pchb_group_fall0_ramp/2}
.param pchb_fall0 = {slow ? 2.933n : fast ? 1.411n : 1.984n} pchb_fall0_ramp = {slow ? 215p : fast ? 119p : 153p}
.param pchb_fall0_start = {pchb_fall0 - pchb_fall0_ramp/2} pchb_fall0_end = {pchb_fall0 + pchb_fall0_ramp/2}
.param sae_fall15 = {slow ? 2.483n : fast ? 1.178n : 1.662n} sae_fall15_ramp = {slow ? 139p : fast ? 75p : 100p}
.param sae_fall15_start = {sae_fall15 - sae_fall15_ramp/2} sae_fall15_end = {sae_fall15 + sae_fall15_ramp/2}
.param wl_fall15 = {slow ? 2.18n : fast ? 1.061n : 1.482n} wl_fall15_ramp = {slow ? 97p : fast ? 56p : 69p}
.param wl_fall15_start = {wl_fall15 - wl_fall15_ramp/2} wl_fall15_end = {wl_fall15 + wl_fall15_ramp/2}
.param cs_fall15 = {slow ? 1.969n : fast ? 0.96n : 1.337n} cs_fall15_ramp = {slow ? 136p : fast ? 64p : 85p}
.param cs_fall15_start = {cs_fall15 - cs_fall15_ramp/2} cs_fall15_end = {cs_fall15 + cs_fall15_ramp/2}
.param pchb_group_fall15 = {slow ? 3.107n : fast ? 1.49n : 2.098n} pchb_group_fall15_ramp = {slow ? 125p : fast ? 70p : 86p}
.param pchb_group_fall15_start = {pchb_group_fall15 - pchb_group_fall15_ramp/2} pchb_group_fall15_end = {pchb_group_fall15 + pchb_group_fall15_ramp/2}
.param pchb_fall15 = {slow ? 2.815n : fast ? 1.352n : 1.899n} pchb_fall15_ramp = {slow ? 221p : fast ? 122p : 157p}
.param pchb_fall15_start = {pchb_fall15 - pchb_fall15_ramp/2} pchb_fall15_end = {pchb_fall15 + pchb_fall15_ramp/2}
.param rst_fall = {slow ? 13.05n : fast ? 5.063n : 7.966n} rst_fall_ramp = {slow ? 175p : fast ? 92p : 123p}
.param rst_fall_start = {rst_fall - rst_fall_ramp/2} rst_fall_end = {rst_fall + rst_fall_ramp/2}
.param clamp_fall = {slow ? 2.011n : fast ? 1.003n : 1.374n} clamp_fall_ramp = {slow ? 148p : fast ? 86p : 108p}
.param clamp_fall_start = {clamp_fall - clamp_fall_ramp/2} clamp_fall_end = {clamp_fall + clamp_fall_ramp/2}

* Supply, reset and clamp as the always-on part drives them
Vddi vddi 0 pwl(0 0 1n {vdd})
Vrst rst 0 pwl(0 0 1n {vdd} {rst_fall_start} {vdd} {rst_fall_end} 0)
Vclamp clamp 0 pwl(0 0 1n {vdd} {20n+clamp_fall_start} {vdd} {20n+clamp_fall_end} 0)

* Local wordlines and column selects: word 15 on WL3_3 and CS3, word 0 on WL0_0 and CS0
Vwl0_0 wl0_0 0 pwl(0 0
+ {30n+wl_rise_start} 0 {30n+wl_rise_end} {vdd}
+ {30n+wl_fall0_start} {vdd} {30n+wl_fall0_end} 0)
Vwl0_1 wl0_1 0 0
Vwl0_2 wl0_2 0 0
Vwl0_3 wl0_3 0 0
Vwl1_0 wl1_0 0 0
Vwl1_1 wl1_1 0 0
Vwl1_2 wl1_2 0 0
Vwl1_3 wl1_3 0 0
Vwl2_0 wl2_0 0 0
Vwl2_1 wl2_1 0 0
Vwl2_2 wl2_2 0 0
Vwl2_3 wl2_3 0 0
Vwl3_0 wl3_0 0 0
Vwl3_1 wl3_1 0 0
Vwl3_2 wl3_2 0 0
Vwl3_3 wl3_3 0 pwl(0 0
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

* Release the read group's bitline precharge; the groups not read stay precharging
Vpchb_0 pchb_0 0 pwl(0 0
+ {30n+pchb_group_rise_start} 0 {30n+pchb_group_rise_end} {vdd}
+ {30n+pchb_group_fall0_start} {vdd} {30n+pchb_group_fall0_end} 0)
Vpchb_1 pchb_1 0 0
Vpchb_2 pchb_2 0 0
Vpchb_3 pchb_3 0 pwl(0 0
+ {20n+pchb_group_rise_start} 0 {20n+pchb_group_rise_end} {vdd}
+ {20n+pchb_group_fall15_start} {vdd} {20n+pchb_group_fall15_end} 0
+ {40n+pchb_group_rise_start} 0 {40n+pchb_group_rise_end} {vdd}
+ {40n+pchb_group_fall15_start} {vdd} {40n+pchb_group_fall15_end} 0)

* Mux output precharge and sense enable of each read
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

Xdut wl0_0 wl0_1 wl0_2 wl0_3 wl1_0 wl1_1 wl1_2 wl1_3 wl2_0 wl2_1 wl2_2 wl2_3 wl3_0 wl3_1 wl3_2 wl3_3 cs0 cs1 cs2 cs3 pchb_0 pchb_1 pchb_2 pchb_3 pchb mo0 mo1 mo2 mo3 mo4 mo5 mo6 mo7 mo8 mo9 mo10 mo11 mo12 mo13 mo14 mo15 sae rst clamp q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddi 0 rom16x16_column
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
foreach line wl0_0 wl0_1 wl0_2 wl0_3 wl1_0 wl1_1 wl1_2 wl1_3 wl2_0 wl2_1 wl2_2 wl2_3 wl3_0 wl3_1 wl3_2 wl3_3
  let out = -i(v$line)
  let wl_out = wl_out + out*(out gt 0)*(v($line) gt floor)
end
let cs_out = 0*v(vddi)
foreach line cs0 cs1 cs2 cs3
  let out = -i(v$line)
  let cs_out = cs_out + out*(out gt 0)*(v($line) gt floor)
end
let pchb_out = 0*v(vddi)
foreach line pchb pchb_0 pchb_1 pchb_2 pchb_3
  let out = -i(v$line)
  let pchb_out = pchb_out + out*(out gt 0)*(v($line) gt floor)
end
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
