#!/usr/bin/env python3
"""Write the margin bench"""

import sys
from pathlib import Path

DECK = Path(__file__).resolve().parent / "margin.sp"
BITS = 16

# Bisection of each threshold: steps, and the bracket as fractions of VDD
STEPS = 6
BRACKET = (0.2, 0.7)

# First read after the power-on reset's fall, and the cycle, in ns, at tt, ss and ff. On the extracted
# macro without mismatch, RST falls at 9.56, 15.47 and 6.07 ns at tt, ss_hot and ff_cold, and an EN edge
# before that is lost; the first read starts about 1.4 ns after it, which leaves room for the samples'
# spread (0.3 to 0.4 ns over sixteen samples on the schematic). A read takes 3.83, 5.57 and 2.70 ns at
# tt, ss_hot and ff_cold from EN's edge until the detector has seen the replica bitline restored, and
# the cycle leaves about 0.7 ns beyond that. (Runs of a probe deck with `signoff sim` on the extracted
# macro of commit 4670f14; at ss, 1.62 V, -40 C the bench reads with these times too, study Corner
# crossings of the extracted macro.)
FIRST = {"typical": 11.0, "slow": 17.0, "fast": 7.5}
CYCLE = {"typical": 4.5, "slow": 6.5, "fast": 3.5}

# Largest time step of the transient. Runs of this bench on the extracted macro at tt without mismatch,
# on one core, with 6 bisection steps and the KLU solver: 85 s at 25 ps and 59 s at 50 ps, with margins
# 0.2 mV apart and the same bits; with 5 steps at 50 ps, 57 s and a margin 7 mV apart. (On the
# schematic, before the macro was tiled: 72 s at 20 ps and 57 s at 25 ps, margins 1.0 mV apart.)
STEP = "50p"

# Time before the next EN edge at which a read's result is taken and the held levels change, in ns
SETTLE = 0.3


# Method, as a deck's header describes it
METHOD = [
    "* Read word 0 (0xFFFF, every input falls) just after the power-on reset, then word 15 (0x0000).",
    "* Later reads bisect, for each slice, the level of its input at which the slice, fired by its own SAE",
    "* pulse, changes its result: once from the state before the first read, with the input held at VDD",
    "* and stepped to the level when the first read's last input crossed half the supply, and once from",
    "* the state before the second, with the input held at the level through the precharge.",
]


def pick(values, unit="n"):
    return f"{{slow ? {values['slow']}{unit} : fast ? {values['fast']}{unit} : {values['typical']}{unit}}}"


def timing(first, cycle):
    """Solver, corner flags, and the first read's start and the cycle, both given to the control section"""
    return [
        ".options klu",
        ".param slow = {vdd < 1.71} fast = {vdd > 1.89}",
        f".param tfirst = {pick(first)} cycle = {pick(cycle)}",
        ".csparam tfirst = {tfirst}",
        ".csparam cycle = {cycle}",
    ]


def level_sources(inputs):
    lines = ["", "* Level sources, joined to the sense inputs from the third read on"]
    for bit in range(BITS):
        lines += [f"Vf{bit} f{bit} 0 0", f"Rf{bit} {inputs}{bit} f{bit} 1e15"]
    return lines


def circuit():
    outputs = " ".join(f"q{bit}" for bit in range(BITS))
    lines = [
        "rom16x16 margin bench: distance of each sense input at the SAE edge from its slice's decision threshold",
        "* Written by benches/make_margin.py",
        *METHOD,
        "* signoff gives a deck only vdd, so the corner is told by it: 1.62 V is ss, 1.98 V ff, others tt.",
        *timing(FIRST, CYCLE),
        "Vdd vdd 0 pwl(0 0 1n {vdd})",
        "Vpd pd 0 0",
        "Ven en 0 pulse(0 {vdd} {tfirst} 50p 50p 1n {cycle})",
    ]
    lines += [f"Va{bit} a{bit} 0 pwl(0 0 {{tfirst+cycle-1n}} 0 {{tfirst+cycle-0.95n}} {{vdd}})" for bit in range(4)]
    lines.append(f"Xdut a0 a1 a2 a3 en pd {outputs} vdd 0 rom16x16")
    lines += [f"C{bit} q{bit} 0 20f" for bit in range(BITS)]
    return lines + level_sources("xdut.mo")


def control(supply="vdd", sae="xdut.sae", inputs="xdut.mo", start="EN"):
    """The control section. It reads the supply, SAE and each sense input (inputs followed by the bit)
    by these names, and its comments call a read's reference time start."""
    bit_list = " ".join(str(bit) for bit in range(BITS))
    low, high = BRACKET
    return f"""
.control
let steps = {STEPS}
let limit = 3*steps + 4
let t2 = tfirst + cycle
let start = t2 + cycle
let taken = start - {SETTLE}e-9

* Pause at the first step at or past each time: a stop on equality is passed over when no step lands
* on it, and each pause clears the one before
stop when time ge $&taken
tran {STEP} 1u
let supply = v({supply})[length(v({supply}))-1]
let half = 0.5*supply

* Time from {start} to the last input's arrival in the first read, when a falling trial's level is applied
let arrival = 0
foreach bit {bit_list}
  meas tran crossed when v({inputs}$bit)=half fall=1 from=$&tfirst
  if crossed - tfirst gt arrival
    let arrival = crossed - tfirst
  end
end

* Measure each input at its read's SAE edge, and the state each read starts from
let falling = vector({BITS})
let steady = vector({BITS})
let prior_a = vector({BITS})
let prior_b = vector({BITS})
foreach bit {bit_list}
  meas tran first find v({inputs}$bit) when v({sae})=half rise=1 from=$&tfirst
  meas tran second find v({inputs}$bit) when v({sae})=half rise=1 from=$&t2
  meas tran before find v(q$bit) at=$&tfirst
  meas tran after find v(q$bit) at=$&t2
  let falling[$bit] = first
  let steady[$bit] = second
  let prior_a[$bit] = before gt half
  let prior_b[$bit] = after gt half
end

* Bisect each slice's threshold from both prior states, restoring the state between trials
let low_a = 0*vector({BITS}) + {low}*supply
let high_a = 0*vector({BITS}) + {high}*supply
let low_b = 0*vector({BITS}) + {low}*supply
let high_b = 0*vector({BITS}) + {high}*supply
let count_a = 0*vector({BITS})
let count_b = 0*vector({BITS})
let ones_a = 0*vector({BITS})
let zeros_a = 0*vector({BITS})
let ones_b = 0*vector({BITS})
let zeros_b = 0*vector({BITS})
let trial = 0*vector({BITS})
let level = 0*vector({BITS})
let reads = 0
let done = 0
while reads le limit
  let done = 1
  foreach bit {bit_list}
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
  foreach bit {bit_list}
    if trial[$bit] eq 1
      let held = level[$bit]
      alter vf$bit dc = $&held
    end
  end
  let start = start + cycle
  let taken = start - {SETTLE}e-9
  delete all
  stop when time ge $&taken
  resume
  let reads = reads + 1
end

* Refuse a search left short or a threshold outside the bracket
let found = done
foreach bit {bit_list}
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
  foreach bit {bit_list}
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
.end"""


def write(deck, lines, control_section):
    deck.write_text("\n".join(lines) + "\n" + control_section.lstrip("\n") + "\n")
    print(f"wrote {deck}")


def main():
    write(DECK, circuit(), control())


if __name__ == "__main__":
    sys.exit(main())
