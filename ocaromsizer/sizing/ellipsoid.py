"""Ellipsoidal uncertainty, the baseline of the conic budget"""

import math

from scipy.stats import chi2

from .posy import add, extend, monomial, multiply, scale, square_sum
from .robust import gradient_parts, nominal, row_limit


class EllipsoidError(ValueError):
    pass


def psi(eta, parameters):
    """Radius of the ellipsoid that holds a fraction eta of the whitened offsets: psi^2 is chi2's eta quantile."""
    if not 0.5 < eta < 1:
        raise EllipsoidError(f"eta = {eta:g} must lie strictly between 0.5 and 1")
    if int(parameters) != parameters or parameters < 1:
        raise EllipsoidError(f"{parameters} uncertain parameters; at least one is needed")
    return math.sqrt(chi2.ppf(eta, int(parameters)))


def ellipsoid_constraints(row, fit, design, sigmas, radius_size, root=None):
    """The row's constraint f(x) + psi r <= limit with r at least the norm of the whole whitened gradient.

    Each group's gradient is phi+ - phi-, so its square is at most phi+^2 + phi-^2, and the cone
    (phi+^T phi+ + phi-^T phi-) r^-2 <= 1 keeps r a posynomial bound on the norm, equal to it where no
    group's gradient has terms of both signs. Returns the constraints as (name, lhs, rhs) and the names
    of the r variables.
    """
    limit = row_limit(row)
    plus, minus = gradient_parts(fit, design, sigmas, root)
    parts = plus + minus
    base = nominal(fit, design)
    if not parts:
        return [(row.figure, base, limit)], []

    # Bound the gradient's norm by r
    radius = f"r_{row.figure}"
    names = list(design) + [radius]
    squares = square_sum([extend(part, names) for part in parts])
    cone = (f"{row.figure} r", multiply(squares, monomial(names, 1.0, {radius: -2.0})), 1.0)

    # The row itself: f(x) + psi r at most the limit
    term = scale(monomial(names, 1.0, {radius: 1.0}), radius_size)
    return [(row.figure, add(extend(base, names), term), limit), cone], [radius]
