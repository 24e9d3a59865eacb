rom16x16 margin bench: distance of each sense input at the SAE edge from its slice's decision threshold
* Written by benches/make_margin.py
* Read word 0 (0xFFFF, every input falls) just after the power-on reset, then word 15 (0x0000).
* Later reads bisect, for each slice, the level of its input at which the slice, fired by its own SAE
* pulse, changes its result: once from the state before the first read, with the input held at VDD
* and stepped to the level when the first read's last input crossed half the supply, and once from
* the state before the second, with the input held at the level through the precharge.
* signoff gives a deck only vdd, so the corner is told by it: 1.62 V is ss, 1.98 V ff, others tt.
.options klu
.param slow = {vdd < 1.71} fast = {vdd > 1.89}
.param tfirst = {slow ? 17.0n : fast ? 7.5n : 11.0n} cycle = {slow ? 6.5n : fast ? 3.5n : 4.5n}
.csparam tfirst = {tfirst}
.csparam cycle = {cycle}
Vdd vdd 0 pwl(0 0 1n {vdd})
Vpd pd 0 0
Ven en 0 pulse(0 {vdd} {tfirst} 50p 50p 1n {cycle})
Va0 a0 0 pwl(0 0 {tfirst+cycle-1n} 0 {tfirst+cycle-0.95n} {vdd})
Va1 a1 0 pwl(0 0 {tfirst+cycle-1n} 0 {tfirst+cycle-0.95n} {vdd})
Va2 a2 0 pwl(0 0 {tfirst+cycle-1n} 0 {tfirst+cycle-0.95n} {vdd})
Va3 a3 0 pwl(0 0 {tfirst+cycle-1n} 0 {tfirst+cycle-0.95n} {vdd})
Xdut a0 a1 a2 a3 en pd q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 rom16x16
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
Rf0 xdut.mo0 f0 1e15
Vf1 f1 0 0
Rf1 xdut.mo1 f1 1e15
Vf2 f2 0 0
Rf2 xdut.mo2 f2 1e15
Vf3 f3 0 0
Rf3 xdut.mo3 f3 1e15
Vf4 f4 0 0
Rf4 xdut.mo4 f4 1e15
Vf5 f5 0 0
Rf5 xdut.mo5 f5 1e15
Vf6 f6 0 0
Rf6 xdut.mo6 f6 1e15
Vf7 f7 0 0
Rf7 xdut.mo7 f7 1e15
Vf8 f8 0 0
Rf8 xdut.mo8 f8 1e15
Vf9 f9 0 0
Rf9 xdut.mo9 f9 1e15
Vf10 f10 0 0
Rf10 xdut.mo10 f10 1e15
Vf11 f11 0 0
Rf11 xdut.mo11 f11 1e15
Vf12 f12 0 0
Rf12 xdut.mo12 f12 1e15
Vf13 f13 0 0
Rf13 xdut.mo13 f13 1e15
Vf14 f14 0 0
Rf14 xdut.mo14 f14 1e15
Vf15 f15 0 0
Rf15 xdut.mo15 f15 1e15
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
let supply = v(vdd)[length(v(vdd))-1]
let half = 0.5*supply

* Time from EN to the last input's arrival in the first read, when a falling trial's level is applied
let arrival = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran crossed when v(xdut.mo$bit)=half fall=1 from=$&tfirst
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
  meas tran first find v(xdut.mo$bit) when v(xdut.sae)=half rise=1 from=$&tfirst
  meas tran second find v(xdut.mo$bit) when v(xdut.sae)=half rise=1 from=$&t2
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
