"""Algebra on posynomials"""

import math
from collections.abc import Mapping

import numpy as np

from ocaromsizer.sizing.fits import Posynomial

DIGITS = 12


class PosynomialError(ValueError):
    pass


def check(p, label="posynomial"):
    """Refuse a malformed posynomial, a negative or non-finite coefficient, or a non-finite exponent."""
    if not isinstance(p, Posynomial):
        raise PosynomialError(f"{label}: {type(p).__name__} is not a Posynomial")
    names = tuple(p.names)
    coefficients = np.asarray(p.coefficients, dtype=float)
    exponents = np.asarray(p.exponents, dtype=float)
    if len(set(names)) != len(names):
        raise PosynomialError(f"{label}: a variable is named more than once in {', '.join(names)}")
    if coefficients.ndim != 1 or exponents.shape != (len(coefficients), len(names)):
        raise PosynomialError(f"{label}: {coefficients.shape} coefficients and {exponents.shape} exponents do not "
                              f"make terms over {len(names)} variables")
    for k, coefficient in enumerate(coefficients):
        if not math.isfinite(coefficient):
            raise PosynomialError(f"{label}: coefficient {coefficient} of term {k + 1} is not finite")
        if coefficient < 0:
            raise PosynomialError(f"{label}: coefficient {coefficient:g} of term {k + 1} is negative, "
                                  "so it is not a posynomial")
    if not np.all(np.isfinite(exponents)):
        raise PosynomialError(f"{label}: an exponent is not finite")
    return Posynomial(names, coefficients, exponents)


def check_names(names):
    names = tuple(names)
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise PosynomialError(f"variable {', '.join(repeated)} named more than once")
    return names


def check_coefficient(value, what="coefficient"):
    value = float(value)
    if not math.isfinite(value) or value < 0:
        raise PosynomialError(f"{what} {value:g} must be finite and not negative")
    return value


def extend(p, names):
    """The same function over a larger ordered list of variables, with zero exponents for the new ones."""
    p = check(p)
    names = check_names(names)
    missing = [name for name in p.names if name not in names]
    if missing:
        raise PosynomialError(f"variable {', '.join(missing)} of the posynomial is not in {', '.join(names)}")
    exponents = np.zeros((p.terms, len(names)))
    for j, name in enumerate(p.names):
        exponents[:, names.index(name)] = p.exponents[:, j]
    return Posynomial(names, p.coefficients.copy(), exponents)


def constant(names, value):
    names = check_names(names)
    return Posynomial(names, np.array([check_coefficient(value, "constant")]), np.zeros((1, len(names))))


def monomial(names, coefficient, powers):
    names = check_names(names)
    unknown = [name for name in powers if name not in names]
    if unknown:
        raise PosynomialError(f"power of {', '.join(unknown)}, which is not in {', '.join(names)}")
    exponents = np.array([[float(powers.get(name, 0.0)) for name in names]])
    if not np.all(np.isfinite(exponents)):
        raise PosynomialError(f"a power of {', '.join(names)} is not finite")
    return Posynomial(names, np.array([check_coefficient(coefficient)]), exponents)


def union(posynomials):
    names = []
    for p in posynomials:
        names += [name for name in p.names if name not in names]
    return tuple(names)


def add(*terms):
    """Sum over the union of the terms' variables, in the order they first appear."""
    if not terms:
        raise PosynomialError("nothing to add")
    terms = [check(p, f"term {k + 1} of the sum") for k, p in enumerate(terms)]
    names = union(terms)
    extended = [extend(p, names) for p in terms]
    return simplify(Posynomial(names, np.concatenate([p.coefficients for p in extended]),
                               np.vstack([p.exponents for p in extended])))


def scale(p, factor):
    p = check(p)
    factor = float(factor)
    if not (math.isfinite(factor) and factor > 0):
        raise PosynomialError(f"scale factor {factor:g} is not finite and positive")
    return Posynomial(p.names, p.coefficients * factor, p.exponents.copy())


def multiply(p, q):
    """Every term of p times every term of q, over the union of their variables."""
    p, q = check(p, "first factor"), check(q, "second factor")
    names = union([p, q])
    p, q = extend(p, names), extend(q, names)
    coefficients = np.outer(p.coefficients, q.coefficients).ravel()
    exponents = (p.exponents[:, np.newaxis, :] + q.exponents[np.newaxis, :, :]).reshape(-1, len(names))
    return simplify(Posynomial(names, coefficients, exponents))


def square_sum(posynomials):
    posynomials = list(posynomials)
    if not posynomials:
        raise PosynomialError("no posynomial to square")
    return add(*[multiply(p, p) for p in posynomials])


def simplify(p):
    """Merge terms whose exponents agree to 12 decimals, in order of first appearance, and drop zero terms."""
    p = check(p)
    rows = {}
    for k in range(p.terms):
        key = tuple(np.round(p.exponents[k], DIGITS))
        if key in rows:
            rows[key][0] += p.coefficients[k]
        else:
            rows[key] = [p.coefficients[k], p.exponents[k]]
    kept = [(coefficient, row) for coefficient, row in rows.values() if coefficient > 0]
    coefficients = np.array([coefficient for coefficient, _ in kept], dtype=float)
    exponents = np.array([row for _, row in kept], dtype=float).reshape(len(kept), len(p.names))
    return Posynomial(p.names, coefficients, exponents)


def point_values(p, point):
    """Values in p's variable order from a mapping by name or a sequence, each finite and positive."""
    if isinstance(point, Mapping):
        missing = [name for name in p.names if name not in point]
        if missing:
            raise PosynomialError(f"the point has no value for {', '.join(missing)}")
        values = np.array([point[name] for name in p.names], dtype=float)
    else:
        values = np.asarray(point, dtype=float).ravel()
        if values.shape != (len(p.names),):
            raise PosynomialError(f"the point has {values.size} values for {len(p.names)} variables")
    for name, value in zip(p.names, values):
        if not (math.isfinite(value) and value > 0):
            raise PosynomialError(f"the point's {name} = {value:g} is not finite and positive")
    return values


def term_weights(p, point):
    """Each term's share of p at the point, theta_k = u_k / p."""
    logs = np.log(point_values(p, point))
    present = p.coefficients > 0
    if not np.any(present):
        raise PosynomialError("the posynomial is zero, so it has no logarithm")
    exponents = np.full(p.terms, -np.inf)
    exponents[present] = np.log(p.coefficients[present]) + p.exponents[present] @ logs
    weights = np.exp(exponents - exponents.max())
    return weights / weights.sum(), exponents


def condense(p, point):
    """The monomial that touches p at the point and lies at or below it everywhere else.

    By the arithmetic-geometric mean inequality, p = sum u_k >= prod (u_k / theta_k)^theta_k for weights theta_k
    summing to one, with equality where theta_k = u_k / p. The monomial's coefficient is prod (c_k / theta_k)^theta_k
    and its exponents are sum theta_k a_k.
    """
    p = check(p)
    theta, _ = term_weights(p, point)
    present = theta > 0
    log_coefficient = float(np.sum(theta[present] * (np.log(p.coefficients[present]) - np.log(theta[present]))))
    return Posynomial(p.names, np.array([math.exp(log_coefficient)]), (theta @ p.exponents)[np.newaxis, :])


def log_gradient(p, point):
    """d log p / d log x at the point, in p's variable order."""
    p = check(p)
    theta, _ = term_weights(p, point)
    return theta @ p.exponents
