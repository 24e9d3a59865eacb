"""Robust constraints of the conic uncertainty budget"""

from dataclasses import dataclass

import numpy as np

from .fits import FitError, Posynomial, fit_figure
from .posy import add, extend, monomial, multiply, scale, simplify, square_sum

OFFSET_VARIABLE = "z_"


class RobustError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    """A figure held to a limit: at most the limit, or at least it where lower is true."""

    figure: str
    limit: float
    lower: bool = False


def offset_variable(group):
    return OFFSET_VARIABLE + group


def fit_with_offsets(table, figure, groups, lower=False, trials=None, seed=None):
    """Fit a figure against the design variables and exp of each group's offset in volts.

    The offset enters as z = exp(dvt), so that a posynomial exponent on z is the figure's logarithmic
    sensitivity to the offset, d log f / d dvt, in 1/V, and z stays positive for either sign of dvt.
    """
    names = list(table.attrs["variables"])
    columns = [f"dvt_{group}" for group in groups]
    missing = [column for column in names + columns + [figure] if column not in table.columns]
    if missing:
        raise FitError(f"{figure}: the samples lack the column {', '.join(missing)}")
    values = np.column_stack([table[names].to_numpy(dtype=float), np.exp(table[columns].to_numpy(dtype=float))])
    failed = int(np.sum((table["status"] == "failed").to_numpy()))
    options = {key: value for key, value in (("trials", trials), ("seed", seed)) if value is not None}
    return fit_figure(figure, names + [offset_variable(group) for group in groups], values,
                      table[figure].to_numpy(dtype=float), lower_limit=lower, failed=failed, **options)


def nominal(fit, design):
    """A posynomial fitted with offsets, at zero offsets, over the design variables."""
    index = [fit.names.index(name) for name in design]
    return simplify(Posynomial(tuple(design), fit.coefficients.copy(), fit.exponents[:, index]))


def split_gradient(fit, design, group, sigma):
    """Whitened sensitivity to one group's offset, split into its positive and its negative terms.

    d f / d dvt at zero offset is the sum over terms of alpha_kg c_k m_k(x); times the group's sigma,
    a monomial of the sizes, each term stays a signed monomial, so each part is a posynomial.
    """
    column = fit.names.index(offset_variable(group))
    index = [fit.names.index(name) for name in design]
    sigma = extend(sigma, tuple(design))
    if sigma.terms != 1:
        raise RobustError(f"group {group}: its sigma must be a monomial of the sizes")
    parts = []
    for sign in (1, -1):
        chosen = sign * fit.exponents[:, column] > 0
        if not np.any(chosen):
            parts.append(None)
            continue
        coefficients = fit.coefficients[chosen] * np.abs(fit.exponents[chosen, column]) * sigma.coefficients[0]
        exponents = fit.exponents[chosen][:, index] + sigma.exponents[0]
        parts.append(simplify(Posynomial(tuple(design), coefficients, exponents)))
    return parts


def row_limit(row):
    """The limit that a row's fitted posynomial is held to: the reciprocal of a lower limit."""
    limit = 1 / row.limit if row.lower else row.limit
    if not limit > 0:
        raise RobustError(f"{row.figure}: limit {row.limit:g} must be positive")
    return limit


def gradient_parts(fit, design, sigmas, root=None):
    """Every whitened gradient component's positive and negative terms, as two lists of posynomials.

    Without root, the groups are independent and each component is a group's sigma, a monomial of the
    sizes, times its gradient. With root, the symmetric square root of the groups' covariance at a
    design point (in the order of sigmas), component j is the sum over groups g of root[j, g] times
    group g's gradient, with the root held at that point.
    """
    plus, minus = [], []
    if root is None:
        for group, sigma in sigmas.items():
            positive, negative = split_gradient(fit, design, group, sigma)
            plus += [positive] if positive is not None else []
            minus += [negative] if negative is not None else []
        return plus, minus

    groups = list(sigmas)
    root = np.asarray(root, dtype=float)
    if root.shape != (len(groups), len(groups)) or not np.all(np.isfinite(root)):
        raise RobustError(f"the whitening must be a finite {len(groups)} by {len(groups)} matrix")
    index = [fit.names.index(name) for name in design]
    alphas = np.column_stack([fit.exponents[:, fit.names.index(offset_variable(group))] for group in groups])
    for row in root:
        weights = fit.coefficients * (alphas @ row)
        for sign, parts in ((1, plus), (-1, minus)):
            chosen = sign * weights > 0
            if np.any(chosen):
                parts.append(simplify(Posynomial(tuple(design), np.abs(weights[chosen]),
                                                 fit.exponents[chosen][:, index])))
    return plus, minus


def robust_constraints(row, fit, design, sigmas, s, root=None):
    """The row's constraint f(x) + (r1 + r2) s <= limit and the cone constraints on r1 and r2.

    fit is the row's posynomial over the design variables and the groups' offset variables, and sigmas
    maps each group to its sigma, a monomial of the sizes. Returns the constraints as (name, lhs, rhs)
    over the design variables and the row's r variables, and the names of those r variables. A
    lower-limit row is fitted as its reciprocal and held to the reciprocal of its limit.
    """
    limit = row_limit(row)
    names = list(design)
    plus, minus = gradient_parts(fit, design, sigmas, root)

    # Add r1 for the positive terms and r2 for the negative ones, where there are any
    radii = []
    cones = []
    for label, parts in (("r1", plus), ("r2", minus)):
        if not parts:
            continue
        radius = f"{label}_{row.figure}"
        radii.append(radius)
        names.append(radius)
        squares = square_sum([extend(part, names) for part in parts])
        cones.append((f"{row.figure} {label}", multiply(squares, monomial(names, 1.0, {radius: -2.0})), 1.0))

    # The row itself: f(x) + s r1 + s r2 at most the limit
    base = extend(nominal(fit, design), names)
    budget = [scale(monomial(names, 1.0, {radius: 1.0}), s) for radius in radii]
    return [(row.figure, add(base, *budget), limit)] + cones, radii
