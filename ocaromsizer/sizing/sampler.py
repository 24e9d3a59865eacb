"""Sampler of design points and their perturbed instances"""

import shlex
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from ocaromsizer.spice.runner import SpiceError, compose, render, run

from .problem import OFFSET
from .samples import SampleError, write_samples
from .uncertainty import whitening


@dataclass(frozen=True)
class Job:
    point: int
    instance: int
    deck: str
    folder: str
    expect: tuple


@dataclass(frozen=True)
class Outcome:
    values: dict
    status: str
    error: str
    seconds: float


def design_points(problem, count, generator):
    """Latin hypercube in the log of each variable: one point in each of count strata of every variable."""
    lower = np.log([variable.lower for variable in problem.variables])
    upper = np.log([variable.upper for variable in problem.variables])
    strata = np.stack([generator.permutation(count) for _ in problem.variables], axis=1)
    fraction = (strata + generator.random(strata.shape)) / count
    return np.exp(lower + fraction * (upper - lower))


def group_offsets(problem, count, generator):
    """Threshold offsets of the device groups in volts, one row an instance."""
    normal = generator.standard_normal((count, len(problem.groups)))
    if not problem.groups:
        return normal
    return normal @ whitening(problem.offset_covariance())


def plan(problem, points, perturbations, seed):
    """Design points and instances, the nominal instance 0 of each point first."""
    if points < 1:
        raise SampleError(f"{problem.name}: {points} design points; at least one is needed")
    if perturbations < 0:
        raise SampleError(f"{problem.name}: {perturbations} perturbations cannot be drawn")
    if perturbations and not problem.groups:
        raise SampleError(f"{problem.name}: perturbations need device groups, and the problem has none")

    # Draw the points, then the offsets
    generator = np.random.default_rng(seed)
    values = design_points(problem, points, generator)
    offsets = group_offsets(problem, points * perturbations, generator).reshape(
        points, perturbations, len(problem.groups)
    )

    # List the instances
    rows = []
    for point in range(points):
        nominal = np.zeros(len(problem.groups))
        for instance, shift in enumerate([nominal, *offsets[point]]):
            row = {"point": point, "instance": instance}
            row.update({variable.name: values[point, j] for j, variable in enumerate(problem.variables)})
            row.update({OFFSET + group.name: shift[k] for k, group in enumerate(problem.groups)})
            rows.append(row)
    return pd.DataFrame(rows)


def deck(problem, row):
    """The deck of one instance, with the corner's models."""
    values = {variable.name: float(row[variable.name]) for variable in problem.variables}
    values["offsets"] = {group.name: float(row[OFFSET + group.name]) for group in problem.groups}
    values["corner"] = problem.corner_model
    return compose(render(problem.template, values, problem.search), problem.corner_model)


def attempt(job, simulate=run):
    """Run one instance; a failed run comes back as failed, never raised."""
    start = time.perf_counter()
    try:
        values = simulate(job.deck, job.folder, job.expect)
        status, error = "ok", ""
    except SpiceError as failure:
        values, status, error = {}, "failed", str(failure).split("; see ")[0]
    return Outcome(values, status, error, time.perf_counter() - start)


def run_folder(point, instance):
    return f"p{point:03d}_i{instance:02d}"


def sample(problem, points, perturbations, seed, folder, workers=2, executor=None, command=None,
           simulate=run):
    """Simulate every instance and return the sample table, with its seed and command in attrs."""
    if workers < 1:
        raise SampleError(f"{workers} workers cannot run anything")
    table = plan(problem, points, perturbations, seed)
    root = Path(folder).resolve()
    root.mkdir(parents=True, exist_ok=True)
    expect = tuple(figure.name for figure in problem.figures)

    # Write the decks, each run in a folder of its own
    jobs = []
    for _, row in table.iterrows():
        name = run_folder(int(row["point"]), int(row["instance"]))
        jobs.append(Job(int(row["point"]), int(row["instance"]), deck(problem, row), str(root / name), expect))

    own = executor is None
    if own:
        executor = ProcessPoolExecutor(max_workers=workers)
    try:
        outcomes = spread(problem, jobs, executor, workers, simulate)
    finally:
        if own:
            executor.shutdown()

    # Collect the figures, failed runs with their logs
    table["status"] = [outcome.status for outcome in outcomes]
    table["error"] = [outcome.error for outcome in outcomes]
    table["log"] = [f"{run_folder(job.point, job.instance)}/run.log" for job in jobs]
    for name in expect:
        table[name] = [outcome.values.get(name, np.nan) for outcome in outcomes]
    table = table[list(problem.columns)]
    table.attrs.update(describe(problem, seed, command, folder))
    return table


def spread(problem, jobs, executor, workers, simulate):
    """Run the first job alone to time it, then the rest on the workers; outcomes in job order."""
    started = time.perf_counter()
    first = executor.submit(attempt, jobs[0], simulate).result()
    total = len(jobs)
    seconds = total * first.seconds
    plural = "s" if workers > 1 else ""
    print(f"{problem.name}: {total} runs x {first.seconds:.2f} s (measured on the first run) = {seconds:.0f} s of "
          f"simulation, about {seconds / workers:.0f} s on {workers} worker{plural}", flush=True)

    outcomes = {0: first}
    futures = {executor.submit(attempt, job, simulate): index for index, job in enumerate(jobs) if index}
    step = max(1, total // 10)
    for future in as_completed(futures):
        outcomes[futures[future]] = future.result()
        done = len(outcomes)
        if done % step == 0 or done == total:
            failed = sum(outcome.status == "failed" for outcome in outcomes.values())
            print(f"{problem.name}: {done} of {total} runs done, {failed} failed, "
                  f"{time.perf_counter() - started:.1f} s", flush=True)
    return [outcomes[index] for index in range(total)]


def describe(problem, seed, command, root):
    return {
        "problem": problem.name,
        "command": shlex.join(sys.argv) if command is None else command,
        "seed": int(seed),
        "corner": problem.corner,
        "variables": [variable.name for variable in problem.variables],
        "groups": [group.name for group in problem.groups],
        "figures": [figure.name for figure in problem.figures],
        "lower limits": [figure.name for figure in problem.figures if figure.lower_limit],
        "runs": str(root),
    }


def sample_command(problem, prog, arguments, args, runs):
    """Sample a problem for a command line, write the table to args.out with the command, and report."""
    out = Path(args.out)
    command = shlex.join([*prog.split(), *arguments])
    table = sample(problem, args.points, args.perturbations, args.seed, runs, workers=args.workers, command=command)
    write_samples(table, out)
    print(f"wrote {out}, {int((table['status'] == 'failed').sum())} of {len(table)} runs failed")
    return 0
