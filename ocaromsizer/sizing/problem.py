"""Sizing problem description"""

import math
from dataclasses import dataclass, field

import numpy as np

from ocaromsizer.spice.runner import CORNERS, STUDY_CORNERS

RUN_COLUMNS = ("point", "instance")
STATUS_COLUMNS = ("status", "error", "log")
OFFSET = "dvt_"


class ProblemError(ValueError):
    pass


def table_columns(variables, groups, figures):
    """Columns of a sample table, in order, from the names of its variables, groups and figures."""
    offsets = tuple(OFFSET + group for group in groups)
    return RUN_COLUMNS + tuple(variables) + offsets + STATUS_COLUMNS + tuple(figures)


@dataclass(frozen=True)
class Variable:
    name: str
    lower: float
    upper: float


@dataclass(frozen=True)
class Group:
    """Devices that share one threshold offset, with its sigma in volts."""

    name: str
    sigma: float


@dataclass(frozen=True)
class Figure:
    """A printed figure; one with a lower limit is fitted as its reciprocal."""

    name: str
    lower_limit: bool = False


@dataclass(frozen=True)
class Problem:
    name: str
    variables: tuple
    groups: tuple
    figures: tuple
    template: str
    corner: str = "tt"
    search: tuple = ()
    covariance: np.ndarray | None = field(default=None, compare=False)

    def __post_init__(self):
        object.__setattr__(self, "variables", tuple(self.variables))
        object.__setattr__(self, "groups", tuple(self.groups))
        object.__setattr__(self, "figures", tuple(self.figures))
        object.__setattr__(self, "search", tuple(self.search))
        check(self)

    @property
    def columns(self):
        return table_columns(
            [variable.name for variable in self.variables],
            [group.name for group in self.groups],
            [figure.name for figure in self.figures],
        )

    @property
    def corner_model(self):
        return {**CORNERS, **STUDY_CORNERS}[self.corner]

    def offset_covariance(self):
        """Covariance of the group offsets in V^2; the groups' sigmas on the diagonal unless one is given."""
        if self.covariance is None:
            return np.diag([group.sigma**2 for group in self.groups])
        return np.asarray(self.covariance, dtype=float)


def check(problem):
    corners = {**CORNERS, **STUDY_CORNERS}
    if problem.corner not in corners:
        raise ProblemError(f"{problem.name}: corner '{problem.corner}' is not one of {', '.join(corners)}")
    if not problem.variables:
        raise ProblemError(f"{problem.name}: no design variable")
    if not problem.figures:
        raise ProblemError(f"{problem.name}: no figure to read")

    # Check names
    for item in problem.variables + problem.groups + problem.figures:
        if not item.name.isidentifier():
            raise ProblemError(f"{problem.name}: '{item.name}' is not a name a template can use")
    columns = list(problem.columns)
    repeated = sorted({name for name in columns if columns.count(name) > 1})
    if repeated:
        raise ProblemError(f"{problem.name}: column {', '.join(repeated)} named more than once")

    # Check bounds
    for variable in problem.variables:
        lower, upper = variable.lower, variable.upper
        if not (math.isfinite(lower) and math.isfinite(upper) and lower > 0):
            raise ProblemError(f"{variable.name}: bounds {lower:g} to {upper:g} must be finite and positive")
        if upper <= lower:
            raise ProblemError(f"{variable.name}: upper bound {upper:g} is not above lower bound {lower:g}")

    # Check the offsets' spread
    for group in problem.groups:
        if not (math.isfinite(group.sigma) and group.sigma >= 0):
            raise ProblemError(f"group {group.name}: sigma {group.sigma:g} V must be finite and not negative")
    covariance = problem.offset_covariance()
    count = len(problem.groups)
    if covariance.shape != (count, count):
        raise ProblemError(f"{problem.name}: covariance is {covariance.shape}, not {count} by {count} groups")
    if not np.all(np.isfinite(covariance)) or not np.allclose(covariance, covariance.T):
        raise ProblemError(f"{problem.name}: covariance is not finite and symmetric")
    if count and np.linalg.eigvalsh(covariance).min() < -1e-9 * max(1e-30, np.abs(covariance).max()):
        raise ProblemError(f"{problem.name}: covariance is not positive semidefinite")
