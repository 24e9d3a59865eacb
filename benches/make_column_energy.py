#!/usr/bin/env python3
"""Write the column block's energy bench"""

import sys
from pathlib import Path

from make_column_margin import GROUPS, edge_parameters, instance, load_edges, provenance, wordlines
from make_margin import write

DECK = Path(__file__).resolve().parent / "column_energy.sp"

# EN edge of each read in ns, and its word
READS = ((20, 15), (30, 0), (40, 15))

# Lines that each word raises; PCHB and SAE rise in every read
RAISED = {0: ("wl0_0", "cs0", "pchb_0"), 15: ("wl3_3", "cs3", "pchb_3")}


def pulses(net, line):
    """A source for net that raises it as line in each read that raises it, held at 0 otherwise"""
    reads = [(start, word) for start, word in READS if line in ("pchb", "sae") or net in RAISED[word]]
    if not reads:
        return [f"V{net} {net} 0 0"]
    lines = [f"V{net} {net} 0 pwl(0 0"]
    for start, word in reads:
        lines += [f"+ {{{start}n+{line}_rise_start}} 0 {{{start}n+{line}_rise_end}} {{vdd}}",
                  f"+ {{{start}n+{line}_fall{word}_start}} {{vdd}} {{{start}n+{line}_fall{word}_end}} 0"]
    lines[-1] += ")"
    return lines


def circuit(record, edges):
    lines = [
        "rom16x16_column energy bench: energy drawn from VDDI over one read cycle, and by each driving source",
        "* Written by benches/make_column_energy.py",
        "* Power up, read word 15, then word 0 (every Q rises) and word 15 (every Q falls), one read each 10 ns",
        "* Each read's window runs from the macro's EN edge to its next address change, 9 ns later",
        "* pchb_pj counts the PCHB source and the four group precharge sources (PCHB_0 to PCHB_3) together.",
        "",
        "* Read sequence of the macro",
        *provenance(record),
        "* signoff gives a deck only vdd, so the corner is told by it: 1.62 V is ss_hot, 1.98 V ff_cold, others tt.",
        ".param slow = {vdd < 1.71} fast = {vdd > 1.89}",
        "",
        "* Time and ramp of each edge; RST's fall is after power-up, CLAMP's after EN",
        *edge_parameters(edges),
        "",
        "* Supply, reset and clamp as the always-on part drives them",
        "Vddi vddi 0 pwl(0 0 1n {vdd})",
        "Vrst rst 0 pwl(0 0 1n {vdd} {rst_fall_start} {vdd} {rst_fall_end} 0)",
        "Vclamp clamp 0 pwl(0 0 1n {vdd} {20n+clamp_fall_start} {vdd} {20n+clamp_fall_end} 0)",
        "",
        "* Local wordlines and column selects: word 15 on WL3_3 and CS3, word 0 on WL0_0 and CS0",
    ]
    for net in wordlines():
        lines += pulses(net, "wl")
    for select in range(GROUPS):
        lines += pulses(f"cs{select}", "cs")
    lines += ["", "* Release the read group's bitline precharge; the groups not read stay precharging"]
    for group in range(GROUPS):
        lines += pulses(f"pchb_{group}", "pchb_group")
    lines += ["", "* Mux output precharge and sense enable of each read"]
    lines += pulses("pchb", "pchb") + pulses("sae", "sae")
    return lines + ["", *instance()]


def control():
    local = " ".join(wordlines())
    selects = " ".join(f"cs{select}" for select in range(GROUPS))
    precharges = " ".join(["pchb"] + [f"pchb_{group}" for group in range(GROUPS)])
    return f"""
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
foreach line {local}
  let out = -i(v$line)
  let wl_out = wl_out + out*(out gt 0)*(v($line) gt floor)
end
let cs_out = 0*v(vddi)
foreach line {selects}
  let out = -i(v$line)
  let cs_out = cs_out + out*(out gt 0)*(v($line) gt floor)
end
let pchb_out = 0*v(vddi)
foreach line {precharges}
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
.end"""


def main():
    record, edges = load_edges()
    print(f"edges from column_edges.json, measured at {record['source']}")
    write(DECK, circuit(record, edges), control())


if __name__ == "__main__":
    sys.exit(main())
