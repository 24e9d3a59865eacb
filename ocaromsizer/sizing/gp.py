"""Geometric programs with signomial constraints, solved in log space"""

import math
from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize, nnls

from ocaromsizer.sizing import posy
from ocaromsizer.sizing.fits import Posynomial

TOLERANCE = 1e-6
ROUNDS = 100
ITERATIONS = 500
SETTLE = 1e-7
SLSQP_TOLERANCES = (1e-10, 1e-9, 1e-8)
LINE_SEARCH = 8
STATIONARITY = 1e-5


class GPError(ValueError):
    pass


def plural(count, noun):
    return f"{count} {noun}{'' if count == 1 else 's'}"


class Infeasible(GPError):
    """No point of the box meets every constraint; lists the violated rows, worst first, and the bounds reached."""

    def __init__(self, least_ratio, constraints, binding, at_bounds, rounds, note=""):
        self.least_ratio = least_ratio
        self.constraints = constraints
        self.binding = binding
        self.at_bounds = at_bounds
        self.rounds = rounds
        lines = [f"no point in the box meets every constraint: the least worst ratio lhs/rhs is {least_ratio:.8g} "
                 f"(phase one, {plural(rounds, 'round')})"]
        for name, ratio in constraints:
            state = "binds" if name in binding else "violated"
            lines.append(f"  {name}: ratio {ratio:.8g}, {state}")
        for name, side, value in at_bounds:
            lines.append(f"  {name} at its {side} bound {value:g}")
        if note:
            lines.append(f"  {note}")
        super().__init__("\n".join(lines))


@dataclass(frozen=True)
class Constraint:
    """lhs(x) <= rhs(x), with lhs a posynomial and rhs a positive constant or a posynomial."""

    name: str
    lhs: Posynomial
    rhs: float | Posynomial = 1.0


@dataclass(frozen=True)
class Row:
    name: str
    lhs: float
    rhs: float
    ratio: float
    binds: bool
    multiplier: float


@dataclass(frozen=True)
class Solution:
    values: dict
    objective: float
    constraints: tuple
    rounds: int
    phase_one_rounds: int
    least_ratio: float | None
    at_bounds: tuple
    residual: float

    @property
    def binding(self):
        return tuple(row.name for row in self.constraints if row.binds)

    @property
    def largest_ratio(self):
        return max((row.ratio for row in self.constraints), default=None)

    def row(self, name):
        return next(row for row in self.constraints if row.name == name)

    def report(self):
        lines = [f"objective {self.objective:.6g} after {plural(self.rounds, 'condensation round')}"]
        lines += [f"  {name} = {value:.6g}" for name, value in self.values.items()]
        for row in self.constraints:
            state = f"binds, multiplier {row.multiplier:.4g}" if row.binds else "slack"
            lines.append(f"  {row.name}: lhs {row.lhs:.6g}, rhs {row.rhs:.6g}, ratio {row.ratio:.8g}, {state}")
        lines += [f"  {name} at its {side} bound {value:g}" for name, side, value in self.at_bounds]
        largest = "no constraint" if self.largest_ratio is None else f"largest ratio {self.largest_ratio:.8g}"
        lines.append(f"KKT check: {largest}, stationarity residual {self.residual:.2e}")
        return lines


@dataclass(frozen=True)
class LogPosynomial:
    """log p(exp(y)) as a log-sum-exp of affine forms, with its gradient."""

    logs: np.ndarray
    exponents: np.ndarray

    @classmethod
    def of(cls, p):
        return cls(np.log(p.coefficients), p.exponents)

    def weights(self, y):
        z = self.exponents @ y + self.logs
        top = z.max()
        shares = np.exp(z - top)
        return top, shares

    def value(self, y):
        top, shares = self.weights(y)
        return top + math.log(shares.sum())

    def gradient(self, y):
        _, shares = self.weights(y)
        return shares @ self.exponents / shares.sum()


@dataclass(frozen=True)
class Prepared:
    """A checked problem, every posynomial over the box's variables in the box's order."""

    names: tuple
    lower: np.ndarray
    upper: np.ndarray
    objective: Posynomial
    constraints: tuple

    @property
    def box(self):
        return list(zip(np.log(self.lower), np.log(self.upper)))

    @property
    def signomial(self):
        return any(rhs.terms > 1 for _, _, rhs in self.constraints)

    def clip(self, y):
        return np.clip(y, np.log(self.lower), np.log(self.upper))

    def ratios(self, x):
        return np.array([lhs(x)[0] / rhs(x)[0] for _, lhs, rhs in self.constraints])

    def at_bounds(self, x):
        found = []
        for name, value, lower, upper in zip(self.names, x, self.lower, self.upper):
            if math.log(value / lower) <= TOLERANCE:
                found.append((name, "lower", float(lower)))
            elif math.log(upper / value) <= TOLERANCE:
                found.append((name, "upper", float(upper)))
        return tuple(found)

    def condensed(self, x):
        """Each constraint as (name, log lhs, log of its rhs or of the rhs's monomial at x)."""
        forms = []
        for name, lhs, rhs in self.constraints:
            monomial = rhs if rhs.terms == 1 else posy.condense(rhs, x)
            forms.append((name, LogPosynomial.of(lhs), LogPosynomial.of(monomial)))
        return forms


def check_bounds(bounds):
    if not isinstance(bounds, Mapping) or not bounds:
        raise GPError("bounds must map each variable's name to its (lower, upper)")
    lower, upper = [], []
    for name, pair in bounds.items():
        try:
            low, high = (float(value) for value in pair)
        except (TypeError, ValueError):
            raise GPError(f"bounds of {name}: {pair!r} is not a pair of numbers") from None
        if not (math.isfinite(low) and math.isfinite(high) and low > 0):
            raise GPError(f"bounds of {name}: {low:g} to {high:g} must be finite with a positive lower bound")
        if high <= low:
            raise GPError(f"bounds of {name}: upper bound {high:g} is not above lower bound {low:g}")
        lower.append(low)
        upper.append(high)
    return tuple(bounds), np.array(lower), np.array(upper)


def over_box(p, names, label):
    """p checked, simplified and extended to the box's variables."""
    try:
        p = posy.simplify(posy.check(p, label))
    except posy.PosynomialError as error:
        raise GPError(str(error)) from None
    missing = [name for name in p.names if name not in names]
    if missing:
        raise GPError(f"{label} uses {', '.join(missing)}, which {'has' if len(missing) == 1 else 'have'} no bounds")
    if not p.terms:
        raise GPError(f"{label} has no term with a positive coefficient")
    return posy.extend(p, names)


def prepare(objective, constraints, bounds):
    names, lower, upper = check_bounds(bounds)
    objective = over_box(objective, names, "objective")
    prepared = []
    for constraint in constraints:
        if not isinstance(constraint, Constraint):
            raise GPError(f"{constraint!r} is not a Constraint")
        label = f"constraint {constraint.name}"
        lhs = over_box(constraint.lhs, names, f"{label} lhs")
        rhs = constraint.rhs
        if not isinstance(rhs, Posynomial):
            try:
                rhs = float(rhs)
            except (TypeError, ValueError):
                raise GPError(f"{label} rhs {rhs!r} is neither a number nor a Posynomial") from None
            if not (math.isfinite(rhs) and rhs > 0):
                raise GPError(f"{label} rhs {rhs:g} must be finite and positive")
            rhs = posy.constant(names, rhs)
        prepared.append((constraint.name, lhs, over_box(rhs, names, f"{label} rhs")))
    repeated = sorted({name for name, _, _ in prepared if [item[0] for item in prepared].count(name) > 1})
    if repeated:
        raise GPError(f"constraint {', '.join(repeated)} named more than once")
    return Prepared(names, lower, upper, objective, tuple(prepared))


def start_point(prepared, start, label="start"):
    """log x of a given point inside the box, or the box's geometric middle."""
    if start is None:
        return 0.5 * (np.log(prepared.lower) + np.log(prepared.upper))
    missing = [name for name in prepared.names if name not in start]
    if missing:
        raise GPError(f"{label} has no value for {', '.join(missing)}")
    values = np.array([float(start[name]) for name in prepared.names])
    for name, value, lower, upper in zip(prepared.names, values, prepared.lower, prepared.upper):
        if not (lower <= value <= upper):
            raise GPError(f"{label} {name} = {value:g} lies outside its bounds {lower:g} to {upper:g}")
    return np.log(values)


def slsqp(function, gradient, start, box, constraints, iterations, stage):
    # SLSQP's line search can stall at the limit of its precision next to an optimum, so a stall is solved again
    # from the same start at a looser tolerance; any other stop raises at once
    for tolerance in SLSQP_TOLERANCES:
        result = minimize(function, start, jac=gradient, method="SLSQP", bounds=box, constraints=constraints,
                          options={"maxiter": iterations, "ftol": tolerance})
        if result.success and np.all(np.isfinite(result.x)):
            return result.x
        if result.status != LINE_SEARCH:
            break
    raise GPError(f"{stage}: SLSQP stopped without converging ({result.message}) after {result.nit} iterations "
                  f"at tolerance {tolerance:g}")


def phase_one(prepared, y, rounds, iterations):
    """Least t with lhs/rhs <= t for every constraint over the box, by sequential condensation.

    Returns phase one's point, its worst true ratio and its rounds; raises Infeasible when that ratio settles
    above 1 + TOLERANCE.
    """
    if not prepared.constraints:
        return y, None, 0
    worst = float(np.log(prepared.ratios(np.exp(y)).max()))
    for count in range(1, rounds + 1):
        forms = prepared.condensed(np.exp(y))

        # Minimise the slack s = log t over (y, s)
        unit = np.append(np.zeros(len(y)), 1.0)
        start = np.append(y, max(lhs.value(y) - rhs.value(y) for _, lhs, rhs in forms))
        found = slsqp(lambda z: z[-1], lambda z: unit, start, prepared.box + [(None, None)],
                      [slack(lhs, rhs, len(y), len(y)) for _, lhs, rhs in forms], iterations,
                      f"phase one round {count}")
        y = prepared.clip(found[:-1])

        # Stop once feasible, or once the least slack settles above the tolerance
        previous, worst = worst, float(np.log(prepared.ratios(np.exp(y)).max()))
        if worst <= math.log1p(TOLERANCE):
            return y, math.exp(worst), count
        if not prepared.signomial or abs(worst - previous) < SETTLE:
            raise infeasible(prepared, y, worst, iterations, count)
    raise GPError(f"phase one did not settle in {plural(rounds, 'round')}: its least worst ratio was still "
                  f"moving, last {math.exp(worst):.8g}")


def slack(lhs, rhs, width, index):
    """log lhs - log rhs <= z[index], as an SLSQP constraint over z = (y, slacks)."""

    def gradient(z):
        row = np.zeros(len(z))
        row[:width] = rhs.gradient(z[:width]) - lhs.gradient(z[:width])
        row[index] = 1.0
        return row

    return {"type": "ineq", "fun": lambda z: z[index] - lhs.value(z[:width]) + rhs.value(z[:width]), "jac": gradient}


def infeasible(prepared, y, worst, iterations, rounds):
    """Infeasible, with each violated ratio as small as it can be while none exceeds the least worst ratio.

    Phase one fixes only the worst ratio, so a second solve, condensed at phase one's point, minimises the sum
    of the log violations with every ratio held at or below it. The rows within TOLERANCE of the least worst
    ratio bind.
    """
    forms = prepared.condensed(np.exp(y))
    width, count = len(y), len(forms)
    violations = [min(max(lhs.value(y) - rhs.value(y), 0.0), worst) for _, lhs, rhs in forms]
    unit = np.append(np.zeros(width), np.ones(count))
    note = ""
    try:
        found = slsqp(lambda z: z[width:].sum(), lambda z: unit, np.append(y, violations),
                      prepared.box + [(0.0, worst)] * count,
                      [slack(lhs, rhs, width, width + k) for k, (_, lhs, rhs) in enumerate(forms)], iterations,
                      "spread of the violations")
        spread = prepared.clip(found[:width])
        if np.log(prepared.ratios(np.exp(spread)).max()) <= worst + TOLERANCE:
            y = spread
        else:
            note = "the spread solve passed the least worst ratio, so the ratios are phase one's"
    except GPError as error:
        note = f"the ratios are phase one's, because {error}"

    # List the violated rows, worst first
    x = np.exp(y)
    ratios = prepared.ratios(x)
    least = math.exp(worst)
    order = np.argsort(-ratios, kind="stable")
    violated = [(prepared.constraints[k][0], float(ratios[k])) for k in order if ratios[k] > 1 + TOLERANCE]
    binding = tuple(name for name, ratio in violated if ratio >= least * (1 - TOLERANCE))
    return Infeasible(least, violated, binding, prepared.at_bounds(x), rounds, note)


def condensation_round(prepared, objective, y, allowance, iterations, count):
    """One convex solve with each rhs condensed at y, every log ratio held at or below the allowance."""
    forms = prepared.condensed(np.exp(y))
    constraints = [{"type": "ineq",
                    "fun": lambda y, lhs=lhs, rhs=rhs: allowance + rhs.value(y) - lhs.value(y),
                    "jac": lambda y, lhs=lhs, rhs=rhs: rhs.gradient(y) - lhs.gradient(y)}
                   for _, lhs, rhs in forms]
    found = slsqp(objective.value, objective.gradient, y, prepared.box, constraints, iterations, f"round {count}")
    return prepared.clip(found)


def check_point(prepared, x):
    """Every ratio at most 1 + TOLERANCE, and the log objective's gradient balanced by binding constraints and bounds.

    The multipliers come from non-negative least squares on the binding constraints' and active bounds' gradients
    in log space; a condensed rhs has the gradient of its posynomial at x, so the check holds for signomial rows too.
    """
    ratios = prepared.ratios(x)
    for (name, _, _), ratio in zip(prepared.constraints, ratios):
        if not ratio <= 1 + TOLERANCE:
            raise GPError(f"KKT check: constraint {name} has ratio {ratio:.8g} above 1 + {TOLERANCE:g}")
    binding = [k for k, ratio in enumerate(ratios) if abs(ratio - 1) <= TOLERANCE]

    # Gather the gradients of what binds
    columns = [posy.log_gradient(prepared.constraints[k][1], x) - posy.log_gradient(prepared.constraints[k][2], x)
               for k in binding]
    at_bounds = prepared.at_bounds(x)
    for name, side, _ in at_bounds:
        column = np.zeros(len(x))
        column[prepared.names.index(name)] = -1.0 if side == "lower" else 1.0
        columns.append(column)

    # Balance the objective's gradient
    gradient = posy.log_gradient(prepared.objective, x)
    if columns:
        weights, residual = nnls(np.column_stack(columns), -gradient)
    else:
        weights, residual = np.zeros(0), float(np.linalg.norm(gradient))
    if residual > STATIONARITY * max(1.0, float(np.linalg.norm(gradient))):
        raise GPError(f"KKT check: the point is not stationary, residual {residual:.3g} of the log objective's "
                      f"gradient {np.array2string(gradient, precision=4)}")
    multipliers = dict(zip(binding, weights))
    rows = tuple(Row(name, float(lhs(x)[0]), float(rhs(x)[0]), float(ratio), k in multipliers,
                     float(multipliers.get(k, 0.0)))
                 for k, ((name, lhs, rhs), ratio) in enumerate(zip(prepared.constraints, ratios)))
    return rows, at_bounds, float(residual)


def kkt(objective, constraints, bounds, values):
    """The KKT check of a given point: its constraint rows, the variables at a bound and the residual."""
    if values is None:
        raise GPError("the KKT check needs a point")
    prepared = prepare(objective, constraints, bounds)
    return check_point(prepared, np.exp(start_point(prepared, values, "point")))


def solve(objective, constraints, bounds, start=None, rounds=ROUNDS, iterations=ITERATIONS):
    """Minimise a posynomial over box bounds {name: (lower, upper)} subject to constraints lhs <= rhs.

    A constraint whose rhs has more than one term is solved by sequential condensation: its rhs is replaced by the
    monomial that touches it at the current point, the convex problem is solved, and the rounds repeat until the
    log objective and the log point move by less than SETTLE. Raises Infeasible when phase one finds no feasible
    point, and GPError when SLSQP, the rounds or the KKT check fail.
    """
    if rounds < 1 or iterations < 1:
        raise GPError(f"{rounds} rounds of {iterations} iterations cannot solve a problem")
    prepared = prepare(objective, constraints, bounds)
    y, least, phase_rounds = phase_one(prepared, start_point(prepared, start), rounds, iterations)

    # Allow phase one's least worst ratio where it lies within the tolerance above 1, because SLSQP stops on
    # constraints that no point meets exactly
    allowance = math.log(least) if least is not None and least > 1 else 0.0

    # Condense and solve until the point settles
    objective = LogPosynomial.of(prepared.objective)
    for count in range(1, rounds + 1):
        found = condensation_round(prepared, objective, y, allowance, iterations, count)
        settled = abs(objective.value(found) - objective.value(y)) < SETTLE and np.abs(found - y).max() < SETTLE
        y = found
        if not prepared.signomial or settled:
            break
    else:
        raise GPError(f"sequential condensation did not settle in {plural(rounds, 'round')}")

    x = np.exp(y)
    rows, at_bounds, residual = check_point(prepared, x)
    return Solution(dict(zip(prepared.names, map(float, x))), float(prepared.objective(x)[0]), rows, count,
                    phase_rounds, least, at_bounds, residual)
