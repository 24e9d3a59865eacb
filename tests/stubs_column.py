"""Stand-ins for rom16x16_column made of sources and switches, for the column margin and energy benches"""

import json
from pathlib import Path

from stubs_more import SWITCHES, fraction, pwl, slice_stand_ins

EDGES = Path(__file__).resolve().parent.parent / "benches" / "column_edges.json"

LOCAL_LINES = [f"WL{row}_{group}" for row in range(4) for group in range(4)]
GROUP_PRECHARGES = [f"PCHB_{group}" for group in range(4)]
PORTS = " ".join(LOCAL_LINES + [f"CS{select}" for select in range(4)] + GROUP_PRECHARGES + ["PCHB"]
                 + [f"MO{bit}" for bit in range(16)] + ["SAE", "RST", "CLAMP"]
                 + [f"Q{bit}" for bit in range(16)] + ["VDDI", "VSS"])

# Reads of the energy bench: the macro's EN edges, and the end of the second window
ENERGY_READS = (30, 40)
ENERGY_END = 49

# Stretch after EN in which the bench holds each driven line of a read at VDD, at tt. ngspice can step
# over a corner of the stand-in's current, which adds up to 0.5% to a source's charge; with these ends
# it lands on every corner.
HIGH = (1.15, 1.25)


def check_high(guard=0.02):
    """Refuse a stretch that is not inside every driven line's high time at tt in the edge table"""
    edges = json.loads(EDGES.read_text())["edges"]
    ends, starts = [], []
    for name, edge in edges.items():
        time, ramp = edge["time_ns"]["tt"], edge["ramp_ps"]["tt"] / 1e3
        if name.endswith("_rise"):
            ends.append(time + ramp / 2)
        elif "_fall" in name and name not in ("rst_fall", "clamp_fall"):
            starts.append(time - ramp / 2)
    if not max(ends) + guard <= HIGH[0] < HIGH[1] <= min(starts) - guard:
        raise ValueError(f"HIGH {HIGH} ns is not inside the stretch from the last rise at {max(ends):.3f} ns "
                         f"to the first fall at {min(starts):.3f} ns at tt, with {guard * 1e3:.0f} ps to spare")


def column_stub(inner, rises=None, falls=None, cells=()):
    """The block with its inner elements; each Q in rises steps to VDD at its time in ns and
    back to 0 at its time in falls, over 50 ps, and is held at 0 otherwise."""
    rises, falls = rises or {}, falls or {}
    lines = [f".subckt rom16x16_column {PORTS}"]
    for bit in range(16):
        steps = ([(rises[bit], 1)] if bit in rises else []) + ([(falls[bit], 0)] if bit in falls else [])
        points = [(0, 0)]
        for time, level in sorted(steps):
            points += [(time, fraction(1 - level)), (time + 0.05, fraction(level))]
        lines.append(f"Vq{bit} Q{bit} VSS {pwl(points)}")
    lines += inner + [".ends"] + list(cells)
    return "\n".join(lines) + "\n"


def energy_stub(charges, sources=((0, 0, 0, 0, 0), (0, 0, 0, 0, 0)), idle=20e-6, rising=range(16), late=(),
                undriven=()):
    """VDDI draws idle plus a pulse of charges[i] pC after each read's EN; each read draws
    sources[i] pC from the selected local wordline, column select, PCHB, group precharge line and
    SAE (in that order) while the bench holds them at VDD, and gives it back where the charge is
    negative; the Q bits in rising rise in the first read and fall in the second; the mux outputs
    dip in each read, and each (net, window end in ns, fraction of VDD) in late holds that net at
    that fraction at that window's end; the mux outputs in undriven are left to the bench."""
    rises = {bit: ENERGY_READS[0] + 2.5 for bit in rising}
    falls = {bit: ENERGY_READS[1] + 2.5 for bit in rising}

    # Draw idle, plus each read's charge over 1 ns
    points = [(0, idle)]
    for read, charge in zip(ENERGY_READS, charges):
        peak = idle + charge * 1e-3
        points += [(read + 2.5, idle), (read + 2.6, peak), (read + 3.5, peak), (read + 3.6, idle)]
    inner = [f"Iread VDDI VSS {pwl(points)}"]

    # Draw from the lines that each read raises: word 0, then word 15
    check_high()
    start, stop = HIGH
    lines = {"WL": LOCAL_LINES, "CS": [f"CS{select}" for select in range(4)], "PCHB": ["PCHB"],
             "PCHB_GROUP": GROUP_PRECHARGES, "SAE": ["SAE"]}
    selected = ({"WL0_0", "CS0", "PCHB", "PCHB_0", "SAE"}, {"WL3_3", "CS3", "PCHB", "PCHB_3", "SAE"})
    for kind, nets in enumerate(lines.values()):
        for net in nets:
            points = [(0, 0)]
            for read, taken, raised in zip(ENERGY_READS, sources, selected):
                current = taken[kind] * 1e-3 / (stop - start - 0.01) if net in raised else 0
                points += [(read + start, 0), (read + start + 0.01, current), (read + stop - 0.01, current),
                           (read + stop, 0)]
            inner.append(f"I{net.lower()} {net} VSS {pwl(points)}")

    # Dip the mux outputs in each read and restore them
    for net in [f"MO{bit}" for bit in range(16)]:
        if net in undriven:
            continue
        points = [(0, 0), (1, fraction(1))]
        for read in ENERGY_READS:
            end = read + 9
            level = next((held for name, time, held in late if (name, time) == (net, end)), 1)
            points += [(read + 1.2, fraction(1)), (read + 1.7, fraction(0.2)), (read + 2.5, fraction(0.2)),
                       (read + 3.5, fraction(level))]
            if level != 1 and end < ENERGY_END:
                points += [(end + 0.2, fraction(level)), (end + 0.4, fraction(1))]
        inner.append(f"V{net.lower()} {net} VSS {pwl(points)}")
    return column_stub(inner, rises, falls)


def margin_stub(thresholds, falling, steady, recovered=None, second=True):
    """Each slice's Q takes, while SAE is high, a 1 if MO is below its threshold in volts and a
    0 if above; the threshold is thresholds[b] from a 0 and recovered[b] from a 1, the state
    held when SAE rose. MO<b> is at falling[b] volts through the first read and steady[b]
    through the second, driven through 1 Mohm so that the bench's level sources win. The
    slices see only the first read's SAE pulse if second is false."""
    recovered = recovered or thresholds
    lines = [f".subckt rom16x16_column {PORTS}"] + SWITCHES

    # Pass the slices every SAE pulse, or the first only
    fire = "SAE"
    if not second:
        fire = "fire"
        lines.append("Bfire fire VSS V = time < {tfirst+cycle} ? v(SAE) : 0")

    lines += slice_stand_ins(thresholds, falling, steady, recovered, "Q{bit}", fire, "VDDI")
    lines += [".ends", ""]
    return "\n".join(lines)
