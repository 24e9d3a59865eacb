"""The proof problem sized at two yield targets and checked by Monte Carlo in ngspice"""

import dataclasses

import numpy as np
import pytest

from ocaromsizer.cli import main
from ocaromsizer.sizing import proof
from ocaromsizer.sizing.gp import Infeasible
from ocaromsizer.sizing.robust import Row, fit_with_offsets, offset_variable
from ocaromsizer.sizing.samples import read_samples
from ocaromsizer.sizing.size import size
from ocaromsizer.sizing.yieldcheck import check, report
from ocaromsizer.spice.runner import compose, render, run

pytestmark = pytest.mark.spice

POINT = {"w_2": 0.6, "w_3": 1.8}
STEP = 0.01


@pytest.fixture(scope="module")
def sizing():
    return proof.sizing()


@pytest.fixture(scope="module")
def gradients(sizing, tmp_path_factory):
    """d delay / d dvt of each group in ps/V, by finite differences and from the fitted posynomial."""
    problem = sizing.problem
    groups = [group.name for group in problem.groups]

    # Simulate the point with each group's offset stepped up and down, all in one deck
    chains = []
    for group in groups:
        for sign in (1, -1):
            chains.append({name: sign * STEP if name == group else 0.0 for name in groups})
    deck = render(problem.template, {**POINT, "chains": chains, "corner": problem.corner_model}, problem.search)
    folder = tmp_path_factory.mktemp("gradients")
    figures = run(compose(deck, problem.corner_model), folder, [f"delay_ps_{k}" for k in range(len(chains))])

    # Take the fitted posynomial's derivative at zero offset
    fit = fit_with_offsets(read_samples(sizing.samples), "delay_ps", groups).posynomial
    values = np.array([[POINT.get(name, 1.0) for name in fit.names]])
    terms = fit.coefficients * np.exp(np.log(values) @ fit.exponents.T)[0]
    rows = {}
    for k, group in enumerate(groups):
        finite = (figures[f"delay_ps_{2 * k}"] - figures[f"delay_ps_{2 * k + 1}"]) / (2 * STEP)
        fitted = float(terms @ fit.exponents[:, fit.names.index(offset_variable(group))])
        print(f"  {group}: d delay / d dvt {finite:.1f} ps/V by finite differences, {fitted:.1f} fitted")
        rows[group] = (finite, fitted)
    return rows


def test_the_dominant_group_gradients_agree_with_finite_differences(gradients):
    # Groups within a quarter of the largest gradient must agree within 15%, the rest within 10% of the largest
    largest = max(abs(finite) for finite, _ in gradients.values())
    for group, (finite, fitted) in gradients.items():
        if abs(finite) > 0.25 * largest:
            assert fitted == pytest.approx(finite, rel=0.15), group
        else:
            assert abs(fitted - finite) < 0.1 * largest, group


@pytest.mark.xfail(strict=True, reason="the fit misses the first two stages' small gradients by 24% to 146% (n1 39.1 "
                   "against 15.9 ps/V, p1 8.1 against 15.7, n2 58.5 against 47.0, p2 23.4 against 45.4); listed as "
                   "miss:proof_small_gradients")
def test_every_group_gradient_over_a_tenth_of_the_largest_agrees_within_25_percent(gradients):
    largest = max(abs(finite) for finite, _ in gradients.values())
    for group, (finite, fitted) in gradients.items():
        if abs(finite) > 0.1 * largest:
            assert np.sign(finite) == np.sign(fitted), group
            assert fitted == pytest.approx(finite, rel=0.25), group


@pytest.mark.parametrize("eta", [0.9, 0.99])
def test_the_yield_lands_within_binomial_bounds_of_its_target(sizing, tmp_path, eta):
    sized = size(sizing, eta)
    result = check(sizing.problem, sizing.rows, sized.design, eta, tmp_path)
    print(f"  design {sized.design}, s = {sized.s:.4f}")
    print("\n".join(report(result)))
    assert result.within


def test_a_limit_past_reach_is_infeasible_and_names_its_row(sizing):
    tight = dataclasses.replace(sizing, rows=(Row("delay_ps", 150.0),))
    with pytest.raises(Infeasible, match="delay_ps"):
        size(tight, 0.9)


def test_the_size_command_prints_the_design_and_the_count(tmp_path, capsys):
    assert main(["size", "--eta", "0.9", "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    print(out)
    for text in ("s_max fit over 24 design points", "design: w_2 = ", "delay_ps: nominal ", "budget term", "yield check: "):
        assert text in out
