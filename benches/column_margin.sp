rom16x16_column margin bench: distance of each sense input at the SAE edge from its slice's decision threshold
* Written by benches/make_column_margin.py
* Read word 0 (0xFFFF, every input falls) just after the power-on reset, then word 15 (0x0000).
* Later reads bisect, for each slice, the level of its input at which the slice, fired by its own SAE
* pulse, changes its result: once from the state before the first read, with the input held at VDD
* and stepped to the level when the first read's last input crossed half the supply, and once from
* the state before the second, with the input held at the level through the precharge.
* The block has no EN, so sources drive its lines. A read starts at tfirst plus a whole number of
* cycles, and each edge follows the start as it follows EN in rom16x16's schematic.
* Edges of rom16x16's schematic at commit 297751b (its netlist's sha256 begins 6d58bd0963fa), from
* `python benches/column_edges.py`, which wrote benches/column_edges.json. A time is the 50% crossing of VDD
* after EN rises, in ns, in the read of word 0 at 30 ns of benches/read.sp; the falls of word 15 are from its
* read at 40 ns, RST's fall from power-up and CLAMP's from the first read at 20 ns. wl is WL0_0 in word 0 and
* WL3_3 in word 15, cs is CS0 and CS3, and pchb_group is PCHB_0 and PCHB_3. A ramp is the time from 30% to 70%
* of the line's own peak (the highest level within 2 ns of the crossing) over 0.4, in ps, which leaves out the
* tails that VDDI's droop adds.
* RST ends its fall at 8.03, 13.14 and 5.11 ns at tt, ss_hot and ff_cold, and a read's first edge comes 0.53,
* 0.78 and 0.39 ns after its start. Its last edge (pchb_group_fall0) ends 2.23, 3.30 and 1.59 ns after the
* start, 1.30, 2.48 and 1.30 ns before the next read's first edge.
* signoff gives a deck only vdd, so the corner is told by it: 1.62 V is ss_hot, 1.98 V ff_cold, others tt.
.options klu
.param slow = {vdd < 1.71} fast = {vdd > 1.89}
.param tfirst = {slow ? 13.5n : fast ? 5.5n : 8.5n} cycle = {slow ? 5.0n : fast ? 2.5n : 3.0n}
.csparam tfirst = {tfirst}
.csparam cycle = {cycle}

* Time and ramp of each edge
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
Vclamp clamp 0 pwl(0 0 1n {vdd} {tfirst+clamp_fall_start} {vdd} {tfirst+clamp_fall_end} 0)

* Word 0 in the first read on WL0_0, word 15 in every later one on WL3_3
Vwl0_0 wl0_0 0 pwl(0 0 {tfirst+wl_rise_start} 0 {tfirst+wl_rise_end} {vdd} {tfirst+wl_fall0_start} {vdd} {tfirst+wl_fall0_end} 0)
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
Vwl3_3 wl3_3 0 pulse(0 {vdd} {tfirst+cycle+wl_rise_start} {wl_rise_ramp} {wl_fall15_ramp} {wl_fall15_start-wl_rise_end} {cycle})
Vcs0 cs0 0 pwl(0 0 {tfirst+cs_rise_start} 0 {tfirst+cs_rise_end} {vdd} {tfirst+cs_fall0_start} {vdd} {tfirst+cs_fall0_end} 0)
Vcs1 cs1 0 0
Vcs2 cs2 0 0
Vcs3 cs3 0 pulse(0 {vdd} {tfirst+cycle+cs_rise_start} {cs_rise_ramp} {cs_fall15_ramp} {cs_fall15_start-cs_rise_end} {cycle})

* Release group 0's bitline precharge in the first read and group 3's in every later one; the groups
* not read stay precharging
Vpchb_0 pchb_0 0 pwl(0 0 {tfirst+pchb_group_rise_start} 0 {tfirst+pchb_group_rise_end} {vdd} {tfirst+pchb_group_fall0_start} {vdd} {tfirst+pchb_group_fall0_end} 0)
Vpchb_1 pchb_1 0 0
Vpchb_2 pchb_2 0 0
Vpchb_3 pchb_3 0 pulse(0 {vdd} {tfirst+cycle+pchb_group_rise_start} {pchb_group_rise_ramp} {pchb_group_fall15_ramp} {pchb_group_fall15_start-pchb_group_rise_end} {cycle})

* Mux output precharge and sense enable of every read, the first read's source in series with the later reads'
Vpchb_word0 pchb pchb_word15 pwl(0 0 {tfirst+pchb_rise_start} 0 {tfirst+pchb_rise_end} {vdd} {tfirst+pchb_fall0_start} {vdd} {tfirst+pchb_fall0_end} 0)
Vpchb_word15 pchb_word15 0 pulse(0 {vdd} {tfirst+cycle+pchb_rise_start} {pchb_rise_ramp} {pchb_fall15_ramp} {pchb_fall15_start-pchb_rise_end} {cycle})
Vsae_word0 sae sae_word15 pwl(0 0 {tfirst+sae_rise_start} 0 {tfirst+sae_rise_end} {vdd} {tfirst+sae_fall0_start} {vdd} {tfirst+sae_fall0_end} 0)
Vsae_word15 sae_word15 0 pulse(0 {vdd} {tfirst+cycle+sae_rise_start} {sae_rise_ramp} {sae_fall15_ramp} {sae_fall15_start-sae_rise_end} {cycle})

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

* Level sources, joined to the sense inputs from the third read on
Vf0 f0 0 0
Rf0 mo0 f0 1e15
Vf1 f1 0 0
Rf1 mo1 f1 1e15
Vf2 f2 0 0
Rf2 mo2 f2 1e15
Vf3 f3 0 0
Rf3 mo3 f3 1e15
Vf4 f4 0 0
Rf4 mo4 f4 1e15
Vf5 f5 0 0
Rf5 mo5 f5 1e15
Vf6 f6 0 0
Rf6 mo6 f6 1e15
Vf7 f7 0 0
Rf7 mo7 f7 1e15
Vf8 f8 0 0
Rf8 mo8 f8 1e15
Vf9 f9 0 0
Rf9 mo9 f9 1e15
Vf10 f10 0 0
Rf10 mo10 f10 1e15
Vf11 f11 0 0
Rf11 mo11 f11 1e15
Vf12 f12 0 0
Rf12 mo12 f12 1e15
Vf13 f13 0 0
Rf13 mo13 f13 1e15
Vf14 f14 0 0
Rf14 mo14 f14 1e15
Vf15 f15 0 0
Rf15 mo15 f15 1e15
.control
let steps = 6
let limit = 3*steps + 4
let t2 = tfirst + cycle
let start = t2 + cycle
let taken = start - 0.3e-9

* Pause at the first step at or past each time: a stop on equality is passed over when no step lands
* on it, and each pause clears the one before
stop when time ge $&taken
tran 50p 1u
let supply = v(vddi)[length(v(vddi))-1]
let half = 0.5*supply

* Time from the read's start to the last input's arrival in the first read, when a falling trial's level is applied
let arrival = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran crossed when v(mo$bit)=half fall=1 from=$&tfirst
  if crossed - tfirst gt arrival
    let arrival = crossed - tfirst
  end
end

* Measure each input at its read's SAE edge, and the state each read starts from
let falling = vector(16)
let steady = vector(16)
let prior_a = vector(16)
let prior_b = vector(16)
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran first find v(mo$bit) when v(sae)=half rise=1 from=$&tfirst
  meas tran second find v(mo$bit) when v(sae)=half rise=1 from=$&t2
  meas tran before find v(q$bit) at=$&tfirst
  meas tran after find v(q$bit) at=$&t2
  let falling[$bit] = first
  let steady[$bit] = second
  let prior_a[$bit] = before gt half
  let prior_b[$bit] = after gt half
end

* Bisect each slice's threshold from both prior states, restoring the state between trials
let low_a = 0*vector(16) + 0.2*supply
let high_a = 0*vector(16) + 0.7*supply
let low_b = 0*vector(16) + 0.2*supply
let high_b = 0*vector(16) + 0.7*supply
let count_a = 0*vector(16)
let count_b = 0*vector(16)
let ones_a = 0*vector(16)
let zeros_a = 0*vector(16)
let ones_b = 0*vector(16)
let zeros_b = 0*vector(16)
let trial = 0*vector(16)
let level = 0*vector(16)
let reads = 0
let done = 0
while reads le limit
  let done = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let now = v(q$bit)[length(v(q$bit))-1] gt half

    * Score the trial just read
    if trial[$bit] eq 1
      let count_a[$bit] = count_a[$bit] + 1
      if now eq 1
        let ones_a[$bit] = 1
        let low_a[$bit] = level[$bit]
      else
        let zeros_a[$bit] = 1
        let high_a[$bit] = level[$bit]
      end
    end
    if trial[$bit] eq 2
      let count_b[$bit] = count_b[$bit] + 1
      if now eq 1
        let ones_b[$bit] = 1
        let low_b[$bit] = level[$bit]
      else
        let zeros_b[$bit] = 1
        let high_b[$bit] = level[$bit]
      end
    end

    * Pick the next trial, or a read that restores the state a search needs
    let need_a = count_a[$bit] lt steps
    let need_b = (count_b[$bit] lt steps) and (prior_b[$bit] ne prior_a[$bit])
    let trial[$bit] = 0
    let level[$bit] = supply
    if need_a and (now eq prior_a[$bit])
      let trial[$bit] = 1
      let level[$bit] = 0.5*(low_a[$bit] + high_a[$bit])
    else
      if need_b and (now eq prior_b[$bit])
        let trial[$bit] = 2
        let level[$bit] = 0.5*(low_b[$bit] + high_b[$bit])
      else
        if need_a
          let level[$bit] = supply*(1 - prior_a[$bit])
        end
        if need_b and not need_a
          let level[$bit] = supply*(1 - prior_b[$bit])
        end
      end
    end
    if need_a or need_b
      let done = 0
    end
    if trial[$bit] eq 1
      alter vf$bit dc = $&supply
    else
      let held = level[$bit]
      alter vf$bit dc = $&held
    end
    if reads eq 0
      alter rf$bit = 1
    end
  end
  if done eq 1
    break
  end

  * Step the falling trials' inputs from VDD to their levels when the first read's inputs arrived
  let applied = start + arrival
  delete all
  stop when time ge $&applied
  resume
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if trial[$bit] eq 1
      let held = level[$bit]
      alter vf$bit dc = $&held
    end
  end
  let start = start + cycle
  let taken = start - 0.3e-9
  delete all
  stop when time ge $&taken
  resume
  let reads = reads + 1
end

* Refuse a search left short or a threshold outside the bracket
let found = done
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if (ones_a[$bit] eq 0) or (zeros_a[$bit] eq 0)
    let found = 0
    echo "error: bit $bit: the slice read one result over the whole bracket from the first read's state"
  end
  if (prior_b[$bit] ne prior_a[$bit]) and ((ones_b[$bit] eq 0) or (zeros_b[$bit] eq 0))
    let found = 0
    echo "error: bit $bit: the slice read one result over the whole bracket from the second read's state"
  end
end
if done eq 0
  echo "error: the searches did not end within $&limit reads"
end

* Take the least distance of each read's inputs from their thresholds
if found eq 1
  let threshold_a = 0.5*(low_a + high_a)
  let threshold_b = 0.5*(low_b + high_b)
  let least_falling = 10
  let least_steady = 10
  let falling_bit = -1
  let steady_bit = -1
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if prior_b[$bit] eq prior_a[$bit]
      let threshold_b[$bit] = threshold_a[$bit]
    end
    let reads_one = threshold_a[$bit] - falling[$bit]
    let reads_zero = steady[$bit] - threshold_b[$bit]
    if reads_one lt least_falling
      let least_falling = reads_one
      let falling_bit = $bit
    end
    if reads_zero lt least_steady
      let least_steady = reads_zero
      let steady_bit = $bit
    end
    let thr_a_mv = threshold_a[$bit]*1e3
    let thr_b_mv = threshold_b[$bit]*1e3
    let in_mv = falling[$bit]*1e3
    let out_mv = steady[$bit]*1e3
    echo "bit $bit: thresholds $&thr_a_mv and $&thr_b_mv mV, inputs at SAE $&in_mv and $&out_mv mV"
  end
  let sense_margin_mv = min(least_falling, least_steady)*1e3
  let falling_margin_mv = least_falling*1e3
  let steady_margin_mv = least_steady*1e3
  let worst_threshold_mv = threshold_a[falling_bit]*1e3
  let reads_taken = reads + 2
  print sense_margin_mv falling_margin_mv steady_margin_mv falling_bit steady_bit worst_threshold_mv reads_taken
end
.endc
.end
