"""The ellipsoidal baseline against hand numbers and the conic budget"""

import dataclasses

import numpy as np
import pytest

from ocaromsizer.sizing import compare, proof
from ocaromsizer.sizing.ellipsoid import EllipsoidError, ellipsoid_constraints, psi
from ocaromsizer.sizing.fits import FitError, Posynomial
from ocaromsizer.sizing.robust import Row, robust_constraints
from ocaromsizer.sizing.size import size

DESIGN = ("x",)
SIGMA = Posynomial(("x",), np.array([0.01]), np.array([[-0.5]]))


def posynomial(names, terms):
    return Posynomial(tuple(names), np.array([c for c, _ in terms], dtype=float),
                      np.array([e for _, e in terms], dtype=float))


def lhs(constraints, name, point):
    found = next(lhs for label, lhs, _ in constraints if label == name)
    return float(found(np.array([[point[n] for n in found.names]]))[0])


@pytest.mark.parametrize("eta,parameters,table", [(0.95, 2, 5.991), (0.9, 6, 10.645), (0.99, 1, 6.635)])
def test_psi_squared_is_the_chi_squared_quantile(eta, parameters, table):
    value = psi(eta, parameters)
    print(f"  psi({eta}, {parameters}) = {value:.4f}, squared {value ** 2:.3f} against the table's {table}")
    assert value ** 2 == pytest.approx(table, abs=1e-3)


@pytest.mark.parametrize("eta", [0.5, 1.0, 0.4999, 1.0001])
def test_psi_needs_eta_between_half_and_one(eta):
    with pytest.raises(EllipsoidError, match="between 0.5 and 1"):
        psi(eta, 3)


def test_psi_takes_eta_just_inside_its_bounds():
    assert psi(0.5001, 3) > 0 and psi(0.9999, 3) > psi(0.5001, 3)


def test_one_parameter_of_one_sign_gives_both_methods_the_same_constraint():
    # f = 5 x^-1 z^2 and sigma = 0.01 x^-0.5, so sigma |df/ddvt| = 0.1 x^-1.5, at a budget k of 1.7
    fit = posynomial(("x", "z_a"), [(5.0, (-1.0, 2.0))])
    conic, conic_radii = robust_constraints(Row("delay", 10.0), fit, DESIGN, {"a": SIGMA}, 1.7)
    ellipse, ellipse_radii = ellipsoid_constraints(Row("delay", 10.0), fit, DESIGN, {"a": SIGMA}, 1.7)
    x = 2.0
    least = 0.1 * x ** -1.5
    by_hand = 5.0 / x + 1.7 * least
    conic_row = lhs(conic, "delay", {"x": x, conic_radii[0]: least})
    ellipse_row = lhs(ellipse, "delay", {"x": x, ellipse_radii[0]: least})
    print(f"  conic {conic_row:.6f}, ellipsoidal {ellipse_row:.6f}, by hand {by_hand:.6f}")
    assert conic_row == pytest.approx(by_hand) and ellipse_row == pytest.approx(by_hand)
    assert lhs(conic, "delay r1", {"x": x, conic_radii[0]: least}) == pytest.approx(1.0)
    assert lhs(ellipse, "delay r", {"x": x, ellipse_radii[0]: least}) == pytest.approx(1.0)


def test_two_signs_bound_the_norm_by_both_parts():
    # f = 2 x z^3 + 3 x^-1 z^-2: phi+ = 0.06 x^0.5 and phi- = 0.06 x^-1.5, so r = sqrt(phi+^2 + phi-^2)
    fit = posynomial(("x", "z_a"), [(2.0, (1.0, 3.0)), (3.0, (-1.0, -2.0))])
    constraints, radii = ellipsoid_constraints(Row("delay", 10.0), fit, DESIGN, {"a": SIGMA}, 2.0)
    x = 4.0
    radius = np.hypot(0.06 * x ** 0.5, 0.06 * x ** -1.5)
    assert radii == ["r_delay"]
    assert lhs(constraints, "delay r", {"x": x, "r_delay": radius}) == pytest.approx(1.0)


def test_a_missing_fit_fails():
    sizing = proof.sizing()
    missing = dataclasses.replace(sizing, rows=(Row("settle_ps", 500.0),))
    with pytest.raises(FitError, match="settle_ps"):
        size(missing, 0.9, method="ellipsoid")


def test_eta_outside_its_range_fails_the_sizing():
    with pytest.raises(EllipsoidError):
        size(proof.sizing(), 1.0, method="ellipsoid")


@pytest.mark.spice
def test_a_short_sweep_counts_each_method(tmp_path, capsys):
    # At 380 ps and eta 0.99 the conic design fits in the box and the ellipsoidal one does not
    cases = compare.compare(proof.sizing(), [380.0], [0.99], tmp_path, workers=2)
    lines = compare.count_lines(cases)
    print("\n".join(lines))
    assert compare.counts(cases) == {"conic": (1, 1, 1), "ellipsoid": (1, 0, 0)}
