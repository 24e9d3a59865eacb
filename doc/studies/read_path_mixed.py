#!/usr/bin/env python3
"""Figures of the built read path on the mixed view"""

import argparse
import dataclasses
import json
import os
import re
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
from ocaromsizer.rom.config import load_config  # noqa: E402
from ocaromsizer.rom.energy import PARTS  # noqa: E402
from ocaromsizer.rom.mixed import write_mixed_view  # noqa: E402
from ocaromsizer.rom.netlister import macro_netlist, periphery_cells  # noqa: E402
from ocaromsizer.spice.runner import CORNERS, compose, run  # noqa: E402

import candidates as change  # noqa: E402
from read_topology import (BRACKET_LOW, CONFIG, CYCLES, EXTRACTED, MACRO, energy, figure, guarded, leak,  # noqa: E402
                           lean_sense, margin, pattern, show, timing, wake)
from replica_rule import quarter_replica  # noqa: E402
from replica_sweep import derived, provenance  # noqa: E402

SEEDS = (1, 2, 3, 4)
TARGET = 1.75

# Attempts at the read energy on the built view: the periphery's sizes that the read charges at their
# lower bounds, the slice without its sense inverter (design review R25), and the two together
LOWER_SIZES = {"w_wordline": 0.84, "replica_cells": 1, "replica_loads": 0}
ATTEMPTS = (
    ("lower sizes", "w_wordline 0.84 um, one replica cell on each local wordline, no load cell", LOWER_SIZES, False),
    ("lean slice", "the slice without its sense inverter, flattened into the extracted column block", {}, True),
    ("both", "the lower sizes and the slice without its sense inverter", LOWER_SIZES, True),
)


def replica_wiring(view, extracted, columns):
    """Wire the replica bitline, and each local wordline over the replica's columns at the far end.

    The replica has no layout yet. Its drains are taken as a block of columns beside the array, as many
    as the array's rows need to hold them, so the bitline runs that many column heights joined along a
    row, and every local wordline runs on over those columns to reach its pull-down cells.
    """
    config = view.config
    change.replica_wiring(view, extracted, columns)
    replica = periphery_cells(config, view.kit)["replica"]
    span = -(-replica.drains // config.rows) * columns.pitch
    per_um = change.wiring_per_um(extracted, r"WL\d+_\d+", columns.width)
    body = view.bodies[replica.name][1]
    for line in replica.lines:
        body.append([f"Cwire_{line}", line, "VSS", f"{per_um * span:.4g}f"])
    view.notes.append(f"each local wordline runs {span:.2f} um further over the replica's columns at {per_um:.3f} fF/um")


def program_row(view, row, columns):
    """Join every open drain on the row's local wordlines to its bitline."""
    ports, body = view.bodies[view.column]
    changed = 0
    for words in body:
        if change.is_device(words) and re.fullmatch(rf"WL{row}_\d+", words[2]):
            for index in (1, 3):
                if change.ANONYMOUS.fullmatch(words[index]):
                    words[index] = f"xarray_bl{columns.of(words)}"
                    changed += 1
    expected = sum(not view.config.programmed(row, column) for column in range(view.config.columns))
    if changed != expected:
        raise change.CandidateError(f"programmed {changed} open cells of row {row}, expected {expected}")
    view.notes.append(f"row {row} has every cell programmed ({changed} drains joined to their bitlines)")


def access(path, folder, corner):
    return run(compose((ROOT / "benches/read.sp").read_text(), CORNERS[corner], [path]), folder, ["access_ns"])


def build_view(config, kit, columns, folder, full_row=False, quarter=False, lean=False, macro=MACRO):
    folder.mkdir(parents=True, exist_ok=True)
    mixed = write_mixed_view(macro, EXTRACTED, config, folder / "mixed.spice")
    view = change.View(mixed.read_text(), config, kit)
    if lean:
        change.flatten_slices(view, lean_sense(kit, config.sizes), EXTRACTED)
    if full_row:
        program_row(view, 0, columns)
    if quarter:
        _, cut = quarter_replica(kit, config.sizes, periphery_cells(config, kit)["replica"].lines)
        view.replace(cut)
    replica_wiring(view, EXTRACTED, columns)
    name = "full_row" if full_row else "quarter" if quarter else "view"
    path = folder / f"{name}.spice"
    path.write_text(f"* {config.name}: mixed view with the replica's wiring estimated, written by "
                    f"doc/studies/read_path_mixed.py\n" + view.text())
    return path, view.notes


def attempt_view(config, kit, columns, folder, sizes, lean):
    """The built view with periphery sizes changed, written from the netlister, and the lean slice if asked."""
    folder.mkdir(parents=True, exist_ok=True)
    config = dataclasses.replace(config, sizes={**config.sizes, **sizes})
    macro = folder / "macro.spice"
    macro.write_text(macro_netlist(config, kit))
    return build_view(config, kit, columns, folder, lean=lean, macro=macro)


def report(record):
    results, notes = record["results"], record["notes"]
    read = figure(results, "energy", "read_pj")
    full = figure(results, "full row energy", "read_pj")
    lines = [
        "# The built read path on the mixed view",
        "",
        f"Written by `{record['command']}` at commit {record['source']}, {len(results)} runs on {record['workers']} "
        f"workers, one core each, in {record['minutes']:.0f} minutes.",
        "",
        "The mixed view (ocaromsizer/rom/mixed.py) is the macro's schematic with the extracted netlist of",
        "rom16x16_column, written by `signoff extract`, in place of the array, precharge, mux and sense slices.",
        "The decoder, control and header are schematics without wiring. The replica has no layout, so its",
        "bitline and the local wordlines' run over its columns carry wiring estimated from the extraction:",
        "; ".join(notes) + ".",
        "",
        "## Read energy by part",
        "",
        "The energy bench's read of word 0 after word 15 at tt, in pJ, on the CI image and with every cell of",
        "row 0 programmed.",
        "",
        "| Part | CI image | Row 0 fully programmed |",
        "|---|---|---|",
    ]
    for part in PARTS:
        lines.append(f"| {part.label} | {show(figure(results, 'energy', f'part_{part.key}_pj'))} | "
                     f"{show(figure(results, 'full row energy', f'part_{part.key}_pj'))} |")
    lines.append(f"| read_pj (the specification's row) | {show(read)} | {show(full)} |")
    lines.append(f"| read_total_pj (the loads included) | {show(figure(results, 'energy', 'read_total_pj'))} | "
                 f"{show(figure(results, 'full row energy', 'read_total_pj'))} |")
    if read is not None:
        verdict = "meets" if read <= TARGET else "misses"
        lines += ["", f"The read on the mixed view {verdict} the {TARGET:g} pJ that the architecture holds this "
                      f"view to, by {abs(read - TARGET):.3f} pJ."]

    # Other rows
    lines += ["", "## Other rows", "",
              f"Margins are over seeds 1 to {len(SEEDS)} of the kit's mismatch models (mean, sigma, least), in mV. As "
              f"in the study Read path topology on the mixed view, the margin bench runs with every cycle lengthened "
              f"({CYCLES.split('= ')[1]} at ss, ff and tt) and the bottom of its bracket at {BRACKET_LOW:g} of the "
              "supply.", "",
              "| Figure | tt | ss_hot | ff_cold |", "|---|---|---|---|"]
    lines.append("| Access (ns) | " + " | ".join(show(figure(results, f"access {corner}", "access_ns"))
                                               for corner in CORNERS) + " |")
    cells = []
    for corner in CORNERS:
        values = [figure(results, f"margin {corner} {seed}", "sense_margin_mv") for seed in SEEDS]
        if any(value is None for value in values):
            cells.append("failed")
            continue
        mean = sum(values) / len(values)
        sigma = (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5
        cells.append(f"{mean:.1f}, {sigma:.1f}, {min(values):.1f}")
    lines.append("| Margin (mV) | " + " | ".join(cells) + " |")
    lines += ["", f"Pattern errors at tt: {show(figure(results, 'pattern tt', 'errors'), 0)}. Wake at ss_hot: "
                  f"{show(figure(results, 'wake ss_hot', 'wake_ns'))} ns. Leakage at tt: "
                  f"{show(figure(results, 'leak tt', 'pd_na'))} nA."]

    # Replica timing
    lines += ["", "## Replica timing", "",
              "The margin bench's first read (word 0) without mismatch, on the view and with a quarter replica (a "
              "quarter of the replica bitline's drains, the pull-down cells kept on WL0_0 and WL3_3). Times in ps, "
              "defined as in the study Replica cell counts against the replica rules.", "",
              "| Corner | T_rbl | Chain | Data path | Chain lead | Lead | Chain lead at least T_rbl/4 "
              "| Quarter's T_rbl | Quarter's lead |", "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        design, cut = results.get(f"replica {corner}"), results.get(f"quarter {corner}")
        if design is None:
            lines.append(f"| {corner} | failed | | | | | | | |")
            continue
        parts = derived(design)
        holds = "yes" if parts["chain_lead"] >= parts["t_rbl"] / 4 else "no"
        quarter = derived(cut) if cut else None
        lines.append(f"| {corner} | {parts['t_rbl']:.0f} | {parts['chain']:.0f} | {parts['data']:.0f} | "
                     f"{parts['chain_lead']:.0f} | {parts['lead']:.0f} | {holds} | "
                     + (f"{quarter['t_rbl']:.0f} | {quarter['lead']:.0f} |" if quarter else "failed | failed |"))
    if "attempts" in record:
        lines += attempts_report(record["attempts"], read)
    return "\n".join(lines) + "\n"


def attempts_report(attempts, read):
    """The attempts at the read energy, each against the built view's read_pj."""
    results = attempts["results"]
    lines = ["", "## Attempts at the read energy", "",
             f"Written by `{attempts['command']}` at commit {attempts['source']}, {len(results)} runs on "
             f"{attempts['workers']} workers, one core each, in {attempts['minutes']:.0f} minutes. Each attempt is the "
             "view above with one change: the periphery's sizes are written into the macro's netlist by the "
             "netlister, and the slice without its sense inverter (doc/studies/topology/lean_sense.py) is flattened "
             "into the extracted column block, keeping the wiring of the nodes that it shares with the extracted "
             "slice. read_pj is at tt; the margin and the lead come from the margin bench's first read without "
             "mismatch.", "",
             "| Attempt | Change | read_pj (pJ) | Saved (pJ) | Access at ss_hot (ns) | Margin tt / ss_hot / ff_cold "
             "(mV) | Lead tt / ss_hot / ff_cold (ps) | Chain lead at least T_rbl/4 |",
             "|---|---|---|---|---|---|---|---|"]
    best = None
    for key, text, _, _ in ATTEMPTS:
        value = figure(results, f"{key}: energy", "read_pj")
        saved = show(read - value) if value is not None and read is not None else "failed"
        margin_cells, leads, holds = [], [], []
        for corner in CORNERS:
            timing_result = results.get(f"{key}: replica {corner}")
            if timing_result is None:
                margin_cells.append("failed")
                leads.append("failed")
                continue
            parts = derived(timing_result)
            margin_cells.append(f"{timing_result['sense_margin_mv']:.1f}")
            leads.append(f"{parts['lead']:.0f}")
            if parts["chain_lead"] >= parts["t_rbl"] / 4:
                holds.append(corner)
        lines.append(f"| {key} | {text} | {show(value)} | {saved} | "
                     f"{show(figure(results, f'{key}: access ss_hot', 'access_ns'))} | {' / '.join(margin_cells)} | "
                     f"{' / '.join(leads)} | {', '.join(holds) or 'none'} |")
        if value is not None and (best is None or value < best[1]):
            best = (key, value)
    if best is not None:
        verdict = "meets" if best[1] <= TARGET else "misses"
        lines += ["", f"The best attempt, {best[0]}, reads at {best[1]:.3f} pJ and {verdict} the {TARGET:g} pJ of this "
                      f"view by {abs(best[1] - TARGET):.3f} pJ."]
    for key, notes in attempts["notes"].items():
        lines += ["", f"The view of the attempt {key}: " + "; ".join(notes) + "."]
    return lines


def run_attempts(args, config, kit, columns, out, source, command):
    """Run each attempt's energy, access and replica timing, and add them to the record of the last full run."""
    path = out / "results.json"
    if not path.is_file():
        raise SystemExit(f"{path}: no record of a full run; run the study without --attempts first")
    record = json.loads(path.read_text())
    jobs, notes = [], {}
    for key, _, sizes, lean in ATTEMPTS:
        folder = out / "attempts" / key.replace(" ", "_")
        view, notes[key] = attempt_view(config, kit, columns, folder, sizes, lean)
        jobs.append((f"{key}: energy", energy, view, folder / "energy"))
        jobs.append((f"{key}: access ss_hot", access, view, folder / "access_ss_hot", "ss_hot"))
        for corner in CORNERS:
            jobs.append((f"{key}: replica {corner}", timing, view, folder / f"replica_{corner}", corner, "WL0_0"))
    print(f"{len(jobs)} runs of the attempts on {args.workers} workers", flush=True)
    started = time.monotonic()
    with ThreadPoolExecutor(args.workers) as pool:
        futures = [pool.submit(guarded, label, job, *rest) for label, job, *rest in jobs]
        results = dict(future.result() for future in futures)
    record["attempts"] = {"source": source, "command": command, "minutes": (time.monotonic() - started) / 60,
                          "workers": args.workers, "notes": notes, "results": results}
    path.write_text(json.dumps(record, indent=1))
    Path(args.report).write_text(report(record))
    print(f"wrote {path} and {args.report}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--out", default=str(ROOT / "build/studies/read_path_mixed"))
    parser.add_argument("--report", default=str(ROOT / "doc/studies/read_path_mixed.md"))
    parser.add_argument("--attempts", action="store_true",
                        help="run only the attempts at the read energy, and add them to the last run's record")
    args = parser.parse_args()

    config = load_config(ROOT / "designs/rom16x16.toml")
    kit = load_kit()
    out = Path(args.out)
    source = provenance()

    # Extract the column block as signoff does
    print("extracting rom16x16_column", flush=True)
    subprocess.run(["signoff", "extract", CONFIG, "rom16x16_column"], cwd=ROOT, check=True, capture_output=True)
    columns = change.Columns(config, kit)
    command = " ".join(["python3 doc/studies/read_path_mixed.py", *sys.argv[1:]])
    cores = sorted(os.sched_getaffinity(0))
    if len(cores) < os.cpu_count():
        command = f"taskset -c {','.join(map(str, cores))} {command}"
    if args.attempts:
        run_attempts(args, config, kit, columns, out, source, command)
        return
    view, notes = build_view(config, kit, columns, out / "view")
    full, _ = build_view(config, kit, columns, out / "full_row", full_row=True)
    quarter, _ = build_view(config, kit, columns, out / "quarter", quarter=True)

    # Every run
    jobs = [("energy", energy, view, out / "energy"), ("full row energy", energy, full, out / "full_energy"),
            ("pattern tt", pattern, view, out / "pattern"), ("wake ss_hot", wake, view, out / "wake"),
            ("leak tt", leak, view, out / "leak")]
    for corner in CORNERS:
        jobs.append((f"access {corner}", access, view, out / f"access_{corner}", corner))
        jobs.append((f"replica {corner}", timing, view, out / f"replica_{corner}", corner, "WL0_0"))
        jobs.append((f"quarter {corner}", timing, quarter, out / f"quarter_{corner}", corner, "WL0_0"))
        for seed in SEEDS:
            jobs.append((f"margin {corner} {seed}", margin, view, out / f"margin_{corner}_{seed}", corner, seed))
    print(f"{len(jobs)} runs, about 2 minutes each on one core, on {args.workers} workers", flush=True)

    started = time.monotonic()
    with ThreadPoolExecutor(args.workers) as pool:
        futures = [pool.submit(guarded, label, job, *rest) for label, job, *rest in jobs]
        results = dict(future.result() for future in futures)
    minutes = (time.monotonic() - started) / 60
    record = {"source": source, "command": command, "minutes": minutes, "workers": args.workers, "notes": notes,
              "results": results}
    (out / "results.json").write_text(json.dumps(record, indent=1))
    Path(args.report).write_text(report(record))
    print(f"wrote {out / 'results.json'} and {args.report}")


if __name__ == "__main__":
    main()
