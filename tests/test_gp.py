"""Tests of the geometric-programming solver, on problems with known optima"""

import numpy as np
import scipy.optimize
import pytest

from ocaromsizer.sizing import posy
from ocaromsizer.sizing.fits import Posynomial
from ocaromsizer.sizing.gp import Constraint, GPError, Infeasible, Row, Solution, kkt, solve

XY = ("x", "y")
BOX = {"x": (0.01, 10.0), "y": (0.01, 10.0)}


def term(coefficient, names=XY, **powers):
    return posy.monomial(names, coefficient, powers)


def wall(limit=1.0):
    return Constraint("wall", posy.add(term(2, x=1), term(2, y=1)), limit)


def area():
    return term(1, x=-1, y=-1)


def show(solution):
    for line in solution.report():
        print(f"  {line}")


def test_the_largest_rectangle_within_a_perimeter():
    """Minimise 1/(xy) with 2x + 2y <= 1: x = y = 1/4, objective 16, wall multiplier 2."""
    solution = solve(area(), [wall()], BOX)
    show(solution)
    assert solution.values["x"] == pytest.approx(0.25, rel=1e-7)
    assert solution.values["y"] == pytest.approx(0.25, rel=1e-7)
    assert solution.objective == pytest.approx(16.0, rel=1e-7)
    assert solution.binding == ("wall",) and solution.rounds == 1 and not solution.at_bounds
    assert solution.row("wall").multiplier == pytest.approx(2.0, rel=1e-6)
    assert solution.residual < 1e-8


def test_an_active_upper_bound_moves_the_optimum():
    """With x at most 0.2, y = (1 - 0.4)/2 = 0.3 and the objective is 1/0.06."""
    solution = solve(area(), [wall()], {"x": (0.01, 0.2), "y": (0.01, 10.0)})
    show(solution)
    assert solution.values["x"] == pytest.approx(0.2, rel=1e-9)
    assert solution.values["y"] == pytest.approx(0.3, rel=1e-7)
    assert solution.objective == pytest.approx(1 / 0.06, rel=1e-7)
    assert solution.at_bounds == (("x", "upper", 0.2),)


def test_a_start_point_gives_the_same_convex_optimum():
    solution = solve(area(), [wall()], BOX, start={"x": 9.0, "y": 0.02})
    assert solution.values["x"] == pytest.approx(0.25, rel=1e-7)
    assert solution.values["y"] == pytest.approx(0.25, rel=1e-7)


@pytest.mark.parametrize("limit,binds", [(0.25 / (1 - 0.5e-6), True), (0.25 / (1 - 2e-6), False)])
def test_a_row_binds_within_one_part_per_million(limit, binds):
    """A cap on x that the optimum x = 1/4 reaches to 0.5 ppm binds, one it misses by 2 ppm does not."""
    solution = solve(area(), [wall(), Constraint("cap", term(1, x=1), limit)], BOX)
    print(f"  cap ratio {solution.row('cap').ratio:.9f}")
    assert solution.row("cap").binds is binds
    assert solution.row("cap").multiplier == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("ratios", [(0.5, 0.9), (0.9, 0.5)])
def test_the_largest_ratio_and_the_binding_rows_are_read_from_the_rows(ratios):
    rows = tuple(Row(f"c{k}", ratio, 1.0, ratio, False, 0.0) for k, ratio in enumerate(ratios))
    rows += (Row("tight", 1.0, 1.0, 1.0, True, 0.3),)
    solution = Solution({"x": 1.0}, 1.0, rows, 1, 1, 0.9, (), 0.0)
    assert solution.largest_ratio == 1.0 and solution.binding == ("tight",)
    loose = Solution({"x": 1.0}, 1.0, rows[:2], 1, 1, 0.9, (), 0.0)
    assert loose.largest_ratio == 0.9 and loose.binding == ()


def box_design():
    """Box of height h, width w, depth d: walls 2(hw + hd) <= 100, floor wd <= 10, h/w and d/w in [0.5, 2].

    The optimum binds walls, floor and h = 2w, so 4w(w + d) = 100 with wd = 10 gives w = sqrt(15).
    """
    names = ("h", "w", "d")
    constraints = [
        Constraint("walls", posy.add(term(2, names, h=1, w=1), term(2, names, h=1, d=1)), 100.0),
        Constraint("floor", term(1, names, w=1, d=1), 10.0),
        Constraint("short", term(0.5, names, w=1, h=-1)),
        Constraint("tall", term(0.5, names, h=1, w=-1)),
        Constraint("shallow", term(0.5, names, w=1, d=-1)),
        Constraint("deep", term(0.5, names, d=1, w=-1)),
    ]
    width = np.sqrt(15.0)
    expected = {"h": 2 * width, "w": width, "d": 10 / width}
    return term(1, names, h=-1, w=-1, d=-1), constraints, {name: (0.1, 100.0) for name in names}, expected


def test_the_box_design_meets_its_closed_form():
    objective, constraints, bounds, expected = box_design()
    solution = solve(objective, constraints, bounds)
    show(solution)
    assert solution.values == pytest.approx(expected, rel=1e-7)
    assert solution.binding == ("walls", "floor", "tall")


def box_in_cvxpy(cvxpy):
    h, w, d = (cvxpy.Variable(pos=True, name=name) for name in ("h", "w", "d"))
    variables = {"h": h, "w": w, "d": d}
    constraints = [2 * (h * w + h * d) <= 100, w * d <= 10, h / w >= 0.5, h / w <= 2, d / w >= 0.5, d / w <= 2]
    return cvxpy.Problem(cvxpy.Minimize(1 / (h * w * d)), constraints), variables


BUDGET = 2.33


def budget_design():
    """Least energy 0.3 w1 + 0.5 w2 + 0.1 with a delay budgeted as f + s(r1 + r2) <= 3 and the two cone rows."""
    names = ("w1", "w2", "r1", "r2")
    delay = posy.add(term(2, names, w1=-1), term(1.5, names, w1=0.5, w2=-1), term(0.6, names, w2=0.3))
    plus = posy.square_sum([term(0.05, names, w1=-0.5), term(0.04, names, w2=-0.5)])
    minus = posy.square_sum([term(0.03, names, w1=-0.5)])
    constraints = [
        Constraint("delay", posy.add(delay, term(BUDGET, names, r1=1), term(BUDGET, names, r2=1)), 3.0),
        Constraint("phi_plus", posy.multiply(plus, term(1, names, r1=-2))),
        Constraint("phi_minus", posy.multiply(minus, term(1, names, r2=-2))),
    ]
    objective = posy.add(term(0.3, names, w1=1), term(0.5, names, w2=1), term(0.1, names))
    bounds = {"w1": (0.42, 20.0), "w2": (0.42, 20.0), "r1": (1e-4, 10.0), "r2": (1e-4, 10.0)}
    return objective, constraints, bounds, None


def budget_in_cvxpy(cvxpy):
    variables = {name: cvxpy.Variable(pos=True, name=name) for name in ("w1", "w2", "r1", "r2")}
    w1, w2, r1, r2 = variables.values()
    delay = 2 / w1 + 1.5 * w1**0.5 / w2 + 0.6 * w2**0.3
    constraints = [delay + BUDGET * r1 + BUDGET * r2 <= 3,
                   (0.05**2 / w1 + 0.04**2 / w2) / r1**2 <= 1,
                   (0.03**2 / w1) / r2**2 <= 1]
    return cvxpy.Problem(cvxpy.Minimize(0.3 * w1 + 0.5 * w2 + 0.1), constraints), variables


@pytest.mark.parametrize("ours,theirs", [(box_design, box_in_cvxpy), (budget_design, budget_in_cvxpy)],
                         ids=["box", "budget"])
def test_cvxpy_finds_the_same_optimum(ours, theirs):
    import cvxpy

    objective, constraints, bounds, _ = ours()
    solution = solve(objective, constraints, bounds)
    problem, variables = theirs(cvxpy)
    boxed = cvxpy.Problem(problem.objective, problem.constraints
                          + [variables[name] >= low for name, (low, _) in bounds.items()]
                          + [variables[name] <= high for name, (_, high) in bounds.items()])
    boxed.solve(gp=True)
    assert boxed.status == "optimal"
    print(f"  objective {solution.objective:.8g} here, {boxed.value:.8g} by cvxpy")
    for name, variable in variables.items():
        print(f"  {name} = {solution.values[name]:.8g} here, {float(variable.value):.8g} by cvxpy")
        assert solution.values[name] == pytest.approx(float(variable.value), rel=1e-3)
    assert solution.objective == pytest.approx(boxed.value, rel=1e-3)


def signomial():
    """Minimise x^2 + 3y^2 with x + y at least 4: the rhs is a posynomial, and x = 3y gives x = 3, y = 1, 12."""
    objective = posy.add(term(1, x=2), term(3, y=2))
    constraint = Constraint("sum", posy.constant(XY, 4.0), posy.add(term(1, x=1), term(1, y=1)))
    return objective, [constraint], {"x": (0.1, 10.0), "y": (0.1, 10.0)}


@pytest.mark.parametrize("start", [None, {"x": 9.0, "y": 0.2}, {"x": 0.2, "y": 9.0}], ids=["middle", "x", "y"])
def test_a_signomial_constraint_is_solved_by_condensation(start):
    solution = solve(*signomial(), start=start)
    show(solution)
    assert solution.rounds > 1
    assert solution.values["x"] == pytest.approx(3.0, rel=1e-5)
    assert solution.values["y"] == pytest.approx(1.0, rel=1e-5)
    assert solution.objective == pytest.approx(12.0, rel=1e-8)
    assert solution.binding == ("sum",)


def test_a_grid_finds_no_better_signomial_point():
    objective, constraints, bounds = signomial()
    axis = np.exp(np.linspace(np.log(0.1), np.log(10.0), 1601))
    x, y = (grid.ravel() for grid in np.meshgrid(axis, axis))
    feasible = x + y >= 4
    values = objective(np.column_stack([x, y]))[feasible]
    best = np.argmin(values)
    print(f"  grid least {values[best]:.6g} at x = {x[feasible][best]:.4g}, y = {y[feasible][best]:.4g}")
    solution = solve(objective, constraints, bounds)
    assert solution.objective <= values[best] * (1 + 1e-9)
    assert values[best] == pytest.approx(solution.objective, rel=0.01)


def test_condensation_that_does_not_settle_in_its_count_raises():
    with pytest.raises(GPError, match="sequential condensation did not settle in 3 rounds"):
        solve(*signomial(), rounds=3)


def test_phase_one_that_does_not_settle_in_its_count_raises():
    """x at least 2 written with a posynomial rhs needs a second round to confirm the least ratio."""
    floor = Constraint("x_floor", posy.constant(XY, 2.002), posy.add(term(1, x=1), term(0.001, y=1)))
    with pytest.raises(GPError, match="phase one did not settle in 1 round: .* last 2"):
        solve(term(1, x=1), [floor], {"x": (0.1, 1.0), "y": (0.1, 1.0)}, rounds=1)
    with pytest.raises(Infeasible, match="least worst ratio lhs/rhs is 2 .phase one, 2 rounds"):
        solve(term(1, x=1), [floor], {"x": (0.1, 1.0), "y": (0.1, 1.0)}, rounds=2)


def test_an_iteration_limit_raises_rather_than_returning_its_point():
    with pytest.raises(GPError, match="SLSQP stopped without converging .* after 1 iteration"):
        solve(*box_design()[:3], iterations=1)


def stalling_problem():
    """A seeded problem with a signomial row."""
    generator = np.random.default_rng(231)

    def draw(terms):
        return Posynomial(XY, np.exp(generator.uniform(-1, 1, terms)), generator.uniform(-1.5, 1.5, (terms, 2)))

    objective = draw(generator.integers(1, 4))
    cap = Constraint("cap", draw(generator.integers(1, 4)), float(np.exp(generator.uniform(0, 2))))
    floor = Constraint("floor", draw(generator.integers(1, 3)), draw(generator.integers(2, 4)))
    return objective, [cap, floor], {"x": (0.05, 20.0), "y": (0.05, 20.0)}


LINE_SEARCH_STATUS = 8


def stalled_at(tolerance, status=LINE_SEARCH_STATUS):
    """scipy's minimize, but a stop with the given status wherever ftol is the given tolerance."""
    calls = []

    def minimize(*args, **kwargs):
        calls.append(kwargs["options"]["ftol"])
        result = scipy.optimize.minimize(*args, **kwargs)
        if kwargs["options"]["ftol"] == tolerance:
            result.success, result.status, result.message = False, status, "stopped here by the test"
        return result
    return minimize, calls


def test_a_line_search_stall_is_solved_again_at_a_looser_tolerance(monkeypatch):
    # The stall is forced, because whether SLSQP stalls on a given problem depends on rounding
    expected = solve(*stalling_problem())
    minimize, calls = stalled_at(1e-10)
    monkeypatch.setattr("ocaromsizer.sizing.gp.minimize", minimize)
    solution = solve(*stalling_problem())
    show(solution)
    print(f"  tolerances tried: {sorted(set(calls))}")
    assert 1e-9 in calls
    assert solution.objective == pytest.approx(expected.objective, rel=1e-6)

    # Stop at the first tolerance
    monkeypatch.setattr("ocaromsizer.sizing.gp.SLSQP_TOLERANCES", (1e-10,))
    with pytest.raises(GPError, match="stopped here by the test.* at tolerance 1e-10"):
        solve(*stalling_problem())


def test_any_other_stop_raises_without_a_second_try(monkeypatch):
    minimize, calls = stalled_at(1e-10, status=9)
    monkeypatch.setattr("ocaromsizer.sizing.gp.minimize", minimize)
    with pytest.raises(GPError, match="at tolerance 1e-10"):
        solve(*stalling_problem())
    assert 1e-9 not in calls


def test_a_problem_without_constraints_stops_at_its_least_point_or_bound():
    """x + 1/x is least at x = 1; y is least at its lower bound 0.5."""
    solution = solve(posy.add(term(1, x=1), term(1, x=-1), term(1, y=1)), [], {"x": (0.1, 10.0), "y": (0.5, 2.0)})
    show(solution)
    assert solution.values == pytest.approx({"x": 1.0, "y": 0.5}, rel=1e-6)
    assert solution.objective == pytest.approx(2.5, rel=1e-10)
    assert solution.at_bounds == (("y", "lower", 0.5),)
    assert solution.least_ratio is None and solution.largest_ratio is None
    assert solution.report()[-1].startswith("KKT check: no constraint, stationarity residual")


def test_an_infeasible_problem_names_the_constraint_that_binds():
    """x at least 2 in a box that ends at 1: the least ratio 2/x is 2."""
    floor = Constraint("x_floor", term(2, x=-1))
    cap = Constraint("y_cap", term(1, y=1), 5.0)
    with pytest.raises(Infeasible) as caught:
        solve(term(1, x=1), [floor, cap], {"x": (0.1, 1.0), "y": (0.1, 10.0)})
    print(caught.value)
    assert caught.value.least_ratio == pytest.approx(2.0, rel=1e-7)
    assert [name for name, _ in caught.value.constraints] == ["x_floor"]
    assert caught.value.binding == ("x_floor",)
    assert ("x", "upper", 1.0) in caught.value.at_bounds
    assert "x_floor: ratio 2, binds" in str(caught.value)
    assert "y_cap" not in str(caught.value)


def test_two_constraints_that_conflict_both_bind():
    """x + y <= 1 with xy >= 1: on x = y = a the ratios 2a and 1/a^2 meet at t = 2^(2/3)."""
    constraints = [Constraint("wall", posy.add(term(1, x=1), term(1, y=1))), Constraint("size", area())]
    with pytest.raises(Infeasible) as caught:
        solve(area(), constraints, BOX)
    print(caught.value)
    assert caught.value.least_ratio == pytest.approx(2 ** (2 / 3), rel=1e-6)
    assert set(caught.value.binding) == {"wall", "size"}


@pytest.mark.parametrize("limit,feasible", [(1.001, True), (0.999, False), (1 - 0.5e-6, True), (1 - 3e-6, False)])
def test_a_wall_just_inside_and_just_past_feasibility(limit, feasible):
    """With xy >= 1/16 the wall 2x + 2y <= L is feasible from L = 1; the least worst ratio is L^(-2/3)."""
    constraints = [wall(limit), Constraint("size", area(), 16.0)]
    if feasible:
        solution = solve(area(), constraints, BOX)
        show(solution)
        assert solution.largest_ratio <= 1 + 1e-6
        assert solution.least_ratio <= 1 + 1e-6
        return
    with pytest.raises(Infeasible) as caught:
        solve(area(), constraints, BOX)
    print(caught.value)
    assert caught.value.least_ratio == pytest.approx(limit ** (-2 / 3), rel=1e-7)


@pytest.mark.parametrize("signomial_floor", [False, True], ids=["posynomial", "signomial"])
@pytest.mark.parametrize("floors", [(2.0, 3.0), (3.0, 2.0)])
def test_the_most_violated_constraint_is_named_first(floors, signomial_floor):
    """x at least a and y at least b in a box ending at 1: ratios a and b, the larger first."""
    if signomial_floor:
        # Write x >= a as 1.001 a <= x + 0.001 y, whose rhs is a posynomial, least ratio a at x = y = 1
        constraints = [Constraint("x_floor", posy.constant(XY, 1.001 * floors[0]),
                                  posy.add(term(1, x=1), term(0.001, y=1))),
                       Constraint("y_floor", term(floors[1], y=-1))]
    else:
        constraints = [Constraint("x_floor", term(floors[0], x=-1)), Constraint("y_floor", term(floors[1], y=-1))]
    with pytest.raises(Infeasible) as caught:
        solve(term(1, x=1, y=1), constraints, {"x": (0.1, 1.0), "y": (0.1, 1.0)})
    print(caught.value)
    worst, other = ("x_floor", "y_floor") if floors[0] > floors[1] else ("y_floor", "x_floor")
    names = [name for name, _ in caught.value.constraints]
    ratios = dict(caught.value.constraints)
    assert names == [worst, other]
    assert caught.value.binding == (worst,)
    assert ratios[worst] == pytest.approx(max(floors), rel=1e-6)
    assert ratios[other] == pytest.approx(min(floors), rel=1e-6)
    assert str(caught.value).index(worst) < str(caught.value).index(other)


def test_the_kkt_check_passes_the_optimum_and_refuses_other_points():
    rows, at_bounds, residual = kkt(area(), [wall()], BOX, {"x": 0.25, "y": 0.25})
    assert rows[0].binds and rows[0].multiplier == pytest.approx(2.0) and residual < 1e-12
    with pytest.raises(GPError, match="the point is not stationary"):
        kkt(area(), [wall()], BOX, {"x": 0.2, "y": 0.3})
    with pytest.raises(GPError, match="constraint wall has ratio 1.1 above 1"):
        kkt(area(), [wall()], BOX, {"x": 0.3, "y": 0.25})
    with pytest.raises(GPError, match="point y = 20 lies outside its bounds"):
        kkt(area(), [wall()], BOX, {"x": 0.3, "y": 20.0})


def negative_objective():
    return Posynomial(XY, np.array([1.0, -1.0]), np.array([[-1.0, -1.0], [1.0, 0.0]]))


@pytest.mark.parametrize("objective,constraints,bounds,message", [
    (negative_objective(), [wall()], BOX, "objective: coefficient -1 of term 2 is negative"),
    (area(), [Constraint("wall", Posynomial(XY, np.array([np.nan]), np.ones((1, 2))))], BOX,
     "constraint wall lhs: coefficient nan of term 1 is not finite"),
    (area(), [Constraint("wall", term(1, x=1), negative_objective())], BOX,
     "constraint wall rhs: coefficient -1 of term 2 is negative"),
    (area(), [wall(0.0)], BOX, "constraint wall rhs 0 must be finite and positive"),
    (area(), [wall(-1.0)], BOX, "constraint wall rhs -1 must be finite and positive"),
    (area(), [wall("one")], BOX, "constraint wall rhs 'one' is neither a number nor a Posynomial"),
    (area(), [wall()], {"x": (0.5, 0.5), "y": (0.01, 10.0)}, "x: upper bound 0.5 is not above lower bound 0.5"),
    (area(), [wall()], {"x": (2.0, 1.0), "y": (0.01, 10.0)}, "x: upper bound 1 is not above lower bound 2"),
    (area(), [wall()], {"x": (0.0, 1.0), "y": (0.01, 10.0)}, "x: 0 to 1 must be finite with a positive lower"),
    (area(), [wall()], {"x": (-1.0, 1.0), "y": (0.01, 10.0)}, "x: -1 to 1 must be finite with a positive lower"),
    (area(), [wall()], {"x": (0.1, float("inf")), "y": (0.01, 10.0)}, "x: 0.1 to inf must be finite"),
    (area(), [wall()], {"x": (0.1,), "y": (0.01, 10.0)}, "bounds of x: .* is not a pair of numbers"),
    (area(), [wall()], {"x": (0.01, 10.0)}, "objective uses y, which has no bounds"),
    (term(1, x=-1), [Constraint("wall", posy.add(term(2, x=1), posy.monomial(("z",), 1, {"z": 1})))],
     {"x": (0.01, 10.0), "y": (0.01, 10.0)}, "constraint wall lhs uses z, which has no bounds"),
    (area(), [wall(), wall()], BOX, "constraint wall named more than once"),
    (area(), [wall()], {}, "bounds must map each variable"),
    (area(), ["2x + 2y <= 1"], BOX, "is not a Constraint"),
    (Posynomial(XY, np.zeros(1), np.zeros((1, 2))), [wall()], BOX, "objective has no term with a positive"),
])
def test_a_garbled_problem_is_refused(objective, constraints, bounds, message):
    with pytest.raises(GPError, match=message):
        solve(objective, constraints, bounds)


def test_a_start_outside_its_bounds_or_without_a_variable_is_refused():
    with pytest.raises(GPError, match="start x = 20 lies outside its bounds 0.01 to 10"):
        solve(area(), [wall()], BOX, start={"x": 20.0, "y": 1.0})
    with pytest.raises(GPError, match="start has no value for y"):
        solve(area(), [wall()], BOX, start={"x": 1.0})
    with pytest.raises(GPError, match="0 rounds of 500 iterations cannot solve a problem"):
        solve(area(), [wall()], BOX, rounds=0)
