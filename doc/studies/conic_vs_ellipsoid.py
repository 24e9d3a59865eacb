#!/usr/bin/env python3
"""Conic budget against ellipsoidal uncertainty on the engine's proof problem"""

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc" / "studies"))

from ocaromsizer.sizing import compare, proof  # noqa: E402
from ocaromsizer.sizing.ellipsoid import psi  # noqa: E402
from ocaromsizer.sizing.budget import budget  # noqa: E402
from sense_sizes import command_named, commit_named  # noqa: E402

LIMITS = (380.0, 400.0, 440.0, 470.0, 500.0)
PLOTTED = 500.0
REPORT = ROOT / "doc" / "studies" / "conic_vs_ellipsoid.md"
FIGURE = ROOT / "doc" / "studies" / "conic_vs_ellipsoid.png"


def plot(cases, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.8))
    for method, marker in (("conic", "o"), ("ellipsoid", "s")):
        chosen = sorted((case.eta, case.energy) for case in cases
                        if case.method == method and case.limit == PLOTTED and case.feasible)
        axes.plot([eta for eta, _ in chosen], [energy for _, energy in chosen], marker=marker, label=method)
    axes.set_xlabel("joint yield target eta")
    axes.set_ylabel("energy per cycle (fJ, fitted)")
    axes.set_title(f"Proof problem, delay at most {PLOTTED:g} ps at ss, 1.62 V, 125 C")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def write_report(cases, command, commit):
    sizing = proof.sizing()
    groups = len(sizing.groups)
    lines = ["# Conic budget against ellipsoidal uncertainty", "",
             f"`{command}` at commit {commit} sized the engine's proof problem (three inverters into 200 fF at "
             "ss, 1.62 V, 125 C, least energy with the delay held to a limit) by both methods from the committed "
             "samples, at four joint yield targets and five delay limits, and checked each feasible design by "
             "40 runs in ngspice with the kit's mismatch models under one fixed seed. A design meets its target "
             "when its count lies at or above the lower binomial bound of the target, the bound that "
             "`ocaromsizer size` holds it to. The counts are printed, not gated.", "",
             "The conic method budgets its one row by s = Phi^-1(eta). The ellipsoidal baseline holds the row over "
             f"the ellipsoid of radius psi, with psi squared the eta quantile of chi-squared with {groups} degrees "
             "of freedom, one for each device group.", "",
             "| eta | s (conic) | psi (ellipsoidal) |", "|---|---|---|"]
    for eta in compare.ETAS:
        lines.append(f"| {eta:g} | {budget(eta, 1):.4f} | {psi(eta, groups):.4f} |")
    lines += ["", "| Method | Problems | Feasible | Feasible and meeting the target |", "|---|---|---|---|"]
    for method, (problems, feasible, meets) in compare.counts(cases).items():
        lines.append(f"| {method} | {problems} | {feasible} | {meets} |")
    lines += ["", "Each problem, with the energy that the fitted objective reaches and the Monte Carlo count:", "",
              "| Method | eta | Delay limit (ps) | w_2, w_3 (um) | Energy (fJ) | Runs passing | Lower bound |",
              "|---|---|---|---|---|---|---|"]
    for case in cases:
        if case.feasible:
            sizes = ", ".join(f"{value:.3f}" for _, value in case.design)
            lines.append(f"| {case.method} | {case.eta:g} | {case.limit:g} | {sizes} | {case.energy:.2f} | "
                         f"{case.passed} of {case.runs} | {case.lower} |")
        else:
            lines.append(f"| {case.method} | {case.eta:g} | {case.limit:g} | infeasible | | | |")
    lines += ["", f"conic_vs_ellipsoid.png plots the energy against the target at the {PLOTTED:g} ps limit for both "
              "methods, as the paper's power-against-yield figure does for its amplifier."]
    REPORT.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()
    command = command_named(f"python doc/studies/conic_vs_ellipsoid.py --workers {args.workers}")
    commit = commit_named()

    cases = compare.compare(proof.sizing(), LIMITS, compare.ETAS, ROOT / "build" / "conic_vs_ellipsoid",
                            args.workers)
    print("\n".join(compare.count_lines(cases)))
    plot(cases, FIGURE)
    write_report(cases, command, commit)
    print(f"wrote {REPORT.relative_to(ROOT)} and {FIGURE.relative_to(ROOT)}")
    return 0 if all(math.isfinite(case.energy) for case in cases if case.feasible) else 1


if __name__ == "__main__":
    sys.exit(main())
