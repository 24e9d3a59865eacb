"""Robust sizing of a sampled problem at a joint yield target"""

from dataclasses import dataclass, field

import numpy as np

from .budget import budget, check_budget, fit_largest_excursion, largest_excursion, row_target
from .ellipsoid import ellipsoid_constraints, psi
from .gp import Constraint, solve
from .posy import extend
from .robust import fit_with_offsets, nominal, robust_constraints, row_limit
from .samples import read_samples
from .uncertainty import covariance, group_sigma, load_pelgrom, whitening

# Bounds of each row's r variables, as fractions of the row's limit
RADIUS_BOUNDS = (1e-6, 1e3)
METHODS = ("conic", "ellipsoid")

# Rounds of whitening at the last optimum where a spatial term correlates the groups, and the settling
SPATIAL_ROUNDS = 20
SPATIAL_SETTLE = 1e-4


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Sizing:
    """A sampled problem, the figure to minimise, the rows to hold and the device groups' areas."""

    problem: object
    objective: str
    rows: tuple
    groups: tuple
    samples: str


@dataclass
class RowResult:
    row: object
    nominal: float
    budget: float
    radii: dict = field(default_factory=dict)


@dataclass
class SizedDesign:
    method: str
    eta: float
    s: float
    target: float
    s_max: float
    s_max_fit: object
    design: dict
    objective: float
    rows: list
    solution: object


def size(sizing, eta, samples=None, pelgrom=None, spatial=None, method="conic"):
    """Fit the samples, budget each row at the joint yield eta, and solve the robust GP.

    The conic method budgets each row by Phi^-1 of its share of eta; the ellipsoidal baseline holds
    every row over the ellipsoid of radius psi that contains a fraction eta of the whitened offsets.
    """
    if method not in METHODS:
        raise SizingError(f"method '{method}' is not one of {', '.join(METHODS)}")
    table = read_samples(samples or sizing.samples)
    design = tuple(variable.name for variable in sizing.problem.variables)
    names = [group.name for group in sizing.groups]
    pelgrom = load_pelgrom() if pelgrom is None else pelgrom

    # Budget every row alike, refused past the samples' reach
    s = budget(eta, len(sizing.rows)) if method == "conic" else psi(eta, len(sizing.groups))
    s_max, per_point = largest_excursion(table, sizing.groups, pelgrom, spatial)
    check_budget(s, s_max)
    s_max_fit = fit_largest_excursion(per_point[list(design)], per_point["s_max"], design)

    # Fit each figure with the group offsets
    sigmas = {group.name: group_sigma(group, pelgrom) for group in sizing.groups}
    objective = nominal(fit_with_offsets(table, sizing.objective, names).posynomial, design)
    fits = {row.figure: fit_with_offsets(table, row.figure, names, lower=row.lower).posynomial
            for row in sizing.rows}
    build = robust_constraints if method == "conic" else ellipsoid_constraints
    boxes = {variable.name: (variable.lower, variable.upper) for variable in sizing.problem.variables}

    def solve_with(root):
        """The robust GP with the groups independent (root None) or whitened by a root held fixed."""
        parts, radii = [], {}
        for row in sizing.rows:
            constraints, row_radii = build(row, fits[row.figure], design, sigmas, s, root)
            parts += constraints
            limit = row_limit(row)
            radii.update({radius: (limit * RADIUS_BOUNDS[0], limit * RADIUS_BOUNDS[1]) for radius in row_radii})
        variables = design + tuple(radii)
        bounds = {**boxes, **radii}
        constraints = [Constraint(name, extend(lhs, variables),
                                  rhs if np.isscalar(rhs) else extend(rhs, variables)) for name, lhs, rhs in parts]
        return solve(extend(objective, variables), constraints, bounds), radii

    # Solve once for independent groups; with a spatial term, whiten at the last optimum until it settles
    if spatial is None:
        solution, radii = solve_with(None)
    else:
        point = {name: float(np.sqrt(lower * upper)) for name, (lower, upper) in boxes.items()}
        for _ in range(SPATIAL_ROUNDS):
            root = whitening(covariance(sizing.groups, pelgrom, point, spatial))
            solution, radii = solve_with(root)
            moved = max(abs(np.log(solution.values[name] / point[name])) for name in design)
            point = {name: solution.values[name] for name in design}
            if moved < SPATIAL_SETTLE:
                break
        else:
            raise SizingError(f"the design still moved by {moved:.2e} in log after {SPATIAL_ROUNDS} rounds of "
                              "whitening at the last optimum")

    # Report each row's nominal value and budget term at the optimum
    point = {name: solution.values[name] for name in design}
    rows = []
    for row in sizing.rows:
        value = float(nominal(fits[row.figure], design)(np.array([[point[name] for name in design]]))[0])
        used = {radius: solution.values[radius] for radius in radii if radius.endswith("_" + row.figure)}
        rows.append(RowResult(row, 1 / value if row.lower else value, s * sum(used.values()), used))
    target = row_target(eta, len(sizing.rows)) if method == "conic" else eta
    return SizedDesign(method, eta, s, target, s_max, s_max_fit, point, solution.objective, rows, solution)


def report(sized, objective):
    if sized.method == "conic":
        lines = [f"joint yield target {sized.eta:g}: each of {len(sized.rows)} rows at {sized.target:.6g}, budget "
                 f"s = {sized.s:.4f} whitened sigma; the samples reach s_max = {sized.s_max:.3f}"]
        budget_text = "s (r1 + r2)"
    else:
        lines = [f"joint yield target {sized.eta:g}, ellipsoidal: every row over the ellipsoid of radius psi = "
                 f"{sized.s:.4f} whitened sigma; the samples reach s_max = {sized.s_max:.3f}"]
        budget_text = "psi r"
    lines += sized.s_max_fit.report()
    lines.append("design: " + ", ".join(f"{name} = {value:.4g}" for name, value in sized.design.items()))
    lines.append(f"{objective} = {sized.objective:.4g} (fitted, nominal)")
    for result in sized.rows:
        row = result.row
        sense = "at least" if row.lower else "at most"
        term = "1/" + row.figure if row.lower else row.figure
        lines.append(f"{row.figure}: nominal {result.nominal:.4g}, {sense} {row.limit:g}; budget term {budget_text} = "
                     f"{result.budget:.4g} on {term}")
    return lines
