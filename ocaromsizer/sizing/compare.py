"""Conic budget against ellipsoidal uncertainty over a sweep of yield targets and limits"""

import dataclasses
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .budget import BudgetError
from .gp import Infeasible
from .size import METHODS, size
from .yieldcheck import RUNS, check

ETAS = (0.8, 0.9, 0.95, 0.99)


@dataclass(frozen=True)
class Case:
    method: str
    eta: float
    limit: float
    feasible: bool
    reason: str = ""
    design: tuple = ()
    energy: float = float("nan")
    passed: int = -1
    lower: int = -1
    runs: int = RUNS

    @property
    def meets(self):
        """The Monte Carlo count lies at or above the lower binomial bound of the target."""
        return self.feasible and self.passed >= self.lower


def run_case(sizing, method, eta, limit, folder, runs=RUNS):
    """Size one problem of the sweep and, where it is feasible, check it by Monte Carlo."""
    row = dataclasses.replace(sizing.rows[0], limit=limit)
    problem = dataclasses.replace(sizing, rows=(row,))
    try:
        sized = size(problem, eta, method=method)
    except (Infeasible, BudgetError) as error:
        return Case(method, eta, limit, False, str(error).splitlines()[0])
    result = check(problem.problem, problem.rows, sized.design, eta, folder, runs=runs)
    return Case(method, eta, limit, True, "", tuple(sized.design.items()), sized.objective, result.passed,
                result.lower, runs)


def compare(sizing, limits, etas=ETAS, folder="build/compare", workers=2, runs=RUNS):
    """Every method at every target and limit, the yield checks spread over the workers."""
    if len(sizing.rows) != 1:
        raise ValueError("the sweep moves the limit of a sizing with one row")
    jobs = [(method, eta, limit) for method in METHODS for eta in etas for limit in limits]
    print(f"{len(jobs)} problems: {len(METHODS)} methods, {len(etas)} targets, {len(limits)} limits, each feasible "
          f"one checked by {runs} runs in one deck, on {workers} workers", flush=True)
    with ProcessPoolExecutor(max_workers=workers) as executor:
        futures = [executor.submit(run_case, sizing, method, eta, limit,
                                   Path(folder) / f"{method}_{eta:g}_{limit:g}", runs)
                   for method, eta, limit in jobs]
        cases = []
        for future in futures:
            cases.append(future.result())
            case = cases[-1]
            state = f"{case.passed} of {case.runs} pass" if case.feasible else "infeasible"
            print(f"  {case.method} at eta {case.eta:g}, limit {case.limit:g}: {state}", flush=True)
    return cases


def counts(cases):
    """For each method, the problems, the feasible ones and those of them that meet their target."""
    return {method: (sum(case.method == method for case in cases),
                     sum(case.method == method and case.feasible for case in cases),
                     sum(case.method == method and case.meets for case in cases)) for method in METHODS}


def count_lines(cases):
    lines = []
    for method, (problems, feasible, meets) in counts(cases).items():
        lines.append(f"{method}: {feasible} of {problems} problems feasible, {meets} of those meet their target "
                     f"in the Monte Carlo")
    return lines
