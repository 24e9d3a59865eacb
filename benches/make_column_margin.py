#!/usr/bin/env python3
"""Write the column block's margin bench"""

import json
import re
import sys
import textwrap
from pathlib import Path

from make_margin import BITS, METHOD, control, level_sources, pick, timing, write

HERE = Path(__file__).resolve().parent
DECK = HERE / "column_margin.sp"
TABLE = HERE / "column_edges.json"
CORNERS = ("typical", "slow", "fast")

# Rows and column groups of rom16x16's array
ROWS = 4
GROUPS = 4

# First read after RST's fall, and the cycle, in ns, at tt, ss_hot and ff_cold. The deck's header gives
# the room they leave around the edges, and the deck is refused if the first read starts before RST has
# fallen or a read starts before the last one's edges have ended.
FIRST = {"typical": 8.5, "slow": 13.5, "fast": 5.5}
CYCLE = {"typical": 3.0, "slow": 5.0, "fast": 2.5}


def load_edges():
    """The edge table that benches/column_edges.py wrote, with each edge's values by deck corner"""
    record = json.loads(TABLE.read_text())
    names = record["corners"]
    if set(names) != set(CORNERS):
        raise SystemExit(f"{TABLE} gives corners {', '.join(names)}, not {', '.join(CORNERS)}")
    edges = {}
    for name, edge in record["edges"].items():
        edges[name] = ({corner: edge["time_ns"][names[corner]] for corner in CORNERS},
                       {corner: edge["ramp_ps"][names[corner]] for corner in CORNERS})
    return record, edges


def span(edges, corner, name):
    """Start and end of an edge's ramp, in ns"""
    times, ramps = edges[name]
    return times[corner] - ramps[corner] / 2e3, times[corner] + ramps[corner] / 2e3


def read_extent(edges, corner):
    """Start of a read's first edge, end of its last, and the last edge's name"""
    spans = {name: span(edges, corner, name) for name in edges if name != "rst_fall"}
    last = max(spans, key=lambda name: spans[name][1])
    return min(start for start, _ in spans.values()), spans[last][1], last


def wrap(text):
    # Keep a quoted command on one line, so that it can be found in the deck
    protected = re.sub(r"`[^`]*`", lambda match: match.group(0).replace(" ", "\0"), text)
    return ["* " + line.replace("\0", " ") for line in textwrap.wrap(protected, 108)]


def listed(values):
    return f"{values[0]}, {values[1]} and {values[2]}"


def provenance(record):
    """Comment lines that say where the edges came from and how they were taken"""
    return wrap(f"Edges of rom16x16's schematic at commit {record['source']} (its netlist's sha256 begins "
                f"{record['schematic_sha256']}), from `{record['command']}`, which wrote benches/column_edges.json. "
                f"{record['about']}")


def placement(edges, first, cycle):
    """Comment lines that place the first read after RST's fall and each read after the one before,
    checked so that neither overlaps"""
    falls, leads, ends, gaps, lasts = [], [], [], [], set()
    for corner in CORNERS:
        start, end, last = read_extent(edges, corner)
        reset = span(edges, corner, "rst_fall")[1]
        if first[corner] + start <= reset:
            raise SystemExit(f"the first read's first edge at {corner} comes before RST has fallen")
        if cycle[corner] + start <= end:
            raise SystemExit(f"at {corner} a read's first edge comes before the last read's last edge has ended")
        falls.append(f"{reset:.2f}")
        leads.append(f"{start:.2f}")
        ends.append(f"{end:.2f}")
        gaps.append(f"{cycle[corner] + start - end:.2f}")
        lasts.add(last)
    return wrap(f"RST ends its fall at {listed(falls)} ns at tt, ss_hot and ff_cold, and a read's first edge "
                f"comes {listed(leads)} ns after its start. Its last edge ({', '.join(sorted(lasts))}) ends "
                f"{listed(ends)} ns after the start, {listed(gaps)} ns before the next read's first edge.")


def edge_parameters(edges):
    lines = []
    for name, (times, ramps) in edges.items():
        lines += [f".param {name} = {pick(times)} {name}_ramp = {pick(ramps, 'p')}",
                  f".param {name}_start = {{{name} - {name}_ramp/2}} {name}_end = {{{name} + {name}_ramp/2}}"]
    return lines


def wordlines():
    return [f"wl{row}_{group}" for row in range(ROWS) for group in range(GROUPS)]


def instance():
    """The block, its ports named as its nets in the decks"""
    ports = (wordlines() + [f"cs{select}" for select in range(GROUPS)]
             + [f"pchb_{group}" for group in range(GROUPS)] + ["pchb"]
             + [f"mo{bit}" for bit in range(BITS)] + ["sae", "rst", "clamp"]
             + [f"q{bit}" for bit in range(BITS)] + ["vddi", "0"])
    return [f"Xdut {' '.join(ports)} rom16x16_column"] + [f"C{bit} q{bit} 0 20f" for bit in range(BITS)]


def first_pulse(line, word):
    """PWL points of a line raised in the first read only"""
    return (f"0 0 {{tfirst+{line}_rise_start}} 0 {{tfirst+{line}_rise_end}} {{vdd}}"
            f" {{tfirst+{line}_fall{word}_start}} {{vdd}} {{tfirst+{line}_fall{word}_end}} 0")


def later_pulses(line, word):
    """A line raised in every read from the second on"""
    width = f"{line}_fall{word}_start-{line}_rise_end"
    return (f"pulse(0 {{vdd}} {{tfirst+cycle+{line}_rise_start}} {{{line}_rise_ramp}} {{{line}_fall{word}_ramp}}"
            f" {{{width}}} {{cycle}})")


def source(net, line, first, later):
    """A source for net, raised as line in the first read if first, and in every later read if later"""
    if first:
        return f"V{net} {net} 0 pwl({first_pulse(line, 0)})"
    if later:
        return f"V{net} {net} 0 {later_pulses(line, 15)}"
    return f"V{net} {net} 0 0"


def circuit(record, edges):
    lines = [
        "rom16x16_column margin bench: distance of each sense input at the SAE edge from its slice's decision"
        " threshold",
        "* Written by benches/make_column_margin.py",
        *METHOD,
        "* The block has no EN, so sources drive its lines. A read starts at tfirst plus a whole number of",
        "* cycles, and each edge follows the start as it follows EN in rom16x16's schematic.",
        *provenance(record),
        *placement(edges, FIRST, CYCLE),
        "* signoff gives a deck only vdd, so the corner is told by it: 1.62 V is ss_hot, 1.98 V ff_cold, others tt.",
        *timing(FIRST, CYCLE),
        "",
        "* Time and ramp of each edge",
        *edge_parameters(edges),
        "",
        "* Supply, reset and clamp as the always-on part drives them",
        "Vddi vddi 0 pwl(0 0 1n {vdd})",
        "Vrst rst 0 pwl(0 0 1n {vdd} {rst_fall_start} {vdd} {rst_fall_end} 0)",
        "Vclamp clamp 0 pwl(0 0 1n {vdd} {tfirst+clamp_fall_start} {vdd} {tfirst+clamp_fall_end} 0)",
        "",
        "* Word 0 in the first read on WL0_0, word 15 in every later one on WL3_3",
        *[source(net, "wl", net == "wl0_0", net == "wl3_3") for net in wordlines()],
        *[source(f"cs{select}", "cs", select == 0, select == GROUPS - 1) for select in range(GROUPS)],
        "",
        "* Release group 0's bitline precharge in the first read and group 3's in every later one; the groups",
        "* not read stay precharging",
        *[source(f"pchb_{group}", "pchb_group", group == 0, group == GROUPS - 1) for group in range(GROUPS)],
        "",
        "* Mux output precharge and sense enable of every read, the first read's source in series with the later reads'",
        f"Vpchb_word0 pchb pchb_word15 pwl({first_pulse('pchb', 0)})",
        f"Vpchb_word15 pchb_word15 0 {later_pulses('pchb', 15)}",
        f"Vsae_word0 sae sae_word15 pwl({first_pulse('sae', 0)})",
        f"Vsae_word15 sae_word15 0 {later_pulses('sae', 15)}",
        "",
        *instance(),
    ]
    return lines + level_sources("mo")


def main():
    record, edges = load_edges()
    print(f"edges from {TABLE.name}, measured at {record['source']}")
    write(DECK, circuit(record, edges), control(supply="vddi", sae="sae", inputs="mo", start="the read's start"))


if __name__ == "__main__":
    sys.exit(main())
