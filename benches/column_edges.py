#!/usr/bin/env python3
"""Edges of the column block's lines in the macro's schematic"""

import argparse
import hashlib
import json
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ocaromsizer.kit import load_kit  # noqa: E402
from ocaromsizer.rom.config import load_config  # noqa: E402
from ocaromsizer.rom.netlister import macro_netlist  # noqa: E402
from ocaromsizer.spice.runner import CORNERS, compose, run  # noqa: E402

TABLE = Path(__file__).resolve().parent / "column_edges.json"
COMMAND = "python benches/column_edges.py"

# Corners of the table, under the names that the decks pick them by
PICKS = {"typical": "tt", "slow": "ss_hot", "fast": "ff_cold"}

# EN rises at 20, 30 and 40 ns in benches/read.sp, for words 15, 0 and 15
WORD0, WORD15, FIRST = 30, 40, 20

# Each edge as (net in the macro, direction, EN edge it is timed from in ns). RST is timed from
# power-up, and CLAMP from the first read, the only one in which it falls.
EDGES = {
    "pchb_rise": ("pchb", "rise", WORD0),
    "pchb_group_rise": ("pchb_0", "rise", WORD0),
    "wl_rise": ("wl0_0", "rise", WORD0),
    "cs_rise": ("cs0", "rise", WORD0),
    "sae_rise": ("sae", "rise", WORD0),
    "sae_fall0": ("sae", "fall", WORD0),
    "wl_fall0": ("wl0_0", "fall", WORD0),
    "cs_fall0": ("cs0", "fall", WORD0),
    "pchb_group_fall0": ("pchb_0", "fall", WORD0),
    "pchb_fall0": ("pchb", "fall", WORD0),
    "sae_fall15": ("sae", "fall", WORD15),
    "wl_fall15": ("wl3_3", "fall", WORD15),
    "cs_fall15": ("cs3", "fall", WORD15),
    "pchb_group_fall15": ("pchb_3", "fall", WORD15),
    "pchb_fall15": ("pchb", "fall", WORD15),
    "rst_fall": ("rst", "fall", 0),
    "clamp_fall": ("clamp", "fall", FIRST),
}

# The decks raise word 15's lines with word 0's rises, so word 15's own rises are measured to check that
CHECKS = {
    "pchb_rise": "pchb",
    "pchb_group_rise": "pchb_3",
    "wl_rise": "wl3_3",
    "cs_rise": "cs3",
    "sae_rise": "sae",
}

ABOUT = ("A time is the 50% crossing of VDD after EN rises, in ns, in the read of word 0 at 30 ns of "
         "benches/read.sp; the falls of word 15 are from its read at 40 ns, RST's fall from power-up and CLAMP's "
         "from the first read at 20 ns. wl is WL0_0 in word 0 and WL3_3 in word 15, cs is CS0 and CS3, and "
         "pchb_group is PCHB_0 and PCHB_3. A ramp is the time from 30% to 70% of the line's own peak (the highest "
         "level within 2 ns of the crossing) over 0.4, in ps, which leaves out the tails that VDDI's droop adds.")


def measures(name, net, direction, start):
    """Control lines that print an edge's time from start, and its ramp over the line's own swing"""
    probe = f"v(xdut.{net})"
    window = "from=$&middle to=$&beyond" if direction == "rise" else "from=$&before to=$&middle"
    return [
        f"meas tran {name}_mid when {probe}=half {direction}=1 from={start}n",
        f"let middle = {name}_mid",
        "let before = middle - 2e-9",
        "let beyond = middle + 2e-9",
        f"meas tran {name}_top max {probe} {window}",
        f"let low = 0.3*{name}_top",
        f"let high = 0.7*{name}_top",
        f"meas tran {name}_low when {probe}=low {direction}=1 from={start}n",
        f"meas tran {name}_high when {probe}=high {direction}=1 from={start}n",
        f"let {name}_ns = ({name}_mid - {start}e-9)*1e9",
        f"let {name}_ramp_ps = abs({name}_high - {name}_low)/0.4*1e12",
        f"print {name}_ns {name}_ramp_ps",
    ]


def bench():
    """benches/read.sp with the edges' probes added to its control section"""
    lines = ["", "* Time and ramp of each edge the column benches drive",
             "* A ramp's levels are 30% and 70% of the line's own peak, within 2 ns of its 50% crossing, so that",
             "* VDDI's droop under the read does not stretch it.",
             "let supply = v(vdd)[length(v(vdd))-1]", "let half = 0.5*supply"]
    for name, (net, direction, start) in EDGES.items():
        lines += measures(name, net, direction, start)
    for name, net in CHECKS.items():
        lines += measures(f"{name}_word15", net, "rise", WORD15)
    text = (ROOT / "benches" / "read.sp").read_text()
    if text.count(".endc") != 1:
        raise SystemExit("benches/read.sp must have one control section")
    return text.replace(".endc", "\n".join(lines) + "\n.endc")


def provenance():
    """HEAD, and any uncommitted files that the macro's schematic or the read bench come from"""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "designs",
                             "ocaromsizer", "benches/read.sp"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout
    changed = [line[3:] for line in status.splitlines()]
    if changed:
        return f"{commit} with uncommitted changes to {', '.join(changed)}"
    return commit


def one(deck, corner, folder):
    started = time.monotonic()
    figures = run(compose(deck, CORNERS[corner], [folder / "rom16x16.spice"]), folder / corner)
    print(f"  {corner}: {time.monotonic() - started:.0f} s, access {figures['access_ns']:.3f} ns", flush=True)
    return corner, figures


def table(runs):
    """Each edge's times and ramps by corner, rounded as the decks take them"""
    edges = {}
    for name in EDGES:
        edges[name] = {
            "time_ns": {corner: round(runs[corner][f"{name}_ns"], 3) for corner in PICKS.values()},
            "ramp_ps": {corner: round(runs[corner][f"{name}_ramp_ps"]) for corner in PICKS.values()},
        }
    return edges


def show(edges):
    print("EDGES = {")
    for name, edge in edges.items():
        times = ", ".join(f"{edge['time_ns'][corner]:.3f}" for corner in PICKS.values())
        ramps = ", ".join(f"{edge['ramp_ps'][corner]}" for corner in PICKS.values())
        print(f'    "{name}": (({times}), ({ramps})),')
    print("}")


def check(runs):
    """Print how far word 15's rises lie from word 0's, which the decks use for both"""
    for corner, figures in runs.items():
        apart = {name: (figures[f"{name}_word15_ns"] - figures[f"{name}_ns"]) * 1e3 for name in CHECKS}
        worst = max(apart, key=lambda name: abs(apart[name]))
        print(f"  {corner}: word 15's rises lie within {abs(apart[worst]):.0f} ps of word 0's ({worst})")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--out", default=str(ROOT / "build/edges"), help="folder for the schematic and the runs")
    parser.add_argument("--table", default=str(TABLE))
    args = parser.parse_args()

    # Write the macro's schematic
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    config = load_config(ROOT / "designs/rom16x16.toml")
    schematic = macro_netlist(config, load_kit())
    (folder / "rom16x16.spice").write_text(schematic)
    digest = hashlib.sha256(schematic.encode()).hexdigest()[:12]
    source = provenance()
    print(f"measuring the edges of rom16x16's schematic (sha256 {digest}) at {source}")

    # Run the read bench at each corner
    deck = bench()
    print(f"running benches/read.sp with the edges' probes at {', '.join(PICKS.values())} on {args.workers} "
          f"{'worker' if args.workers == 1 else 'workers'}", flush=True)
    with ThreadPoolExecutor(args.workers) as pool:
        runs = dict(pool.map(lambda corner: one(deck, corner, folder), PICKS.values()))

    # Print and keep the table
    edges = table(runs)
    show(edges)
    check(runs)
    record = {"about": ABOUT, "source": source, "schematic_sha256": digest, "command": COMMAND, "corners": PICKS,
              "edges": edges}
    Path(args.table).write_text(json.dumps(record, indent=2) + "\n")
    print(f"wrote {args.table}")


if __name__ == "__main__":
    sys.exit(main())
