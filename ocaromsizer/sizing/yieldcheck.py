"""Monte Carlo yield check of a sized design"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.stats import binom

from ocaromsizer.spice.runner import compose, render, run

RUNS = 40
SEED = 40
TAIL = 0.005


class YieldError(ValueError):
    pass


@dataclass(frozen=True)
class YieldResult:
    eta: float
    runs: int
    passed: int
    lower: int
    upper: int
    failures: list
    seed: int

    @property
    def zero_failures(self):
        """The probability that every run passes at the target yield."""
        return self.eta ** self.runs

    @property
    def within(self):
        return self.lower <= self.passed <= self.upper


def bounds(eta, runs, tail=TAIL):
    """Counts of passing runs that a true yield of eta gives with probability at least 1 - 2 tail."""
    if not 0 < eta < 1 or runs < 1:
        raise YieldError(f"no binomial bounds for a yield of {eta:g} over {runs} runs")
    return int(binom.ppf(tail, runs, eta)), int(binom.isf(tail, runs, eta))


def judge(rows, figures, runs):
    """The runs that meet every row, and each failing run as (run, [(figure, value, limit, sense)])."""
    failures = []
    for index in range(runs):
        missed = []
        for row in rows:
            name = f"{row.figure}_{index}"
            if name not in figures or not math.isfinite(figures[name]):
                raise YieldError(f"run {index} printed no finite {row.figure}")
            value = figures[name]
            if (value < row.limit) if row.lower else (value > row.limit):
                missed.append((row.figure, value, row.limit, "at least" if row.lower else "at most"))
        if missed:
            failures.append((index, missed))
    return runs - len(failures), failures


def check(problem, rows, design, eta, folder, offsets=None, runs=RUNS, seed=SEED):
    """Run the design's copies in one deck with the kit's mismatch models and count the runs that pass.

    Every copy draws its own mismatch from the kit's models under one fixed seed. offsets gives each
    copy's group offsets in volts on top of them (runs by groups); none means zero.
    """
    groups = [group.name for group in problem.groups]
    shifts = np.zeros((runs, len(groups))) if offsets is None else np.asarray(offsets, dtype=float)
    if shifts.shape != (runs, len(groups)) or not np.all(np.isfinite(shifts)):
        raise YieldError(f"offsets must be finite, {runs} runs by {len(groups)} groups")
    chains = [dict(zip(groups, map(float, shift))) for shift in shifts]
    values = {name: float(value) for name, value in design.items()}
    deck = render(problem.template, {**values, "chains": chains, "corner": problem.corner_model}, problem.search)
    expect = [f"{row.figure}_{index}" for row in rows for index in range(runs)]
    figures = run(compose(deck, problem.corner_model, seed=seed), Path(folder), expect)
    passed, failures = judge(rows, figures, runs)
    lower, upper = bounds(eta, runs)
    return YieldResult(eta, runs, passed, lower, upper, failures, seed)


def report(result):
    lines = [f"yield check: {result.passed} of {result.runs} runs meet every constraint (seed {result.seed}); "
             f"binomial bounds at eta {result.eta:g}: {result.lower} to {result.upper}; "
             f"probability of no failing run at the target: {result.zero_failures:.3f}"]
    for index, missed in result.failures:
        text = ", ".join(f"{figure} {value:.4g} against {sense} {limit:g}" for figure, value, limit, sense in missed)
        lines.append(f"  failing run {index}: {text}")
    if not result.within:
        lines.append(f"yield check failed: {result.passed} of {result.runs} lies outside {result.lower} to "
                     f"{result.upper}")
    return lines
