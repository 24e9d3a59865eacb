"""Tests of the yield budget, the whitened excursions and the fit of s_max"""

import math

import numpy as np
import pandas as pd
import pytest

from ocaromsizer.sizing.budget import (
    BudgetError,
    budget,
    check_budget,
    excursions,
    fit_largest_excursion,
    largest_excursion,
    row_target,
)
from ocaromsizer.sizing.samples import read_samples, write_samples
from ocaromsizer.sizing.uncertainty import DeviceGroup, Pelgrom

HAND = Pelgrom("hand", "", 0, 1, 2, ((1.0, 1.0),), {"nfet": 10.0, "pfet": 6.0}, {"nfet": (2,), "pfet": (2,)},
               {"nfet": (10.0,), "pfet": (6.0,)})
GROUPS = (DeviceGroup("n", "nfet", (1.0, {"w_a": 1})), DeviceGroup("p", "pfet", (1.0, {"w_b": 1})))


def sigmas(w_a, w_b):
    return np.array([10e-3 / math.sqrt(w_a), 6e-3 / math.sqrt(w_b)])


def table(rows):
    """A sample table from (point, instance, w_a, w_b, z_n, z_p) with the offsets z times each point's sigmas."""
    records = []
    for point, instance, w_a, w_b, z_n, z_p in rows:
        dvt = np.array([z_n, z_p]) * sigmas(w_a, w_b)
        records.append({"point": point, "instance": instance, "w_a": w_a, "w_b": w_b, "dvt_n": dvt[0],
                        "dvt_p": dvt[1], "status": "ok", "error": "", "log": "", "speed": 1.0})
    frame = pd.DataFrame(records)
    frame.attrs["variables"] = ["w_a", "w_b"]
    return frame


# Budget of one row

@pytest.mark.parametrize("eta,rows,expected", [
    (0.9, 1, 1.2816),
    (0.99, 1, 2.3263),
    (0.9999, 1, 3.719),
    (0.99, 2, 2.5758),
])
def test_the_budget_is_the_normal_quantile_of_the_row_target(eta, rows, expected):
    print(f"  eta {eta}, {rows} rows: target {row_target(eta, rows):.6f}, s = {budget(eta, rows):.4f}")
    assert budget(eta, rows) == pytest.approx(expected, abs=1e-4)


def test_the_row_target_splits_the_failures():
    assert row_target(0.99, 2) == pytest.approx(0.995)
    assert row_target(0.9, 4) == pytest.approx(0.975)
    assert budget(0.99, np.int64(2)) == budget(0.99, 2)


@pytest.mark.parametrize("eta,accepted", [
    (0.5, False),
    (0.5 - 1e-9, False),
    (0.5 + 1e-9, True),
    (1.0, False),
    (1.0 - 1e-9, True),
    (1.0 + 1e-9, False),
    (math.nan, False),
    (0.0, False),
])
def test_eta_must_lie_strictly_between_a_half_and_one(eta, accepted):
    if accepted:
        assert 0 < budget(eta) < 7
    else:
        with pytest.raises(BudgetError, match="between 0.5 and 1|not a finite number"):
            budget(eta)


@pytest.mark.parametrize("rows", [0, -1, 1.5, True, "2"])
def test_rows_must_be_a_positive_whole_number(rows):
    with pytest.raises(BudgetError, match="not a positive whole number"):
        row_target(0.9, rows)


def test_a_budget_is_refused_just_past_s_max():
    check_budget(2.9999, 3.0)
    check_budget(3.0, 3.0)
    with pytest.raises(BudgetError, match=r"s = 3.0001 sigma is above s_max = 3.0000"):
        check_budget(3.0001, 3.0)
    with pytest.raises(BudgetError, match="finite"):
        check_budget(math.nan, 3.0)
    with pytest.raises(BudgetError, match="finite"):
        check_budget(2.0, math.nan)


# Excursions

def test_each_instance_is_whitened_at_its_own_design_point():
    """The same whitened draw at two points of different sigmas gives the same excursion."""
    found = excursions(table([(0, 0, 1.0, 1.0, 0, 0), (0, 1, 1.0, 1.0, 3.0, 4.0),
                              (1, 0, 4.0, 9.0, 0, 0), (1, 1, 4.0, 9.0, 3.0, 4.0)]), GROUPS, HAND)
    assert list(found["point"]) == [0, 1] and list(found["instance"]) == [1, 1]
    assert found["excursion"].to_numpy() == pytest.approx([5.0, 5.0])


@pytest.mark.parametrize("order", [[0, 1, 2], [0, 2, 1]])
def test_s_max_is_the_greatest_excursion_in_either_order(order):
    rows = [(0, 0, 2.0, 2.0, 0, 0), (0, 1, 2.0, 2.0, 1.0, 0.5), (0, 2, 2.0, 2.0, -2.0, 1.5)]
    s_max, per_point = largest_excursion(table([rows[i] for i in order]), GROUPS, HAND)
    assert s_max == pytest.approx(2.5)
    assert per_point["s_max"].tolist() == pytest.approx([2.5])


@pytest.mark.parametrize("first,second", [(3.0, 1.0), (1.0, 3.0)])
def test_each_point_keeps_its_own_greatest(first, second):
    rows = [(0, 1, 1.0, 2.0, first, 0.0), (0, 2, 1.0, 2.0, 0.5, 0.0),
            (1, 1, 3.0, 4.0, 0.0, second), (1, 2, 3.0, 4.0, 0.0, -0.5)]
    s_max, per_point = largest_excursion(table(rows), GROUPS, HAND)
    assert s_max == pytest.approx(max(first, second))
    assert per_point["s_max"].tolist() == pytest.approx([first, second])
    assert per_point[["w_a", "w_b"]].to_numpy().tolist() == [[1.0, 2.0], [3.0, 4.0]]


def test_the_spatial_term_changes_the_whitening():
    """A correlation of 0.6 between the groups: the draw (1, 1) in volts is then nearer than independent."""
    rows = [(0, 1, 1.0, 1.0, 1.0, 1.0)]
    correlation = 0.6 * np.outer(sigmas(1.0, 1.0), sigmas(1.0, 1.0)) * (1 - np.eye(2))
    plain = excursions(table(rows), GROUPS, HAND)["excursion"][0]
    spatial = excursions(table(rows), GROUPS, HAND, spatial=lambda point: correlation)["excursion"][0]
    assert plain == pytest.approx(math.sqrt(2))
    assert spatial == pytest.approx(math.sqrt(2 / 1.6))


def test_a_table_read_back_from_its_file_gives_the_same_excursions(tmp_path):
    frame = table([(0, 0, 1.0, 2.0, 0, 0), (0, 1, 1.0, 2.0, 1.0, -2.0)])
    frame.attrs.update({"problem": "stand_in", "command": "pytest", "seed": 1, "corner": "tt", "groups": ["n", "p"],
                        "figures": ["speed"], "lower limits": [], "runs": str(tmp_path)})
    write_samples(frame, tmp_path / "samples.csv")
    found = excursions(read_samples(tmp_path / "samples.csv"), GROUPS, HAND)
    assert found["excursion"].tolist() == pytest.approx([math.sqrt(5)])


def test_a_missing_offset_column_fails():
    frame = table([(0, 1, 1.0, 1.0, 1.0, 1.0)]).drop(columns="dvt_p")
    with pytest.raises(BudgetError, match="no column 'dvt_p'"):
        excursions(frame, GROUPS, HAND)


def test_a_missing_variable_column_fails():
    frame = table([(0, 1, 1.0, 1.0, 1.0, 1.0)]).drop(columns="w_b")
    with pytest.raises(BudgetError, match="no column 'w_b'"):
        excursions(frame, GROUPS, HAND)


def test_a_nan_offset_fails():
    frame = table([(0, 1, 1.0, 1.0, 1.0, 1.0), (0, 2, 1.0, 1.0, 1.0, 1.0)])
    frame.loc[1, "dvt_n"] = math.nan
    with pytest.raises(BudgetError, match=r"dvt_n, row 1 \(point 0, instance 2\): nan is not a finite number"):
        excursions(frame, GROUPS, HAND)


def test_a_garbled_value_fails():
    frame = table([(0, 1, 1.0, 1.0, 1.0, 1.0), (0, 2, 1.0, 1.0, 1.0, 1.0)]).astype({"dvt_p": object})
    frame.loc[0, "dvt_p"] = "0.0l2"
    with pytest.raises(BudgetError, match=r"dvt_p, row 0 \(point 0, instance 1\): '0.0l2' is not a number"):
        excursions(frame, GROUPS, HAND)


def test_a_table_without_perturbed_instances_has_no_excursion():
    with pytest.raises(BudgetError, match="no perturbed instance"):
        excursions(table([(0, 0, 1.0, 1.0, 0, 0)]), GROUPS, HAND)


def test_a_point_with_two_designs_fails():
    with pytest.raises(BudgetError, match="point 0 has 2 values of w_a"):
        excursions(table([(0, 1, 1.0, 1.0, 1.0, 1.0), (0, 2, 2.0, 1.0, 1.0, 1.0)]), GROUPS, HAND)


# Fit of s_max

def known_quadratic(values):
    return 0.3 * values[:, 0] ** 2 - 0.05 * values[:, 1] ** 2 + 0.4 * values[:, 0] - 0.2 * values[:, 1] + 3.1


def test_the_fit_recovers_a_known_quadratic():
    values = np.random.default_rng(2).uniform(0.5, 4.0, (12, 2))
    points = pd.DataFrame(values, columns=["w_a", "w_b"])
    fit = fit_largest_excursion(points, known_quadratic(values))
    print("\n".join(fit.report()))
    assert fit.names == ("w_a", "w_b")
    assert fit.squares == pytest.approx([0.3, -0.05]) and fit.linear == pytest.approx([0.4, -0.2])
    assert fit.constant == pytest.approx(3.1) and fit.rmse < 1e-10
    assert fit(values) == pytest.approx(known_quadratic(values))


def test_the_fit_reports_its_rmse_on_noisy_data():
    generator = np.random.default_rng(4)
    values = generator.uniform(0.5, 4.0, (200, 2))
    fit = fit_largest_excursion(values, known_quadratic(values) + 0.05 * generator.standard_normal(200))
    assert fit.rmse == pytest.approx(0.05, rel=0.15)
    assert fit.names == ("x_1", "x_2")


def test_the_fit_needs_two_points_more_than_twice_its_variables():
    values = np.random.default_rng(2).uniform(0.5, 4.0, (5, 2))
    assert fit_largest_excursion(values, known_quadratic(values)).rmse < 1e-9
    with pytest.raises(BudgetError, match="4 design points cannot fix the 5 parameters"):
        fit_largest_excursion(values[:4], known_quadratic(values[:4]))


def test_the_fit_refuses_points_that_do_not_vary_or_do_not_match():
    values = np.random.default_rng(2).uniform(0.5, 4.0, (10, 2))
    values[:, 1] = 2.0
    with pytest.raises(BudgetError, match="do not vary"):
        fit_largest_excursion(values, known_quadratic(values))
    with pytest.raises(BudgetError, match="against 9 values"):
        fit_largest_excursion(values, known_quadratic(values)[:9])
    with pytest.raises(BudgetError, match="finite"):
        fit_largest_excursion(values, np.append(known_quadratic(values)[:9], math.nan))


def test_the_fit_takes_the_per_point_table_of_largest_excursion():
    """s_max per point from a table, then the fit over its design variables."""
    generator = np.random.default_rng(6)
    rows = []
    for point in range(6):
        w_a, w_b = generator.uniform(1.0, 4.0, 2)
        rows += [(point, 0, w_a, w_b, 0, 0)]
        rows += [(point, i, w_a, w_b, *generator.standard_normal(2)) for i in (1, 2, 3)]
    s_max, per_point = largest_excursion(table(rows), GROUPS, HAND)
    fit = fit_largest_excursion(per_point[["w_a", "w_b"]], per_point["s_max"])
    assert fit.samples == 6 and s_max == per_point["s_max"].max()
