#!/usr/bin/env python3
"""Read energy by part against the architecture's allocation"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ocaromsizer.rom.energy import PARTS, parts_deck, split_view  # noqa: E402
from ocaromsizer.spice.runner import CORNERS, compose, run  # noqa: E402

HELD_BACK = 0.82
LIMIT = 2.0

CHANGES = """\
## What the design changed

The first periphery drew 2.63 pJ in the first form of the energy bench, whose window started at the
address change, 1 ns before EN. Two parts were far over their allocation: the sense slices (0.83 pJ against
0.18) and the decoder, replica and control (0.97 pJ against 0.20). The time-resolved meters showed that
neither was short-circuit current from slow edges: both were the switching of wide gates that every read
toggles twice. The design was changed as follows, and the column headed "now" is the result.

| Where | Change |
|---|---|
| sense slice | sense inverter 0.84 to 0.42 um (w_sense), SNB inverter pfet 0.84 to 0.42 um, latch write nfets 1.26 to 0.42 um, latch pfets 0.84 to 0.42 um |
| Q driver | w_q 1.68 to 0.84 um |
| mux output precharge | w_precharge_out 0.84 to 0.42 um |
| sequencer | NAND pfets 0.84 to 0.42 um, inverter pfets 0.84 to 0.42 um, SAE predriver 1.68/1.68 to 0.84/0.42 um, SAE driver 2.52/5.04 to 1.26/2.52 um, WLEN driver 1.68/2.52 to 1.26/1.68 um |
| always-on part | pfets of the EN buffers, the request flip-flop and the clear logic 0.84 to 0.42 um (NOR pfets 1.26 to 0.84 um) |
| decoder | address buffer and predecode inverter pfets 0.84 to 0.42 um, wordline and column select NAND pfets 0.84 to 0.42 um |

The bench now follows the specification's definition and starts each window at EN rising, and it prints
the address change's energy on its own (address_pj). Read access time rose from 2.14 ns to 2.40 ns at
ss_hot against the 4 ns limit, and the read, pattern, wake and margin rows still hold on the schematic.

The sense slices and the control remain over their allocations. The rest of the allocation's held-back
0.82 pJ covers them on the schematic, but the extracted wiring of the layout will add to every part.
"""


def parts(netlist, corner, folder):
    view, meters = split_view(Path(netlist).read_text(), "rom16x16")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "split.spice"
    path.write_text(view)
    bench = parts_deck((ROOT / "benches/energy.sp").read_text(), meters)
    names = ["read_pj", "read_total_pj", "address_pj"] + [f"part_{part.key}_pj" for part in PARTS]
    figures = run(compose(bench, corner, [path]), folder / "run", names)
    print(f"  {netlist}: read_pj {figures['read_pj']:.3f}", flush=True)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--before", help="netlist of the design before the energy changes")
    parser.add_argument("--netlist", default=str(ROOT / "build/spice/rom16x16.spice"))
    parser.add_argument("--out", default=str(ROOT / "build/studies/energy_parts"))
    parser.add_argument("--report", default=str(ROOT / "doc/studies/energy_parts.md"))
    args = parser.parse_args()

    corner = CORNERS["tt"]
    jobs = {"now": args.netlist}
    if args.before:
        jobs["before"] = args.before
    print(f"{len(jobs)} runs of the energy bench on the split view, about 90 s each on one core")
    with ThreadPoolExecutor(len(jobs)) as pool:
        futures = {label: pool.submit(parts, netlist, corner, Path(args.out) / label) for label, netlist in jobs.items()}
        results = {label: future.result() for label, future in futures.items()}

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    command = ("python3 doc/studies/energy_parts.py " + " ".join(sys.argv[1:])).strip()
    now = results["now"]
    before = results.get("before")
    lines = [
        "# Read energy by part",
        "",
        f"Written by doc/studies/energy_parts.py at commit {commit}, with `{command}`.",
        "",
        "The energy bench (benches/energy.sp) runs at tt on a study view of the schematic in which a 0 V source",
        "meters the supply of each part (ocaromsizer/rom/energy.py). The figures are for the bench's first read,",
        "word 0 right after word 15, in which every Q rises, from EN rising until the next address change 9 ns later,",
        "with the idle current taken off. The Q drivers' part leaves out C V squared of the sixteen 20 fF loads.",
        "",
        "| Part | Allocation (pJ) |" + (" Before (pJ) |" if before else "") + " Now (pJ) | Now against allocation |",
        "|---|---|" + ("---|" if before else "") + "---|---|",
    ]
    for part in PARTS:
        value = now[f"part_{part.key}_pj"]
        row = f"| {part.label} | {part.allocation:.2f} |"
        if before:
            row += f" {before[f'part_{part.key}_pj']:.3f} |"
        row += f" {value:.3f} | {value - part.allocation:+.3f} |"
        lines.append(row)
    allocated = sum(part.allocation for part in PARTS)
    total = sum(now[f"part_{part.key}_pj"] for part in PARTS)
    lines += [
        f"| held back | {HELD_BACK:.2f} |" + (" |" if before else "") + " | |",
        f"| sum of the parts | {allocated + HELD_BACK:.2f} |"
        + (f" {sum(before[f'part_{part.key}_pj'] for part in PARTS):.3f} |" if before else "")
        + f" {total:.3f} | |",
        f"| read_pj (the specification's row, at most {LIMIT:g} pJ) | |" + (f" {before['read_pj']:.3f} |" if before else "")
        + f" {now['read_pj']:.3f} | |",
        f"| read_total_pj (the loads included, stretch row) | |" + (f" {before['read_total_pj']:.3f} |" if before else "")
        + f" {now['read_total_pj']:.3f} | |",
        f"| address change, 1 ns before EN (address_pj) | |" + (f" {before['address_pj']:.3f} |" if before else "")
        + f" {now['address_pj']:.3f} | |",
        "",
        "The sum of the parts differs from read_pj by the charge that the header's own junctions and the VDDI",
        "node take, which the meters do not see.",
        "",
        CHANGES,
    ]
    Path(args.report).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.report}")


if __name__ == "__main__":
    main()
