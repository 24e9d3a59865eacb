"""Tests of the posynomial algebra, on hand-worked numbers"""

import numpy as np
import pytest

from ocaromsizer.sizing import posy
from ocaromsizer.sizing.fits import Posynomial
from ocaromsizer.sizing.posy import PosynomialError

NAMES = ("x", "y")


def term(coefficient, **powers):
    return posy.monomial(NAMES, coefficient, powers)


def at(p, **values):
    return float(p(np.array([[values[name] for name in p.names]]))[0])


def terms(p):
    """Each term as (coefficient, {name: power}) with the zero powers left out."""
    return [(float(c), {name: float(a) for name, a in zip(p.names, row) if a})
            for c, row in zip(p.coefficients, p.exponents)]


def test_a_monomial_and_a_constant_take_their_hand_values():
    assert at(term(2, x=0.5, y=-1), x=4, y=2) == pytest.approx(2.0)
    assert at(posy.constant(NAMES, 3), x=7, y=0.1) == pytest.approx(3.0)
    assert terms(term(2, x=0.5)) == [(2.0, {"x": 0.5})]


def test_extend_moves_each_exponent_to_its_new_place():
    wide = posy.extend(term(2, x=1, y=-1), ("z", "y", "x"))
    assert wide.names == ("z", "y", "x")
    assert wide.exponents.tolist() == [[0.0, -1.0, 1.0]]
    assert at(wide, x=3, y=2, z=5) == pytest.approx(3.0)


def test_extend_refuses_a_list_without_one_of_its_variables():
    with pytest.raises(PosynomialError, match="variable x of the posynomial is not in y, z"):
        posy.extend(term(2, x=1, y=-1), ("y", "z"))
    with pytest.raises(PosynomialError, match="variable x named more than once"):
        posy.extend(term(2, x=1), ("x", "y", "x"))


def test_add_joins_the_variables_and_merges_equal_terms():
    total = posy.add(term(1, x=1), posy.monomial(("z",), 2, {"z": 1}), term(3, x=1), term(1, y=2))
    print(f"  sum = {total.text()}")
    assert total.names == ("x", "y", "z")
    assert terms(total) == [(4.0, {"x": 1.0}), (2.0, {"z": 1.0}), (1.0, {"y": 2.0})]


def test_scale_multiplies_every_coefficient():
    scaled = posy.scale(posy.add(term(1, x=1), term(2, y=1)), 1.5)
    assert scaled.coefficients.tolist() == [1.5, 3.0]
    for factor in (0, -1, float("inf")):
        with pytest.raises(PosynomialError, match="scale factor .* is not finite and positive"):
            posy.scale(scaled, factor)


def test_the_product_of_two_two_term_posynomials():
    """(x + 2y)(3x + 1/y) = 3x^2 + x/y + 6xy + 2."""
    product = posy.multiply(posy.add(term(1, x=1), term(2, y=1)), posy.add(term(3, x=1), term(1, y=-1)))
    print(f"  product = {product.text()}")
    assert terms(product) == [(3.0, {"x": 2.0}), (1.0, {"x": 1.0, "y": -1.0}), (6.0, {"x": 1.0, "y": 1.0}),
                              (2.0, {})]
    assert at(product, x=2, y=0.5) == pytest.approx(24.0)


def test_a_square_merges_its_cross_terms():
    """(x + y)^2 = x^2 + 2xy + y^2."""
    square = posy.multiply(posy.add(term(1, x=1), term(1, y=1)), posy.add(term(1, x=1), term(1, y=1)))
    assert terms(square) == [(1.0, {"x": 2.0}), (2.0, {"x": 1.0, "y": 1.0}), (1.0, {"y": 2.0})]


def test_square_sum_adds_the_squares():
    """(x + y)^2 + (2x)^2 = 5x^2 + 2xy + y^2, 13 at (1, 2)."""
    total = posy.square_sum([posy.add(term(1, x=1), term(1, y=1)), term(2, x=1)])
    assert terms(total) == [(5.0, {"x": 2.0}), (2.0, {"x": 1.0, "y": 1.0}), (1.0, {"y": 2.0})]
    assert at(total, x=1, y=2) == pytest.approx(13.0)
    with pytest.raises(PosynomialError, match="no posynomial to square"):
        posy.square_sum([])


def test_simplify_merges_equal_rows_in_order_and_drops_zero_terms():
    p = Posynomial(NAMES, np.array([1.0, 0.0, 2.0, 0.5, 0.0]),
                   np.array([[1, 0], [0, 1], [0, 2], [1, 0], [3, 3]], dtype=float))
    simple = posy.simplify(p)
    assert terms(simple) == [(1.5, {"x": 1.0}), (2.0, {"y": 2.0})]
    assert at(simple, x=2, y=3) == pytest.approx(at(p, x=2, y=3))

    # Merge exponents that differ only by rounding
    close = Posynomial(NAMES, np.array([1.0, 1.0]), np.array([[0.1 + 0.2, 0.0], [0.3, 0.0]]))
    assert posy.simplify(close).terms == 1

    # Reduce a zero posynomial to no terms
    assert posy.simplify(Posynomial(NAMES, np.zeros(2), np.eye(2))).terms == 0


def test_condense_touches_at_the_point_and_lies_below_elsewhere():
    """x + y at (1, 3): theta = (1/4, 3/4), c = 4^(1/4) (4/3)^(3/4), equal to x + y only on the ray y = 3x."""
    p = posy.add(term(1, x=1), term(1, y=1))
    monomial = posy.condense(p, {"x": 1.0, "y": 3.0})
    print(f"  condensed at (1, 3): {monomial.text()}")
    assert monomial.terms == 1
    assert monomial.coefficients[0] == pytest.approx(4**0.25 * (4 / 3) ** 0.75, rel=1e-12)
    assert monomial.exponents[0] == pytest.approx([0.25, 0.75], rel=1e-12)
    assert at(monomial, x=1, y=3) == pytest.approx(4.0, rel=1e-12)

    # Compare on a grid off the ray and on it
    grid = np.exp(np.stack(np.meshgrid(np.linspace(-2, 2, 41), np.linspace(-2, 2, 41)), axis=-1).reshape(-1, 2))
    off = np.abs(np.log(grid[:, 1] / (3 * grid[:, 0]))) > 1e-9
    gap = p(grid) - monomial(grid)
    assert np.all(gap[off] > 0)
    ray = np.array([[0.5, 1.5], [2.0, 6.0], [0.1, 0.3]])
    assert monomial(ray) == pytest.approx(p(ray), rel=1e-12)


def test_condense_of_a_monomial_is_the_monomial():
    monomial = term(2.5, x=0.7, y=-1.3)
    condensed = posy.condense(monomial, [0.3, 8.0])
    assert condensed.coefficients == pytest.approx(monomial.coefficients, rel=1e-12)
    assert condensed.exponents == pytest.approx(monomial.exponents, abs=1e-12)


def test_log_gradient_matches_hand_numbers_and_finite_differences():
    assert posy.log_gradient(posy.add(term(1, x=1), term(1, y=1)), (1.0, 3.0)) == pytest.approx([0.25, 0.75])

    # Difference a three-variable posynomial in log space
    names = ("a", "b", "c")
    p = posy.add(posy.monomial(names, 2, {"a": -1, "b": 0.5}), posy.monomial(names, 0.4, {"a": 1.5, "c": 0.2}),
                 posy.monomial(names, 3, {"b": -0.8, "c": 1.1}))
    point = np.array([1.3, 0.7, 2.2])
    step = 1e-6
    differences = []
    for j in range(3):
        up, down = point.copy(), point.copy()
        up[j] *= np.exp(step)
        down[j] *= np.exp(-step)
        differences.append((np.log(p(up)[0]) - np.log(p(down)[0])) / (2 * step))
    gradient = posy.log_gradient(p, dict(zip(names, point)))
    print(f"  analytic {gradient}, differences {np.array(differences)}")
    assert gradient == pytest.approx(differences, abs=1e-8)


def bad(coefficient):
    return Posynomial(NAMES, np.array([1.0, coefficient]), np.array([[1.0, 0.0], [0.0, 1.0]]))


GOOD = posy.add(term(1, x=1), term(1, y=1))
USES = {
    "extend": lambda p: posy.extend(p, ("x", "y", "z")),
    "add first": lambda p: posy.add(p, GOOD),
    "add second": lambda p: posy.add(GOOD, p),
    "scale": lambda p: posy.scale(p, 2.0),
    "multiply first": lambda p: posy.multiply(p, GOOD),
    "multiply second": lambda p: posy.multiply(GOOD, p),
    "square_sum": lambda p: posy.square_sum([GOOD, p]),
    "simplify": posy.simplify,
    "condense": lambda p: posy.condense(p, (1.0, 2.0)),
    "log_gradient": lambda p: posy.log_gradient(p, (1.0, 2.0)),
}


@pytest.mark.parametrize("use", USES.values(), ids=USES.keys())
def test_every_function_refuses_a_negative_coefficient(use):
    with pytest.raises(PosynomialError, match="coefficient -0.5 of term 2 is negative"):
        use(bad(-0.5))


@pytest.mark.parametrize("use", USES.values(), ids=USES.keys())
@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_every_function_refuses_a_non_finite_coefficient(use, value):
    with pytest.raises(PosynomialError, match="coefficient .* of term 2 is not finite"):
        use(bad(value))


@pytest.mark.parametrize("make", [
    lambda: posy.constant(NAMES, -1),
    lambda: posy.constant(NAMES, float("nan")),
    lambda: posy.monomial(NAMES, -2, {"x": 1}),
    lambda: posy.monomial(NAMES, float("inf"), {"x": 1}),
], ids=["negative constant", "nan constant", "negative monomial", "infinite monomial"])
def test_a_new_term_refuses_a_negative_or_non_finite_coefficient(make):
    with pytest.raises(PosynomialError, match="must be finite and not negative"):
        make()


def test_garbled_terms_and_points_are_refused():
    with pytest.raises(PosynomialError, match="power of z, which is not in x, y"):
        posy.monomial(NAMES, 1, {"z": 1})
    with pytest.raises(PosynomialError, match="do not make terms over 2 variables"):
        posy.simplify(Posynomial(NAMES, np.ones(2), np.ones((3, 2))))
    with pytest.raises(PosynomialError, match="an exponent is not finite"):
        posy.simplify(Posynomial(NAMES, np.ones(1), np.array([[np.nan, 1.0]])))
    with pytest.raises(PosynomialError, match="list is not a Posynomial"):
        posy.simplify([1.0, 2.0])
    with pytest.raises(PosynomialError, match="the point's y = 0 is not finite and positive"):
        posy.condense(GOOD, (1.0, 0.0))
    with pytest.raises(PosynomialError, match="the point's x = -1 is not finite and positive"):
        posy.log_gradient(GOOD, {"x": -1.0, "y": 1.0})
    with pytest.raises(PosynomialError, match="the point has no value for y"):
        posy.condense(GOOD, {"x": 1.0})
    with pytest.raises(PosynomialError, match="the point has 3 values for 2 variables"):
        posy.log_gradient(GOOD, (1.0, 2.0, 3.0))
    with pytest.raises(PosynomialError, match="the posynomial is zero"):
        posy.condense(Posynomial(NAMES, np.zeros(1), np.zeros((1, 2))), (1.0, 1.0))
