"""Yield budget and the largest whitened excursion"""

import math
import numbers
from dataclasses import dataclass

import numpy as np
import pandas as pd
from scipy.stats import norm

from .problem import OFFSET
from .uncertainty import UncertaintyError, covariance, whiten, whitening


class BudgetError(ValueError):
    pass


# Budget of one row

def row_target(eta, rows):
    """Yield each of rows constraints must meet for a joint yield eta: 1 - (1 - eta) / rows."""
    if isinstance(eta, bool) or not isinstance(eta, numbers.Real) or not math.isfinite(eta):
        raise BudgetError(f"yield target {eta!r} is not a finite number")
    if not 0.5 < eta < 1:
        raise BudgetError(f"yield target {eta!r} must lie strictly between 0.5 and 1")
    if isinstance(rows, bool) or not isinstance(rows, numbers.Integral) or rows < 1:
        raise BudgetError(f"{rows!r} rows is not a positive whole number of constraints")
    return 1 - (1 - eta) / int(rows)


def budget(eta, rows=1):
    """Budget s in whitened sigma units, Phi^-1 of the row target."""
    return float(norm.ppf(row_target(eta, rows)))


def check_budget(s, s_max):
    """Refuse a budget past the largest sampled excursion, which the samples do not reach."""
    if not (math.isfinite(s) and math.isfinite(s_max)):
        raise BudgetError(f"budget s = {s} and s_max = {s_max} must both be finite to be compared")
    if s > s_max:
        raise BudgetError(f"budget s = {s:.4f} sigma is above s_max = {s_max:.4f} sigma, the largest whitened "
                          "excursion of the samples, so the samples do not reach it; sample more instances or "
                          "lower the yield target")


# Excursions of a sample table

def numeric(table, name):
    """One column as floats; a missing, garbled, NaN or infinite cell fails with its place."""
    if name not in table.columns:
        raise BudgetError(f"the sample table has no column '{name}'")
    column = table[name]
    values = pd.to_numeric(column, errors="coerce").astype(float)
    for position, (cell, value) in enumerate(zip(column, values)):
        if math.isfinite(value):
            continue
        place = f"{name}, row {position}"
        if name not in ("point", "instance"):
            place += f" (point {table['point'].iloc[position]}, instance {table['instance'].iloc[position]})"
        if isinstance(cell, str) and cell.strip().lower() not in ("nan", "inf", "-inf", "+inf"):
            raise BudgetError(f"{place}: '{cell}' is not a number")
        raise BudgetError(f"{place}: {cell} is not a finite number")
    return values.to_numpy()


def design_names(table, groups):
    """The design variables: the table's own list where it has one, else those the group areas use."""
    if "variables" in table.attrs:
        return list(table.attrs["variables"])
    names = []
    for group in groups:
        names += [name for name in group.area.names if name not in names]
    return names


def excursions(table, groups, pelgrom, spatial=None):
    """2-norm of each perturbed instance's whitened offsets, whitened at its own design point.

    Returns a table of point, instance and excursion, one row per instance above 0.
    """
    if not len(groups):
        raise BudgetError("no device group, so no offsets to whiten")
    points = numeric(table, "point")
    instances = numeric(table, "instance")
    names = design_names(table, groups)
    variables = {name: numeric(table, name) for name in names}
    offsets = np.column_stack([numeric(table, OFFSET + group.name) for group in groups])
    perturbed = instances > 0
    if not perturbed.any():
        raise BudgetError("the sample table has no perturbed instance, so it has no excursion")

    # Whiten each design point with its own covariance
    rows = []
    for point in sorted(set(points[perturbed])):
        chosen = perturbed & (points == point)
        values = {}
        for name in names:
            spread = set(variables[name][chosen])
            if len(spread) > 1:
                raise BudgetError(f"point {point:g} has {len(spread)} values of {name}, so it is not one design "
                                  "point")
            values[name] = spread.pop()
        try:
            root = whitening(covariance(groups, pelgrom, values, spatial))
            whitened = whiten(offsets[chosen], root)
        except UncertaintyError as error:
            raise BudgetError(f"point {point:g}: {error}") from error
        norms = np.linalg.norm(whitened, axis=1)
        rows += [(int(point), int(instance), float(excursion))
                 for instance, excursion in zip(instances[chosen], norms)]
    return pd.DataFrame(rows, columns=["point", "instance", "excursion"])


def largest_excursion(table, groups, pelgrom, spatial=None):
    """s_max over the table, and a table of each point's design variables and its greatest excursion."""
    found = excursions(table, groups, pelgrom, spatial)
    names = design_names(table, groups)
    per_point = found.groupby("point")["excursion"].max().rename("s_max").reset_index()
    first = table.drop_duplicates("point").set_index("point")
    for name in names:
        per_point[name] = first.loc[per_point["point"], name].astype(float).to_numpy()
    per_point = per_point[["point", *names, "s_max"]]
    return float(per_point["s_max"].max()), per_point


# Quadratic fit of s_max

@dataclass(frozen=True)
class ExcursionFit:
    """s_max = sum lambda_i x_i^2 + sum alpha_i x_i + k over the design variables."""

    names: tuple
    squares: np.ndarray
    linear: np.ndarray
    constant: float
    rmse: float
    samples: int

    def __call__(self, values):
        values = np.atleast_2d(np.asarray(values, dtype=float))
        return values**2 @ self.squares + values @ self.linear + self.constant

    def report(self):
        """Lines that print the coefficients and the RMSE."""
        lines = [f"s_max fit over {self.samples} design points, RMSE {self.rmse:.4g} sigma"]
        lines += [f"  {name}: lambda {square:.5g}, alpha {linear:.5g}"
                  for name, square, linear in zip(self.names, self.squares, self.linear)]
        lines.append(f"  k {self.constant:.5g}")
        return lines


def fit_largest_excursion(points, s_max_per_point, names=None):
    """Least-squares quadratic fit of each point's s_max against its design variables.

    points is a table of the design variables, or an array with their names.
    """
    # Leave out the process cross terms beta_ij x_i p_j of the method's quadratic: the offsets are whitened at
    # each design point, so no process parameter is left for the sizes to cross with
    if isinstance(points, pd.DataFrame):
        names = tuple(points.columns) if names is None else tuple(names)
        values = points[list(names)].to_numpy(dtype=float)
    else:
        values = np.atleast_2d(np.asarray(points, dtype=float))
        names = tuple(f"x_{j + 1}" for j in range(values.shape[1])) if names is None else tuple(names)
    measured = np.asarray(s_max_per_point, dtype=float).ravel()
    count, width = values.shape
    if len(names) != width or len(measured) != count:
        raise BudgetError(f"{count} points of {width} variables ({len(names)} names) against {len(measured)} "
                          "values of s_max")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(measured))):
        raise BudgetError("design points and s_max must be finite to be fitted")
    parameters = 2 * width + 1
    if count < parameters:
        raise BudgetError(f"{count} design points cannot fix the {parameters} parameters of a quadratic in "
                          f"{width} variables")

    # Solve for lambda, alpha and k
    design = np.column_stack([values**2, values, np.ones(count)])
    solution, _, rank, _ = np.linalg.lstsq(design, measured, rcond=None)
    if rank < parameters:
        raise BudgetError(f"the design points do not vary {', '.join(names)} enough to fix a quadratic")
    fitted = design @ solution
    error = float(np.sqrt(np.mean((fitted - measured) ** 2)))
    return ExcursionFit(names, solution[:width], solution[width:2 * width], float(solution[-1]), error, count)
