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

The column headed with the earlier commit is the first periphery, which the energy bench held over the
2 pJ limit. Two parts were far over their allocation there: the sense slices and the decoder, replica and
control. Both hold many wide gates that every read toggles twice, so the design narrowed the devices that
switch on every read where timing allows it. The column headed "now" is the result.

| Where | Change |
|---|---|
| sense slice | sense inverter 0.84 to 0.42 um (w_sense), SNB inverter pfet 0.84 to 0.42 um, latch write nfets 1.26 to 0.42 um, latch pfets 0.84 to 0.42 um |
| Q driver | w_q 1.68 to 0.84 um |
| mux output precharge | w_precharge_out 0.84 to 0.42 um |
| sense latch | LB's pfet drawn 0.3 um long, so a write of a 1 fights it for less time |
| sequencer | NAND pfets 0.84 to 0.42 um, NAND nfets off the request path 0.84 to 0.42 um, inverter pfets 0.84 to 0.42 um, SAE predriver 1.68/1.68 to 0.84/0.42 um, SAE driver 2.52/5.04 to 1.26/2.52 um, WLEN driver 1.68/2.52 to 1.26/1.68 um |
| always-on part | pfets of the EN buffers, the request flip-flop and the clear logic 0.84 to 0.42 um, their NOR pfets 1.26 to 0.42 um |
| decoder | address buffer and predecode inverter pfets 0.84 to 0.42 um, wordline and column select NAND pfets 0.84 to 0.42 um |

The netlist of the earlier commit gave the array's devices no drain and source areas, so its bitlines
carried no junction capacitance. The array's devices now carry the same areas as the periphery's, which
adds to the bitlines' part, and the earlier commit's column is without them.

The bench starts each window at EN rising, as the specification's bench table defines the read cycle, and
prints the energy that the address change draws in the nanosecond before EN on its own (address_pj), so
both readings are visible. The narrower devices make the read slower, and doc/read_path.md gives the
access time and the other figures of the changed design.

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


def build_at(commit, folder):
    """The macro netlist of an earlier commit, built with that commit's own generators."""
    source = folder / "source"
    subprocess.run(["git", "worktree", "add", "--detach", str(source), commit], cwd=ROOT, check=True,
                   capture_output=True)
    try:
        script = ("import sys; sys.path.insert(0, sys.argv[1]); from ocaromsizer.rom.build import build; "
                  "build(sys.argv[1] + '/designs/rom16x16.toml', sys.argv[2], 'sky130')")
        subprocess.run([sys.executable, "-c", script, str(source), str(folder / "views")], check=True,
                       capture_output=True)
    finally:
        subprocess.run(["git", "worktree", "remove", "--force", str(source)], cwd=ROOT, check=True)
    return folder / "views/spice/rom16x16.spice"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--before", help="commit of the design before the energy changes")
    parser.add_argument("--netlist", default=str(ROOT / "build/spice/rom16x16.spice"))
    parser.add_argument("--out", default=str(ROOT / "build/studies/energy_parts"))
    parser.add_argument("--report", default=str(ROOT / "doc/studies/energy_parts.md"))
    args = parser.parse_args()

    corner = CORNERS["tt"]
    jobs = {"now": args.netlist}
    if args.before:
        jobs["before"] = build_at(args.before, Path(args.out) / "before")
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
        "| Part | Allocation (pJ) |" + (f" At {args.before} (pJ) |" if before else "") + " Now (pJ) | Now against allocation |",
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
