#!/usr/bin/env python3
"""Write the column block's margin bench"""

import sys
from pathlib import Path

from make_margin import BITS, METHOD, control, level_sources, pick, timing, write

DECK = Path(__file__).resolve().parent / "column_margin.sp"
CORNERS = ("typical", "slow", "fast")

# First read after RST's fall, and the cycle, in ns, at tt, ss_hot and ff_cold. RST ends its fall at 8.03,
# 13.14 and 5.11 ns, and a read's first edge comes 0.84, 1.19 and 0.62 ns after its start. Its last edge,
# PCHB's fall, ends 2.09, 3.04 and 1.50 ns after the start, which leaves the precharge 1.75, 3.14 and
# 1.61 ns before the next read's PCHB rise.
FIRST = {"typical": 8.5, "slow": 13.5, "fast": 5.5}
CYCLE = {"typical": 3.0, "slow": 5.0, "fast": 2.5}

# Edges of rom16x16's schematic at commit f07bf95, from `signoff sim CONFIG read --schematic --corner CORNER`
# at tt, ss_hot and ff_cold with a copy of benches/read.sp that probed xdut.pchb, xdut.wl0, xdut.wl3,
# xdut.cs0, xdut.cs3, xdut.sae, xdut.rst and xdut.clamp. A time is the 50% crossing of VDD after EN in ns,
# in the read of word 0 at 30 ns; the falls of word 15 are from its read at 40 ns. A ramp is the edge's
# own 30-to-70% time over 0.4 in ps, which leaves out the tails that VDDI's droop adds. RST's fall is
# timed from power-up, every other edge from the start of its read.
EDGES = {
    "pchb_rise": ((0.946, 1.326, 0.709), (217, 278, 186)),
    "wl_rise": ((1.068, 1.455, 0.835), (460, 511, 397)),
    "cs_rise": ((0.952, 1.329, 0.711), (89, 115, 73)),
    "sae_rise": ((1.329, 1.878, 0.982), (131, 163, 113)),
    "sae_fall0": ((2.013, 2.926, 1.443), (118, 166, 92)),
    "wl_fall0": ((1.754, 2.500, 1.269), (162, 241, 117)),
    "cs_fall0": ((1.706, 2.444, 1.234), (144, 237, 100)),
    "pchb_fall0": ((2.007, 2.926, 1.438), (166, 236, 129)),
    "sae_fall15": ((1.960, 2.851, 1.409), (119, 168, 92)),
    "wl_fall15": ((1.710, 2.444, 1.241), (135, 196, 101)),
    "cs_fall15": ((1.645, 2.357, 1.193), (87, 145, 62)),
    "pchb_fall15": ((1.952, 2.848, 1.404), (168, 244, 128)),
    "rst_fall": ((7.965, 13.047, 5.059), (129, 184, 96)),
    "clamp_fall": ((1.912, 2.709, 1.406), (71, 101, 53)),
}


def edges():
    lines = []
    for name, (times, ramps) in EDGES.items():
        time, ramp = pick(dict(zip(CORNERS, times))), pick(dict(zip(CORNERS, ramps)), "p")
        lines += [f".param {name} = {time} {name}_ramp = {ramp}",
                  f".param {name}_start = {{{name} - {name}_ramp/2}} {name}_end = {{{name} + {name}_ramp/2}}"]
    return lines


def first_pulse(line, word):
    """PWL points of a line raised in the first read only"""
    return (f"0 0 {{tfirst+{line}_rise_start}} 0 {{tfirst+{line}_rise_end}} {{vdd}}"
            f" {{tfirst+{line}_fall{word}_start}} {{vdd}} {{tfirst+{line}_fall{word}_end}} 0")


def later_pulses(line, word):
    """A line raised in every read from the second on"""
    width = f"{line}_fall{word}_start-{line}_rise_end"
    return (f"pulse(0 {{vdd}} {{tfirst+cycle+{line}_rise_start}} {{{line}_rise_ramp}} {{{line}_fall{word}_ramp}}"
            f" {{{width}}} {{cycle}})")


def circuit():
    inputs = " ".join(f"mo{bit}" for bit in range(BITS))
    outputs = " ".join(f"q{bit}" for bit in range(BITS))
    lines = [
        "rom16x16_column margin bench: distance of each sense input at the SAE edge from its slice's decision"
        " threshold",
        "* Written by benches/make_column_margin.py",
        *METHOD,
        "* The block has no EN, so sources drive its lines. A read starts at tfirst plus a whole number of",
        "* cycles, and each edge follows the start as it follows EN in rom16x16's schematic.",
        "* signoff gives a deck only vdd, so the corner is told by it: 1.62 V is ss_hot, 1.98 V ff_cold, others tt.",
        *timing(FIRST, CYCLE),
        "",
        "* Time and ramp of each edge",
        *edges(),
        "",
        "* Supply, reset and clamp as the always-on part drives them",
        "Vddi vddi 0 pwl(0 0 1n {vdd})",
        "Vrst rst 0 pwl(0 0 1n {vdd} {rst_fall_start} {vdd} {rst_fall_end} 0)",
        "Vclamp clamp 0 pwl(0 0 1n {vdd} {tfirst+clamp_fall_start} {vdd} {tfirst+clamp_fall_end} 0)",
        "",
        "* Word 0 in the first read, word 15 in every later one",
        f"Vwl0 wl0 0 pwl({first_pulse('wl', 0)})",
        "Vwl1 wl1 0 0",
        "Vwl2 wl2 0 0",
        f"Vwl3 wl3 0 {later_pulses('wl', 15)}",
        f"Vcs0 cs0 0 pwl({first_pulse('cs', 0)})",
        "Vcs1 cs1 0 0",
        "Vcs2 cs2 0 0",
        f"Vcs3 cs3 0 {later_pulses('cs', 15)}",
        "",
        "* Precharge and sense enable of every read, the first read's source in series with the later reads'",
        f"Vpchb0 pchb pchb15 pwl({first_pulse('pchb', 0)})",
        f"Vpchb15 pchb15 0 {later_pulses('pchb', 15)}",
        f"Vsae0 sae sae15 pwl({first_pulse('sae', 0)})",
        f"Vsae15 sae15 0 {later_pulses('sae', 15)}",
        "",
        f"Xdut wl0 wl1 wl2 wl3 cs0 cs1 cs2 cs3 pchb {inputs} sae rst clamp {outputs} vddi 0 rom16x16_column",
    ]
    lines += [f"C{bit} q{bit} 0 20f" for bit in range(BITS)]
    return lines + level_sources("mo")


def main():
    write(DECK, circuit(), control(supply="vddi", sae="sae", inputs="mo", start="the read's start"))


if __name__ == "__main__":
    sys.exit(main())
