#!/usr/bin/env python3
"""Sense margin with mismatch at ss, 1.62 V, -40 C"""

import argparse
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ocaromsizer.kit import load_kit  # noqa: E402
from ocaromsizer.rom.config import load_config  # noqa: E402
from ocaromsizer.rom.netlister import macro_netlist  # noqa: E402
from ocaromsizer.spice.runner import STUDY_CORNERS, SpiceError, compose, run  # noqa: E402

CORNER = STUDY_CORNERS["ss_cold"]
SEEDS = range(1, 17)
# The bench's slow timing and bracket fit ss_hot. Here a read takes more than 4.5 ns, one sample's
# power-on reset ends after the bench's first read at 16 ns, and the thresholds lie near 0.38 V,
# with mismatch below the bench's bracket of 20% of the supply, so the study lengthens the cycle,
# delays the first read and lowers the bracket.
CYCLE_NS = 5.5
FIRST_NS = 18.0
BRACKET_LOW = 0.05
FIGURES = ["sense_margin_mv", "falling_margin_mv", "steady_margin_mv", "worst_threshold_mv"]


def substitute(bench, pattern, replacement, count):
    found = len(re.findall(pattern, bench))
    if found != count:
        raise SpiceError(f"expected {count} matches of {pattern!r} in the margin bench, found {found}")
    return re.sub(pattern, replacement, bench)


def lengthen_cycle(bench):
    """The bench with its slow cycle at CYCLE_NS, since a read at this corner takes more than 4.5 ns"""
    return substitute(bench, r"cycle = \{slow \? [0-9.]+n", f"cycle = {{slow ? {CYCLE_NS}n", 1)


def cold_bench(bench):
    """The bench as this study runs it: a longer cycle, a later first read and a lower bracket"""
    bench = lengthen_cycle(bench)
    bench = substitute(bench, r"tfirst = \{slow \? [0-9.]+n", f"tfirst = {{slow ? {FIRST_NS}n", 1)
    return substitute(bench, r"\+ 0\.2\*supply", f"+ {BRACKET_LOW}*supply", 2)


def one(bench, netlist, seed, folder):
    try:
        figures = run(compose(bench, CORNER, [netlist], seed=seed), folder, FIGURES)
    except SpiceError as error:
        print(f"  seed {seed:2}: {error}", flush=True)
        return seed, None
    print(f"  seed {seed:2}: margin {figures['sense_margin_mv']:.1f} mV", flush=True)
    return seed, figures


def report(rows, commit, command):
    found = [figures for _, figures in rows if figures]
    margins = [figures["sense_margin_mv"] for figures in found]
    lines = [
        "# Sense margin at ss, 1.62 V, -40 C",
        "",
        f"Written by doc/studies/margin_cold.py at commit {commit}, with `{command}`.",
        "",
        "Each run is the margin bench on the macro's schematic at ss, 1.62 V, -40 C, with the kit's mismatch",
        "models drawn from the seed. The corner is not one of the specification's. The study starts the first read",
        f"at {FIRST_NS:g} ns, lengthens the cycle to {CYCLE_NS:g} ns and lowers the bench's bracket to {BRACKET_LOW:g} of the supply,",
        "since a read takes more than 4.5 ns here and the thresholds lie below the bracket that the bench uses at ss_hot.",
        "",
        "| Seed | Margin (mV) | Word 0 (mV) | Word 15 (mV) | Worst bit's threshold (mV) |",
        "|---|---|---|---|---|",
    ]
    for seed, figures in rows:
        if not figures:
            lines.append(f"| {seed} | no figure: the bench failed | - | - | - |")
            continue
        lines.append(f"| {seed} | {figures['sense_margin_mv']:.1f} | {figures['falling_margin_mv']:.1f} | "
                     f"{figures['steady_margin_mv']:.1f} | {figures['worst_threshold_mv']:.1f} |")
    lines.append("")
    if len(margins) >= 2:
        mean, sigma = statistics.mean(margins), statistics.stdev(margins)
        lines.append(f"Over the {len(margins)} samples that gave a figure, the mean is {mean:.1f} mV and the sigma "
                     f"{sigma:.1f} mV, so the mean less four sigma is {mean - 4 * sigma:.1f} mV, and the least "
                     f"sample is {min(margins):.1f} mV.")
    failed = len(rows) - len(found)
    lines.append(f"{failed} of {len(rows)} samples gave no figure." if failed else "Every sample gave a figure.")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", default=str(ROOT / "build/studies/margin_cold"))
    parser.add_argument("--report", default=str(ROOT / "doc/studies/margin_cold.md"))
    args = parser.parse_args()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    netlist = out / "rom16x16.spice"
    netlist.write_text(macro_netlist(load_config(ROOT / "designs/rom16x16.toml"), load_kit()))
    bench = cold_bench((ROOT / "benches/margin.sp").read_text())
    print(f"{len(SEEDS)} runs of the margin bench on {args.workers} workers")
    with ThreadPoolExecutor(args.workers) as pool:
        rows = list(pool.map(lambda seed: one(bench, netlist, seed, out / f"seed{seed}"), SEEDS))

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    command = "python3 doc/studies/margin_cold.py " + " ".join(sys.argv[1:])
    Path(args.report).write_text(report(rows, commit, command.strip()))
    print(f"wrote {args.report}")


if __name__ == "__main__":
    main()
