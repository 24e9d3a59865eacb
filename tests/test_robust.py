"""The robust constraints of the conic budget, by hand numbers"""

import numpy as np
import pandas as pd
import pytest

from ocaromsizer.sizing.fits import FitError, Posynomial
from ocaromsizer.sizing.robust import Row, RobustError, fit_with_offsets, nominal, robust_constraints, split_gradient

DESIGN = ("x",)


def posynomial(names, terms):
    return Posynomial(tuple(names), np.array([c for c, _ in terms], dtype=float),
                      np.array([e for _, e in terms], dtype=float))


# f = 2 x z_a^3 + 3 x^-1 z_a^-2, sigma_a = 0.01 x^-0.5
FIT = posynomial(("x", "z_a"), [(2.0, (1.0, 3.0)), (3.0, (-1.0, -2.0))])
SIGMA = posynomial(("x",), [(0.01, (-0.5,))])


def value(p, x):
    return float(p(np.array([[x] * len(p.names)]))[0])


def test_the_gradient_splits_into_its_positive_and_negative_terms():
    plus, minus = split_gradient(FIT, DESIGN, "a", SIGMA)
    print(f"  phi+ = {plus.text()}, phi- = {minus.text()}")

    # d f / d dvt = 6 x - 6 x^-1 at zero offset; times sigma
    assert plus.names == DESIGN and minus.names == DESIGN
    assert value(plus, 4.0) == pytest.approx(0.06 * 4.0 ** 0.5)
    assert value(minus, 4.0) == pytest.approx(0.06 * 4.0 ** -1.5)


def test_the_nominal_drops_the_offsets():
    assert value(nominal(FIT, DESIGN), 2.0) == pytest.approx(2 * 2.0 + 3 / 2.0)


def constraint_value(constraints, name, point):
    lhs, rhs = next((lhs, rhs) for label, lhs, rhs in constraints if label == name)
    values = np.array([[point[n] for n in lhs.names]])
    return float(lhs(values)[0]), rhs


def test_one_sign_gives_the_budget_of_the_whole_gradient():
    # With one group and a gradient of one sign, r1 at its least is sigma |df/ddvt|
    fit = posynomial(("x", "z_a"), [(5.0, (-1.0, 2.0))])
    constraints, radii = robust_constraints(Row("delay", 10.0), fit, DESIGN, {"a": SIGMA}, s=2.0)
    assert radii == ["r1_delay"]
    x = 4.0
    least = 0.01 * x ** -0.5 * 2 * 5.0 / x
    row, limit = constraint_value(constraints, "delay", {"x": x, "r1_delay": least})
    cone, one = constraint_value(constraints, "delay r1", {"x": x, "r1_delay": least})
    print(f"  row {row:.6f} <= {limit}, cone {cone:.6f} <= {one}")
    assert row == pytest.approx(5.0 / x + 2.0 * least)
    assert cone == pytest.approx(1.0)
    assert limit == 10.0 and one == 1.0


def test_both_signs_give_two_radii_and_their_cones():
    constraints, radii = robust_constraints(Row("delay", 10.0), FIT, DESIGN, {"a": SIGMA}, s=1.5)
    assert radii == ["r1_delay", "r2_delay"]
    point = {"x": 4.0, "r1_delay": 0.06 * 2.0, "r2_delay": 0.06 / 8.0}
    row, _ = constraint_value(constraints, "delay", point)
    assert row == pytest.approx(value(nominal(FIT, DESIGN), 4.0) + 1.5 * (0.12 + 0.0075))
    for name in ("delay r1", "delay r2"):
        assert constraint_value(constraints, name, point)[0] == pytest.approx(1.0)


def test_a_lower_limit_row_is_held_to_its_reciprocal():
    fit = posynomial(("x", "z_a"), [(0.02, (-1.0, 4.0))])
    constraints, _ = robust_constraints(Row("margin", 50.0, lower=True), fit, DESIGN, {"a": SIGMA}, s=1.0)
    assert constraint_value(constraints, "margin", {"x": 1.0, "r1_margin": 1.0})[1] == pytest.approx(1 / 50.0)


def test_a_limit_that_is_not_positive_is_refused():
    with pytest.raises(RobustError, match="positive"):
        robust_constraints(Row("delay", 0.0), FIT, DESIGN, {"a": SIGMA}, s=1.0)


def test_a_sigma_that_is_not_a_monomial_is_refused():
    two = posynomial(("x",), [(0.01, (-0.5,)), (0.01, (0.5,))])
    with pytest.raises(RobustError, match="monomial"):
        split_gradient(FIT, DESIGN, "a", two)


def samples(rows=24, seed=3):
    generator = np.random.default_rng(seed)
    x = np.exp(generator.uniform(0, np.log(4), rows))
    dvt = generator.normal(0, 0.02, rows)
    table = pd.DataFrame({"point": range(rows), "instance": 0, "x": x, "dvt_a": dvt, "status": "ok", "error": "",
                          "log": "", "f": 3.0 * x ** -0.7 * np.exp(5.0 * dvt)})
    table.attrs.update({"variables": ["x"], "groups": ["a"], "figures": ["f"], "lower limits": []})
    return table


def test_a_fit_with_offsets_recovers_the_sensitivity():
    fit = fit_with_offsets(samples(), "f", ["a"], trials=0).monomial
    print(f"  {fit.text()}")
    assert fit.coefficients[0] == pytest.approx(3.0)
    assert fit.exponents[0] == pytest.approx([-0.7, 5.0])


def test_a_fit_without_its_offset_column_fails():
    with pytest.raises(FitError, match="dvt_b"):
        fit_with_offsets(samples(), "f", ["a", "b"], trials=0)
