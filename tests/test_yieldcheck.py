"""The yield check's count, bounds and report"""

import pytest
from scipy.stats import binom

from ocaromsizer.sizing.robust import Row
from ocaromsizer.sizing.yieldcheck import YieldError, YieldResult, bounds, judge, report

ROWS = (Row("delay_ps", 500.0), Row("margin_mv", 50.0, lower=True))


def figures(delays, margins):
    values = {f"delay_ps_{k}": delay for k, delay in enumerate(delays)}
    values.update({f"margin_mv_{k}": margin for k, margin in enumerate(margins)})
    return values


@pytest.mark.parametrize("eta,lower,upper", [(0.99, 37, 40), (0.9, 30, 40), (0.8, 25, 38)])
def test_bounds_hold_each_tail_within_half_a_percent(eta, lower, upper):
    print(f"  eta {eta}: {bounds(eta, 40)}")
    assert bounds(eta, 40) == (lower, upper)
    assert binom.cdf(lower - 1, 40, eta) <= 0.005 < binom.cdf(lower, 40, eta)
    assert binom.sf(upper, 40, eta) <= 0.005 < binom.sf(upper - 1, 40, eta)


@pytest.mark.parametrize("eta", [0.0, 1.0])
def test_bounds_need_a_yield_between_0_and_1(eta):
    with pytest.raises(YieldError):
        bounds(eta, 40)


def test_each_row_fails_a_run_in_its_own_sense():
    # Run 1 is slow, run 2 has a small margin, run 3 misses both; the limits themselves pass
    passed, failures = judge(ROWS, figures([400, 501, 450, 600, 500], [80, 90, 49, 10, 50]), 5)
    print(f"  {passed} passed, failures {failures}")
    assert passed == 2
    assert [index for index, _ in failures] == [1, 2, 3]
    assert [figure for figure, *_ in failures[2][1]] == ["delay_ps", "margin_mv"]


def test_a_missing_or_unfinished_figure_fails():
    with pytest.raises(YieldError, match="run 1"):
        judge(ROWS, figures([400], [80, 90]), 2)
    with pytest.raises(YieldError, match="run 0"):
        judge(ROWS, figures([float("nan")], [80]), 1)


def test_the_report_lists_each_failing_run_and_says_when_it_fails():
    result = YieldResult(0.99, 40, 35, 37, 40, [(3, [("delay_ps", 512.0, 500.0, "at most")])], 40)
    lines = report(result)
    print("\n".join(lines))
    assert "probability of no failing run at the target: 0.669" in lines[0]
    assert lines[1] == "  failing run 3: delay_ps 512 against at most 500"
    assert lines[-1].startswith("yield check failed: 35 of 40")
    assert not any(line.startswith("yield check failed") for line in report(
        YieldResult(0.99, 40, 37, 37, 40, [], 40)))
