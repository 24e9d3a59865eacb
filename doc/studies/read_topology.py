#!/usr/bin/env python3
"""Read energy of candidate read paths on the mixed view"""

import argparse
import json
import os
import re
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc" / "studies"))
sys.path.insert(0, str(ROOT / "doc" / "studies" / "topology"))

from ocaromsizer.kit import load_kit  # noqa: E402
from ocaromsizer.rom.cells.sense import SenseSlice  # noqa: E402
from ocaromsizer.rom.config import load_config  # noqa: E402
from ocaromsizer.rom.energy import PARTS, parts_deck, split_view  # noqa: E402
from ocaromsizer.rom.mixed import write_mixed_view  # noqa: E402
from ocaromsizer.rom.cells.replica import Replica  # noqa: E402
from ocaromsizer.rom.netlister import periphery_cells  # noqa: E402
from ocaromsizer.spice.runner import CORNERS, SpiceError, compose, run  # noqa: E402

import candidates as change  # noqa: E402
from candidates import REPLICA_LOAD  # noqa: E402
from replica_sweep import TIMES, derived  # noqa: E402

CONFIG = "signoff/rom16x16.toml"
MACRO = ROOT / "build/spice/rom16x16.spice"
EXTRACTED = ROOT / "build/extracted/rom16x16_column.spice"
TARGET = 1.75
SEEDS = (1, 2, 3, 4)
MARGIN_CORNERS = ("tt", "ss_hot")


def lean_control(kit):
    from lean_control import LeanControl
    return LeanControl(kit)


def lean_sense(kit, sizes):
    from lean_sense import LeanSense
    return LeanSense(kit, sizes)


# Each view: its label and the changes that make it from the mixed view
def apply(view, keys, columns, quarter=False):
    config, kit = view.config, view.kit
    divided = "divided" in keys
    if divided:
        change.divided_wordlines(view, columns)
        if "replica" not in keys:
            change.divided_replica(view, EXTRACTED, columns)
    if "replica" in keys:
        lines = change.local_lines(config) if divided else [f"WL{row}" for row in range(config.rows)]
        drains = REPLICA_LOAD * config.rows // (4 if quarter else 1)

        # A quarter of the divided replica keeps its cells only on the lines of the margin bench's two words
        if quarter and divided:
            lines = ["WL0_0", f"WL{config.rows - 1}_{config.mux - 1}"]
        cells = 2 if "two_cells" in keys else config.sizes["replica_cells"]
        change.replica_on_wordlines(view, lines, EXTRACTED, columns, cells=cells, drains=drains)
    elif quarter:
        normal = periphery_cells(config, kit)["replica"]
        view.replace(Replica(kit, config.sizes, config.columns, normal.decoder_inputs, normal.length // 4).spice())
    if "slice" in keys:
        change.flatten_slices(view, lean_sense(kit, config.sizes), EXTRACTED)
    if "own_slice" in keys:
        change.flatten_slices(view, SenseSlice(kit, config.sizes), EXTRACTED)
    if "control" in keys:
        change.replace_control(view, lean_control(kit))
    if "mixed" not in keys:
        change.replica_wiring(view, EXTRACTED, columns)


VIEWS = {
    "mixed": ("The mixed view itself, without wiring on the replica", ("mixed",)),
    "present": ("The present design, its replica wired", ()),
    "own_slice": ("The present slice, flattened from its schematic with estimated wiring", ("own_slice",)),
    "divided": ("Divided wordlines, precharge split by column group", ("divided",)),
    "replica": ("Replica cells on the real wordlines", ("replica",)),
    "slice": ("A slice with fewer switching nodes", ("slice",)),
    "control": ("A control with fewer gates switching on every read", ("control",)),
    "replica_slice_control": ("Replica cells on the wordlines, lean slice, lean control", ("replica", "slice", "control")),
    "all": ("All four candidates", ("divided", "replica", "slice", "control")),
    "all_two_cells": ("All four candidates, two replica cells on each wordline", ("divided", "replica", "slice",
                                                                                 "control", "two_cells")),
}


def build_view(key, config, kit, columns, folder, full_row=False, quarter=False):
    """Write one candidate's study copy of the mixed view."""
    folder.mkdir(parents=True, exist_ok=True)
    mixed = write_mixed_view(MACRO, EXTRACTED, config, folder / "mixed.spice")
    view = change.View(mixed.read_text(), config, kit)
    if full_row:
        change.program_row(view, 0, columns)
    apply(view, VIEWS[key][1], columns, quarter)
    path = folder / ("full_row.spice" if full_row else "quarter.spice" if quarter else "view.spice")
    path.write_text(f"* {config.name}: study view '{key}', written by doc/studies/read_topology.py\n" + view.text())
    return path, view.notes


# One run of a bench on one view
def energy(path, folder):
    split, meters = split_view(Path(path).read_text(), "rom16x16")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "split.spice").write_text(split)
    bench = parts_deck((ROOT / "benches/energy.sp").read_text(), meters)
    names = ["read_pj", "read_total_pj"] + [f"part_{part.key}_pj" for part in PARTS]
    return run(compose(bench, CORNERS["tt"], [folder / "split.spice"]), folder / "run", names)


def access(path, folder):
    return run(compose((ROOT / "benches/read.sp").read_text(), CORNERS["ss_hot"], [path]), folder, ["access_ns"])


def wake(path, folder):
    return run(compose((ROOT / "benches/wake.sp").read_text(), CORNERS["ss_hot"], [path]), folder, ["wake_ns"])


def leak(path, folder):
    return run(compose((ROOT / "benches/leak.sp").read_text(), CORNERS["tt"], [path]), folder, ["pd_na"])


def pattern(path, folder):
    return run(compose((ROOT / "benches/pattern.sp").read_text(), CORNERS["tt"], [path]), folder, ["errors"])


# The margin bench's cycle and bracket fit the schematic. On the mixed view a read takes longer, since the
# replica and the column block carry wiring, and the decision thresholds lie lower, so the study
# lengthens every cycle and lowers the bracket.
CYCLES = "cycle = {slow ? 6.5n : fast ? 3.5n : 4.5n}"
BRACKET_LOW = 0.1


def substitute(bench, pattern, replacement, count):
    found = len(re.findall(pattern, bench))
    if found != count:
        raise SpiceError(f"expected {count} matches of {pattern!r} in the margin bench, found {found}")
    return re.sub(pattern, replacement, bench)


def margin_bench():
    bench = (ROOT / "benches/margin.sp").read_text()
    bench = substitute(bench, r"cycle = \{slow \? [0-9.]+n : fast \? [0-9.]+n : [0-9.]+n\}", CYCLES, 1)
    return substitute(bench, r"\+ 0\.2\*supply", f"+ {BRACKET_LOW}*supply", 2)


def margin(path, folder, corner, seed):
    bench = margin_bench()
    return run(compose(bench, CORNERS[corner], [path], seed=seed), folder, ["sense_margin_mv"])


def timing(path, folder, corner, wordline):
    """Replica edges of the margin bench's first read, without mismatch."""
    times = TIMES.replace("xdut.xreplica.rwl", f"xdut.{wordline.lower()}")
    bench = margin_bench().replace(".endc", times + ".endc")
    names = ["rwl_ns", "det_ns", "sae_ns", "cross_ns", "sense_margin_mv"]
    return run(compose(bench, CORNERS[corner], [path]), folder, names)


def guarded(label, job, *args):
    started = time.monotonic()
    try:
        figures = job(*args)
    except SpiceError as error:
        print(f"  {label}: {error}", flush=True)
        return label, None
    print(f"  {label}: done in {time.monotonic() - started:.0f} s "
          f"({', '.join(f'{k} {v:.4g}' for k, v in figures.items() if k in ('read_pj', 'access_ns', 'sense_margin_mv', 'sae_ns', 'errors', 'part_q_drivers_pj', 'wake_ns', 'pd_na'))})",
          flush=True)
    return label, figures


def column_increase(folder):
    """The column block's own energy bench on its schematic and its extracted netlist, at tt."""
    bench = (ROOT / "benches/column_energy.sp").read_text()
    names = ["read_pj", "wl_pj", "cs_pj", "pchb_pj", "sae_pj"]
    found = {}
    for label, netlist in (("schematic", ROOT / "build/gds/rom16x16_column.spice"), ("extracted", EXTRACTED)):
        found[label] = run(compose(bench, CORNERS["tt"], [netlist]), folder / f"column_{label}", names)
    return found, sum(found["extracted"][name] - found["schematic"][name] for name in names)


def provenance():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "--", "benches", "designs", "ocaromsizer",
                             "doc/studies/topology", "doc/studies/read_topology.py"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout
    changed = [line[3:] for line in status.splitlines()]
    return commit + (f" with uncommitted changes to {', '.join(changed)}" if changed else "")


# Limits of the rows that the candidates must still meet
ACCESS_LIMIT = 4.0
WAKE_LIMIT = 10.0
LEAK_LIMIT = 10.0
MARGIN_LIMIT = 50.0
CHECK_TOLERANCE = 0.10


def figure(results, label, name):
    found = results.get(label)
    return None if found is None else found.get(name)


def show(value, digits=3):
    return "failed" if value is None else f"{value:.{digits}f}"


def margins(results, key, corner):
    values = [figure(results, f"{key} margin {corner} {seed}", "sense_margin_mv") for seed in SEEDS]
    if any(value is None for value in values):
        return None
    return statistics.mean(values), statistics.stdev(values), min(values)


def rows_met(results, key):
    """Whether a view still meets every other row this study runs, and what it misses."""
    missed = []
    checks = [
        ("access at ss_hot", figure(results, f"{key} access ss_hot", "access_ns"), lambda v: v <= ACCESS_LIMIT),
        ("pattern at tt", figure(results, f"{key} pattern tt", "errors"), lambda v: v == 0),
        ("wake at ss_hot", figure(results, f"{key} wake ss_hot", "wake_ns"), lambda v: v <= WAKE_LIMIT),
        ("leakage at tt", figure(results, f"{key} leak tt", "pd_na"), lambda v: v <= LEAK_LIMIT),
    ]
    for corner in MARGIN_CORNERS:
        found = margins(results, key, corner)
        checks.append((f"margin mean at {corner}", found and found[0], lambda v: v >= MARGIN_LIMIT))
    for name, value, holds in checks:
        if value is None:
            missed.append(f"{name} (no figure)")
        elif not holds(value):
            missed.append(name)
    return missed


def report(record):
    results, notes = record["results"], record["notes"]
    keys = [key for key in VIEWS if key in notes]
    lines = [
        "# Read path topology on the mixed view",
        "",
        f"Written by `{record['command']}` at commit {record['source']}, {len(results)} runs on "
        f"{record['workers']} workers, one core each, in {record['minutes']:.0f} minutes.",
        "",
        "The mixed view (ocaromsizer/rom/mixed.py) is the macro's schematic with the extracted netlist of",
        "rom16x16_column, written by `signoff extract`, in place of the array, precharge, mux and sense slices.",
        "Each candidate is a netlist change to a study copy of that view (doc/studies/topology/candidates.py).",
        "Where a candidate changes the column block, the nets it changes carry wiring estimated from the",
        "extracted capacitance, as the notes under the first table say. The decoder, control and header stay",
        "schematics without wiring, as the mixed view defines them. The replica has no layout either, but in every",
        "view except 'mixed' its bitline and any dummy wordline carry wiring estimated the same way, because",
        "without it the replica fires SAE before the extracted mux outputs have fallen.",
        "",
        "## Check of the mixed view",
        "",
    ]
    column = record.get("column")
    mixed = figure(results, "mixed energy", "read_pj")
    schematic = figure(results, "schematic energy", "read_pj")
    if column and mixed is not None and schematic is not None:
        found, increase = column
        expected = schematic + increase
        apart = mixed / expected - 1
        verdict = "within" if abs(apart) <= CHECK_TOLERANCE else "outside"
        lines += [
            f"The energy bench at tt gives {mixed:.3f} pJ on the mixed view and {schematic:.3f} pJ on the macro's "
            f"schematic. The column block's own energy bench (benches/column_energy.sp) at tt gives "
            f"{found['schematic']['read_pj']:.3f} pJ from VDDI on its schematic and "
            f"{found['extracted']['read_pj']:.3f} pJ on its extracted netlist, and its four driven lines add "
            + ", ".join(f"{found['extracted'][name] - found['schematic'][name]:+.3f} pJ ({label})"
                        for name, label in (("wl_pj", "wordline"), ("cs_pj", "column select"),
                                            ("pchb_pj", "precharge gate line"), ("sae_pj", "SAE")))
            + f", so extraction adds {increase:.3f} pJ in all. The schematic's read with that increase is "
            f"{expected:.3f} pJ, and the mixed view's figure is {100 * apart:+.1f}% from it, {verdict} the "
            f"{100 * CHECK_TOLERANCE:.0f}% that the check allows.",
            "",
        ]
    else:
        lines += ["The check could not be made: a run it needs has no figure.", ""]
    own = figure(results, "own_slice energy", "read_pj")
    present = figure(results, "present energy", "read_pj")
    if own is not None and present is not None:
        lines += [
            f"The view 'own_slice' puts the design's own slice, flattened from its schematic, in place of the "
            f"extracted slices with the same wiring estimate as the slice candidate. It reads at {own:.3f} pJ "
            f"against {present:.3f} pJ for the view 'present' ({100 * (own / present - 1):+.1f}%), which shows "
            "how far the estimate for a changed slice can be trusted.",
            "",
        ]

    # Energy by part
    lines += ["## Read energy by part", "",
              "The energy bench's read of word 0 after word 15 at tt, on the CI image, in pJ. The full row is the "
              "same view with every cell of row 0 programmed.", ""]
    lines.append("| Part | " + " | ".join(keys) + " |")
    lines.append("|---|" + "---|" * len(keys))
    for part in PARTS:
        lines.append(f"| {part.label} | " + " | ".join(show(figure(results, f"{key} energy", f"part_{part.key}_pj"))
                                                      for key in keys) + " |")
    for name, label, suffix in (("read_pj", "read_pj (the specification's row)", "energy"),
                                ("read_total_pj", "read_total_pj (the loads included)", "energy"),
                                ("read_pj", "read_pj, row 0 fully programmed", "full row energy")):
        lines.append(f"| {label} | " + " | ".join(show(figure(results, f"{key} {suffix}", name)) for key in keys)
                     + " |")
    lines += ["", "| View | What it is | Wiring estimates |", "|---|---|---|"]
    for key in keys:
        lines.append(f"| {key} | {VIEWS[key][0]} | {'; '.join(notes[key]) or 'none, the mixed view itself'} |")

    # Other rows
    lines += ["", "## Other rows", "",
              f"Margins are over seeds 1 to {len(SEEDS)} of the kit's mismatch models (mean, sigma, least), in mV. "
              f"The margin bench runs with every cycle lengthened ({CYCLES.split('= ')[1]} at ss, ff and tt) and the "
              f"bottom of its bracket at {BRACKET_LOW:g} of the supply, because on these views a read takes longer "
              "and the thresholds lie lower than on the schematic. "
              f"The limits are the specification's: access {ACCESS_LIMIT:g} ns, wake {WAKE_LIMIT:g} ns, leakage "
              f"{LEAK_LIMIT:g} nA, pattern errors 0, and a mean margin of {MARGIN_LIMIT:g} mV. The view 'mixed' "
              "runs the energy bench only.", "",
              "| View | Access at ss_hot (ns) | Pattern errors at tt | Wake at ss_hot (ns) | Leakage at tt (nA) "
              "| Margin at tt | Margin at ss_hot | Rows missed |",
              "|---|---|---|---|---|---|---|---|"]
    for key in keys:
        if key == "mixed":
            continue
        cells = [show(figure(results, f"{key} access ss_hot", "access_ns")),
                 show(figure(results, f"{key} pattern tt", "errors"), 0),
                 show(figure(results, f"{key} wake ss_hot", "wake_ns")),
                 show(figure(results, f"{key} leak tt", "pd_na"))]
        for corner in MARGIN_CORNERS:
            found = margins(results, key, corner)
            cells.append("failed" if found is None else f"{found[0]:.1f}, {found[1]:.1f}, {found[2]:.1f}")
        cells.append(", ".join(rows_met(results, key)) or "none")
        lines.append(f"| {key} | " + " | ".join(cells) + " |")

    # Replica timing
    timed = [key for key in keys if any(label.startswith(f"{key} replica ") for label in results)]
    if timed:
        lines += ["", "## Replica timing", "",
                  "The margin bench's first read (word 0) without mismatch, on the view and on its quarter replica "
                  "(a quarter of the replica bitline's drains, the same pull-down cells on the lines read). T_rbl "
                  "runs from the wordline that carries the replica cells at 50% to the detector's 50% rise, the "
                  "chain from there to SAE's 50% rise, and the data path from that wordline to the slowest mux "
                  "output's crossing of its own threshold. Lead is that crossing less SAE, so a positive lead fires "
                  "SAE before the slowest crossing. The architecture asks T_rbl of at least 4/3 of the lead that SAE needs "
                  "and a chain lead over the data path of at least T_rbl/4, in ps.", "",
                  "| View | Corner | T_rbl | Chain | Data path | Chain lead | Lead | T_rbl at least 4/3 of the need "
                  "| Chain lead at least T_rbl/4 | Quarter's T_rbl | Quarter's lead |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for key in timed:
            for corner in CORNERS:
                design = results.get(f"{key} replica {corner}")
                quarter = results.get(f"{key} quarter {corner}")
                if design is None:
                    lines.append(f"| {key} | {corner} | failed | | | | | | | | |")
                    continue
                parts = derived(design)
                need = -parts["lead"]
                first = "yes" if parts["t_rbl"] >= 4 / 3 * need else "no"
                second = "yes" if parts["chain_lead"] >= parts["t_rbl"] / 4 else "no"
                cut = derived(quarter) if quarter else None
                lines.append(f"| {key} | {corner} | {parts['t_rbl']:.0f} | {parts['chain']:.0f} | {parts['data']:.0f} | "
                             f"{parts['chain_lead']:.0f} | {parts['lead']:.0f} | {first} | {second} | "
                             + (f"{cut['t_rbl']:.0f} | {cut['lead']:.0f} |" if cut else "failed | failed |"))

    # The best views, each by its worse row's read, since the signed-off figure is the worst over a row's contents
    ranked = []
    for key in keys:
        reads = [figure(results, f"{key} {suffix}", "read_pj") for suffix in ("energy", "full row energy")]
        if None not in reads and key not in ("mixed", "own_slice"):
            ranked.append((max(reads), key))
    ranked.sort()
    met = [(value, key) for value, key in ranked if not rows_met(results, key)]
    lines += ["", "## Ranking", "",
              "Each view is ranked by the worse of its two reads, the CI image's row 0 and row 0 fully programmed, "
              "because the signed-off read energy is the worst over the row's contents.", ""]
    if met:
        best = ", ".join(f"{key} ({value:.3f} pJ)" for value, key in met[:3])
        reached = [key for value, key in met if value <= TARGET]
        lines.append(f"Of the views that meet every other row run here, the three lowest are {best}. "
                     + (f"{', '.join(reached)} reach the {TARGET:g} pJ that the architecture holds the mixed view to."
                        if reached else f"None reaches the {TARGET:g} pJ that the architecture holds the mixed view to."))
    else:
        lines.append("No view meets every other row run here.")
    missing = [f"{key} ({', '.join(rows_met(results, key))})" for value, key in ranked if rows_met(results, key)]
    if missing:
        lines += ["", "Views that miss a row run here: " + "; ".join(missing) + "."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--views", nargs="+", default=list(VIEWS), choices=list(VIEWS))
    parser.add_argument("--quick", action="store_true", help="energy runs only")
    parser.add_argument("--out", default=str(ROOT / "build/studies/read_topology"))
    parser.add_argument("--json", default=str(ROOT / "build/studies/read_topology/results.json"))
    parser.add_argument("--report", default=str(ROOT / "doc/studies/read_topology.md"))
    parser.add_argument("--from-json", action="store_true", help="write the report from an earlier run's record")
    args = parser.parse_args()
    if args.from_json:
        record = json.loads(Path(args.json).read_text())
        text = report(record).splitlines()
        text.insert(3, f"This report was written again from that run's record by `python3 doc/studies/read_topology.py "
                       f"--from-json` at commit {provenance()}; no run was repeated.")
        Path(args.report).write_text("\n".join(text) + "\n")
        print(f"wrote {args.report}")
        return

    config = load_config(ROOT / "designs/rom16x16.toml")
    kit = load_kit()
    out = Path(args.out)
    source = provenance()

    # Extract the column block as signoff does
    print("extracting rom16x16_column", flush=True)
    subprocess.run(["signoff", "extract", CONFIG, "rom16x16_column"], cwd=ROOT, check=True, capture_output=True)
    columns = change.Columns(config, kit)

    # Write every view
    paths, notes = {}, {}
    for key in args.views:
        paths[key], notes[key] = build_view(key, config, kit, columns, out / key)
        paths[key, "full"], _ = build_view(key, config, kit, columns, out / key, full_row=True)
        print(f"wrote {paths[key]}", flush=True)

    # Every run of the study
    jobs = []
    for key in args.views:
        folder = out / key
        jobs.append((f"{key} energy", energy, paths[key], folder / "energy"))
        jobs.append((f"{key} full row energy", energy, paths[key, "full"], folder / "full_energy"))
        if args.quick or key == "mixed":
            continue
        jobs.append((f"{key} access ss_hot", access, paths[key], folder / "access"))
        jobs.append((f"{key} pattern tt", pattern, paths[key], folder / "pattern"))
        jobs.append((f"{key} wake ss_hot", wake, paths[key], folder / "wake"))
        jobs.append((f"{key} leak tt", leak, paths[key], folder / "leak"))
        for corner in MARGIN_CORNERS:
            for seed in SEEDS:
                jobs.append((f"{key} margin {corner} {seed}", margin, paths[key], folder / f"margin_{corner}_{seed}",
                             corner, seed))
    if "mixed" in args.views:
        jobs.append(("schematic energy", energy, MACRO, out / "schematic"))
    replica_keys = [key for key in args.views if "replica" in VIEWS[key][1] or key == "present"]
    for key in replica_keys if not args.quick else []:
        divided = "divided" in VIEWS[key][1]
        wordline = "WL0_0" if divided else "WL0" if "replica" in VIEWS[key][1] else "xreplica.rwl"
        quarter, _ = build_view(key, config, kit, columns, out / key, quarter=True)
        for corner in CORNERS:
            jobs.append((f"{key} replica {corner}", timing, paths[key], out / key / f"replica_{corner}", corner, wordline))
            jobs.append((f"{key} quarter {corner}", timing, quarter, out / key / f"quarter_{corner}", corner, wordline))
    print(f"{len(jobs)} runs, about 2 minutes each on one core, on {args.workers} workers", flush=True)

    started = time.monotonic()
    with ThreadPoolExecutor(args.workers) as pool:
        futures = [pool.submit(guarded, label, job, *rest) for label, job, *rest in jobs]
        with ThreadPoolExecutor(1) as side:
            check = side.submit(column_increase, out / "column") if "mixed" in args.views else None
            results = dict(future.result() for future in futures)
            increase = check.result() if check else None
    minutes = (time.monotonic() - started) / 60

    record = {"source": source, "command": " ".join(["python3 doc/studies/read_topology.py", *sys.argv[1:]]),
              "minutes": minutes, "workers": args.workers, "notes": notes, "results": results,
              "column": increase, "cores": sorted(os.sched_getaffinity(0))}
    Path(args.json).parent.mkdir(parents=True, exist_ok=True)
    Path(args.json).write_text(json.dumps(record, indent=1))
    Path(args.report).write_text(report(record))
    print(f"wrote {args.json} and {args.report}")


if __name__ == "__main__":
    main()
