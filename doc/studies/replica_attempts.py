#!/usr/bin/env python3
"""Attempts to make a quarter replica fire SAE before the slowest mux output crosses"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ocaromsizer.kit import load_kit  # noqa: E402
from ocaromsizer.rom.cells.replica import Replica  # noqa: E402
from ocaromsizer.rom.config import load_config  # noqa: E402
from ocaromsizer.rom.netlister import macro_netlist, periphery_cells  # noqa: E402
from ocaromsizer.spice.runner import CORNERS, compose, run  # noqa: E402

# Each attempt edits device widths in a copy of the macro netlist
FOOT = (r"^(X\d+ F SAE VSS VSS sky130_fd_pr__nfet_01v8) w=0.84", r"\1 w=0.42")
PREDRIVER = (r"^(X\d+ SAEB(?:_n0)? (?:DET|ARM) (?:SAEB_n0|VSS) VSS sky130_fd_pr__nfet_01v8) w=0.84", r"\1 w=1.68")
DRIVER = (r"^(X\d+ SAE SAEB VDDI VDDI sky130_fd_pr__pfet_01v8) w=2.52", r"\1 w=5.04")
DETECTOR = (r"^(X\d+ DET RBL VDDI VDDI sky130_fd_pr__pfet_01v8) w=1.68", r"\1 w=2.52")
ATTEMPTS = {
    "design": ("the committed design", []),
    "1": ("sense latch foot 0.84 to 0.42 um, which halves the SAE load", [FOOT]),
    "2": ("attempt 1, with the replica detector's pfet 1.68 to 2.52 um", [FOOT, DETECTOR]),
    "3": ("attempt 2, with the SAE predriver nfets 0.84 to 1.68 um and the SAE driver pfet 2.52 to 5.04 um",
          [FOOT, DETECTOR, PREDRIVER, DRIVER]),
}
COUNTS = (12, 48)

# The first read of the margin bench, timed against each mux output's nominal threshold
THRESHOLDS = {"tt": 0.745, "ss_hot": 0.715, "ff_cold": 0.79}
TIMING = """
.control
tran 10p 23n
let half = 0.5*v(vdd)[length(v(vdd))-1]
meas tran sae_edge when v(xdut.sae)=half rise=1 from=20n
let slowest = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran crossing when v(xdut.mo$bit)={threshold} fall=1 from=20n
  let slowest = max(slowest, crossing)
end
let lead_ps = (slowest - sae_edge)*1e12
print lead_ps
.endc
.end
"""


def netlist(edits, cells):
    config = load_config(ROOT / "designs/rom16x16.toml")
    kit = load_kit()
    normal = periphery_cells(config, kit)["replica"]
    text = macro_netlist(config, kit)
    if cells != normal.length:
        text = text.replace(normal.spice(), Replica(kit, config.sizes, config.columns, normal.decoder_inputs,
                                                    cells).spice())
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if not count:
            raise SystemExit(f"no device matches {pattern}")
    return text


def timing(name, cells, corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "rom16x16.spice"
    path.write_text(netlist(ATTEMPTS[name][1], cells))
    body = (ROOT / "benches/margin.sp").read_text().split("\n.control")[0]
    deck = body + TIMING.format(threshold=THRESHOLDS[corner])
    lead = run(compose(deck, CORNERS[corner], [path]), folder / "run", ["lead_ps"])["lead_ps"]
    print(f"  attempt {name}, {cells} cells, {corner}: lead {lead:.1f} ps", flush=True)
    return name, cells, corner, lead


def margin(name, corner, seed, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "rom16x16.spice"
    path.write_text(netlist(ATTEMPTS[name][1], 48))
    bench = (ROOT / "benches/margin.sp").read_text()
    value = run(compose(bench, CORNERS[corner], [path], seed=seed), folder / "run",
                ["sense_margin_mv"])["sense_margin_mv"]
    print(f"  attempt {name}, {corner}, seed {seed}: margin {value:.1f} mV", flush=True)
    return name, corner, seed, value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--samples", type=int, default=16, help="mismatch samples of the margin bench for the first attempt")
    parser.add_argument("--out", default=str(ROOT / "build/studies/replica_attempts"))
    parser.add_argument("--report", default=str(ROOT / "doc/studies/replica_attempts.md"))
    args = parser.parse_args()
    out = Path(args.out)

    jobs = [(name, cells, corner) for name in ATTEMPTS for corner in CORNERS for cells in COUNTS]
    # Draw mismatch for the first attempt only: the later ones fire SAE earlier still
    samples = [("1", corner, seed) for corner in CORNERS for seed in range(1, args.samples + 1)]
    print(f"{len(jobs)} timing runs of about 20 s and {len(samples)} margin runs of about 40 s on one core, "
          f"on {args.workers} workers")
    with ThreadPoolExecutor(args.workers) as pool:
        leads = list(pool.map(lambda job: timing(*job, out / f"{job[0]}_{job[1]}_{job[2]}"), jobs))
        margins = list(pool.map(lambda job: margin(*job, out / f"margin_{job[1]}_{job[2]}"), samples))

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    command = ("python3 doc/studies/replica_attempts.py " + " ".join(sys.argv[1:])).strip()
    lines = [
        "# Attempts at a replica whose quarter fires SAE before the slowest crossing",
        "",
        f"Written by doc/studies/replica_attempts.py at commit {commit}, with `{command}`.",
        "",
        "Each attempt changes device widths in a copy of the macro's netlist. The lead is the time by which SAE",
        "comes before the slowest mux output of word 0 falls through a nominal threshold of its corner (0.745 V",
        "at tt, 0.715 V at ss_hot, 0.79 V at ff_cold, from the margin bench without mismatch), so a positive lead",
        "with 12 replica cells is what the architecture asks of a quarter replica, and the lead with 48 cells is",
        "the design's own.",
        "",
        "| Attempt | Change | Corner | Lead, 12 cells (ps) | Lead, 48 cells (ps) |",
        "|---|---|---|---|---|",
    ]
    for name, (change, _) in ATTEMPTS.items():
        for corner in CORNERS:
            quarter = next(lead for n, c, k, lead in leads if (n, c, k) == (name, 12, corner))
            whole = next(lead for n, c, k, lead in leads if (n, c, k) == (name, 48, corner))
            lines.append(f"| {name} | {change} | {corner} | {quarter:.1f} | {whole:.1f} |")
    lines += [
        "",
        f"The first attempt's 48-cell design, run through the margin bench with the kit's mismatch (seeds 1 to "
        f"{args.samples}). The later attempts fire SAE earlier still, so their margins are expected to be lower; they "
        "were not drawn:",
        "",
        "| Corner | Mean margin (mV) | Sigma (mV) | Least (mV) |",
        "|---|---|---|---|",
    ]
    for corner in CORNERS:
        values = [value for _, c, _, value in margins if c == corner]
        mean = sum(values) / len(values)
        sigma = (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5
        lines.append(f"| {corner} | {mean:.1f} | {sigma:.1f} | {min(values):.1f} |")
    Path(args.report).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.report}")


if __name__ == "__main__":
    main()
