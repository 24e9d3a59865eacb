"""Tests of the monomial and posynomial fits and of ocaromsizer fit, on synthetic samples"""

import re

import numpy as np
import pandas as pd
import pytest

from ocaromsizer.cli import main
from ocaromsizer.sizing.fits import (
    TARGET,
    FitError,
    Posynomial,
    best_trial,
    fit_figure,
    fit_monomial,
    fit_posynomial,
    rmse,
)
from ocaromsizer.sizing.samples import write_samples

NAMES = ("x_1", "x_2", "x_3")
COEFFICIENT = 2.5
EXPONENTS = np.array([0.7, -1.3, 0.25])


def log_uniform(count, seed, width=3):
    return np.exp(np.random.default_rng(seed).uniform(np.log(0.5), np.log(5.0), (count, width)))


def true_monomial(values):
    return COEFFICIENT * np.prod(values**EXPONENTS, axis=1)


def true_posynomial(values):
    """Three terms far enough apart that one monomial cannot follow them."""
    x_1, x_2, x_3 = values.T
    return 2 * x_1**-1.0 * x_2**0.5 + 0.4 * x_1**1.5 * x_3**0.2 + 3 * x_2**-0.8 * x_3**1.1


def parameter_errors(noise, seed=11, count=60):
    values = log_uniform(count, seed)
    scatter = np.random.default_rng(seed + 1).standard_normal(count)
    monomial, _ = fit_monomial(NAMES, values, true_monomial(values) * np.exp(noise * scatter))
    errors = np.abs(np.append(monomial.coefficients[0] / COEFFICIENT - 1, monomial.exponents[0] / EXPONENTS - 1))
    return monomial, errors


def test_a_monomial_is_recovered_from_samples_with_small_noise():
    monomial, errors = parameter_errors(0.002)
    print(f"  c = {monomial.coefficients[0]:.5f}, alpha = {monomial.exponents[0]}, worst error {errors.max():.2e}")
    assert errors.max() < 0.01


def test_the_error_grows_with_the_noise_until_the_monomial_is_lost():
    worst = [parameter_errors(noise)[1].max() for noise in (0.002, 0.02, 0.3)]
    print(f"  worst parameter error {worst} at log noise 0.002, 0.02 and 0.3")
    assert worst[0] < worst[1] < worst[2]
    assert worst[2] > 0.01


def test_the_recovery_fails_just_past_one_percent():
    """The same samples at two noise levels either side of a 1% parameter error."""
    unit = parameter_errors(1.0)[1].max()
    assert parameter_errors(0.0099 / unit)[1].max() < 0.01 < parameter_errors(0.0101 / unit)[1].max()


def test_a_monomial_needs_one_sample_more_than_its_variables():
    values = log_uniform(4, 3)
    monomial, error = fit_monomial(NAMES, values, true_monomial(values))
    assert error < 1e-12 and monomial.exponents[0] == pytest.approx(EXPONENTS)
    with pytest.raises(FitError, match="3 samples cannot fix the 4 parameters"):
        fit_monomial(NAMES, values[:3], true_monomial(values[:3]))


def test_variables_that_move_together_fix_no_monomial():
    values = log_uniform(20, 3)
    values[:, 2] = 2 * values[:, 0]
    with pytest.raises(FitError, match="do not vary x_1, x_2, x_3 independently"):
        fit_monomial(NAMES, values, true_monomial(values))


@pytest.mark.parametrize("seed", range(6))
def test_a_posynomial_improves_where_it_can(seed):
    values = log_uniform(80, seed)
    fit = fit_figure("f", NAMES, values, true_posynomial(values))
    print(f"  seed {seed}: monomial RMSE {fit.monomial_rmse:.4f}, posynomial {fit.posynomial_rmse:.4f} "
          f"at trial {fit.trial} of {fit.trials}")
    assert fit.trial > 0 and fit.posynomial.terms == 5
    assert fit.posynomial_rmse < fit.monomial_rmse
    assert fit.posynomial_rmse == pytest.approx(rmse(fit.posynomial(values), true_posynomial(values)))
    assert np.allclose(fit.posynomial.coefficients, fit.monomial.coefficients[0] / 5)


@pytest.mark.parametrize("noise", [0.0, 0.05])
@pytest.mark.parametrize("seed", range(3))
def test_a_posynomial_never_does_worse_than_its_monomial(seed, noise):
    values = log_uniform(40, seed)
    scatter = np.exp(noise * np.random.default_rng(seed + 100).standard_normal(40))
    fit = fit_figure("f", NAMES, values, true_monomial(values) * scatter, trials=200)
    print(f"  seed {seed}, noise {noise}: monomial RMSE {fit.monomial_rmse:.3g}, posynomial {fit.posynomial_rmse:.3g}")
    assert fit.posynomial_rmse <= fit.monomial_rmse
    if noise == 0:
        assert fit.trial == 0 and fit.trials == 200
        assert fit.posynomial is fit.monomial


@pytest.mark.parametrize("scores,kept,least,count", [
    ([(1, 0.5), (2, 0.3)], 2, 0.3, 2),
    ([(1, 0.3), (2, 0.5)], 1, 0.3, 2),
    ([(1, 1.2), (2, 1.0)], 0, 1.0, 2),
    ([(1, 0.6), (2, 0.6)], 1, 0.6, 2),
])
def test_the_least_trial_below_the_monomial_is_kept(scores, kept, least, count):
    assert best_trial(iter(scores), start=1.0, target=0.1) == (kept, least, count)


@pytest.mark.parametrize("score,count", [(0.9 * 1.001, 3), (0.9, 2), (0.9 * 0.999, 2)])
def test_the_search_stops_at_its_target(score, count):
    scores = [(1, 0.95), (2, score), (3, 0.7)]
    kept, _, run = best_trial(iter(scores), start=1.0, target=TARGET * 1.0)
    assert run == count and kept == (3 if count == 3 else 2)


def test_the_better_of_two_draws_is_kept_in_either_order():
    values = log_uniform(60, 2)
    measured = true_posynomial(values)
    monomial, _ = fit_monomial(NAMES, values, measured)
    first = np.random.default_rng(8).standard_normal((5, 3))
    second = 0.5 * first
    errors = []
    for draw in (first, second):
        candidate = Posynomial(NAMES, np.full(5, monomial.coefficients[0] / 5),
                               monomial.exponents[0] * (1 + 0.2 * draw))
        errors.append(rmse(candidate(values), measured))
    print(f"  RMSE of the two draws {errors}, of the monomial {rmse(monomial(values), measured):.4f}")
    assert errors[0] != errors[1] and max(errors) < rmse(monomial(values), measured)
    better = np.argmin(errors)
    for draws, position in (([first, second], 1 + better), ([second, first], 2 - better)):
        posynomial, error, trial, _ = fit_posynomial(monomial, values, measured, trials=2, draws=draws)
        assert trial == position and error == min(errors)
        assert np.allclose(posynomial.exponents, monomial.exponents[0] * (1 + 0.2 * (first, second)[better]))


def test_no_trial_leaves_the_monomial_and_a_negative_count_is_refused():
    values = log_uniform(60, 2)
    monomial, error = fit_monomial(NAMES, values, true_posynomial(values))
    assert fit_posynomial(monomial, values, true_posynomial(values), trials=0) == (monomial, error, 0, 0)
    assert fit_posynomial(monomial, values, true_posynomial(values), trials=1)[3] == 1
    with pytest.raises(FitError, match="-1 trials"):
        fit_posynomial(monomial, values, true_posynomial(values), trials=-1)
    with pytest.raises(FitError, match="0 terms"):
        fit_posynomial(monomial, values, true_posynomial(values), terms=0)


def test_the_trials_repeat_with_their_seed():
    values = log_uniform(60, 2)
    fits = [fit_figure("f", NAMES, values, true_posynomial(values), seed=seed) for seed in (4, 4, 5)]
    assert np.array_equal(fits[0].posynomial.exponents, fits[1].posynomial.exponents)
    assert not np.array_equal(fits[0].posynomial.exponents, fits[2].posynomial.exponents)


def test_a_figure_with_a_lower_limit_is_fitted_as_its_reciprocal():
    values = log_uniform(30, 6)
    gain = 1 / true_monomial(values)
    fit = fit_figure("gain", NAMES, values, gain, lower_limit=True)
    assert fit.fitted == "1/gain"
    assert fit.monomial.coefficients[0] == pytest.approx(COEFFICIENT)
    assert fit.monomial.exponents[0] == pytest.approx(EXPONENTS)
    assert fit.monomial(values) == pytest.approx(1 / gain)


@pytest.mark.parametrize("bad,message", [
    ({3: -1.0}, "1 of 30 samples are missing, not finite, or zero or negative"),
    ({3: 0.0}, "1 of 30 samples"),
    ({3: np.nan, 7: np.inf, 9: -np.inf}, "3 of 30 samples"),
])
def test_a_bad_figure_stops_the_fit_with_its_count(bad, message):
    values = log_uniform(30, 6)
    measured = true_monomial(values)
    for index, value in bad.items():
        measured[index] = value
    with pytest.raises(FitError, match=message):
        fit_figure("f", NAMES, values, measured)
    with pytest.raises(FitError, match=message):
        fit_figure("f", NAMES, values, measured, lower_limit=True)


def test_a_tiny_positive_figure_is_fitted():
    values = log_uniform(30, 6)
    measured = true_monomial(values) * 1e-300
    fit = fit_figure("f", NAMES, values, measured)
    assert fit.monomial.coefficients[0] == pytest.approx(COEFFICIENT * 1e-300)


def test_a_variable_that_is_not_positive_stops_the_fit():
    values = log_uniform(30, 6)
    measured = true_monomial(values)
    values[4, 1] = 0.0
    with pytest.raises(FitError, match="variable x_2: 1 of 30 samples are not finite and positive"):
        fit_figure("f", NAMES, values, measured)


def synthetic_table(count=40, seed=9):
    """A sample table as the sampler writes it, with one figure of each kind."""
    values = log_uniform(count, seed, width=2)
    table = pd.DataFrame({
        "point": np.arange(count), "instance": np.zeros(count, dtype=int),
        "x_1": values[:, 0], "x_2": values[:, 1],
        "status": ["ok"] * count, "error": [""] * count, "log": [f"p{k:03d}_i00/run.log" for k in range(count)],
        "delay": 3 * values[:, 0] ** -0.5 * values[:, 1] + 0.5 * values[:, 0],
        "gain": 40 * values[:, 0] ** 0.3 * values[:, 1] ** -0.2,
    })
    table.attrs.update({
        "problem": "synthetic", "command": "pytest tests/test_fits.py", "seed": seed, "corner": "tt",
        "variables": ["x_1", "x_2"], "groups": [], "figures": ["delay", "gain"], "lower limits": ["gain"],
        "runs": "/nowhere",
    })
    return table


def test_the_fit_command_prints_both_fits_of_each_figure(tmp_path, capsys):
    path = tmp_path / "samples.csv"
    write_samples(synthetic_table(), path)
    assert main(["fit", str(path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "made by: pytest tests/test_fits.py" in out
    assert "delay: 40 samples, fitted as delay" in out and "gain: 40 samples, fitted as 1/gain" in out
    assert out.count("  monomial    RMSE ") == 2 and out.count("  posynomial  RMSE ") == 2
    assert "1/gain = 0.025 x_1^-0.3 x_2^0.2" in out
    assert "no trial of 500 improved on the monomial" in out


def fail_two_runs(table):
    table.loc[[2, 5], "status"] = "failed"
    table.loc[[2, 5], "error"] = "ngspice exited with 1"
    table.loc[[2, 5], "delay"] = np.nan


def set_value(column, value):
    def change(table):
        table.loc[7, column] = value
    return change


def drop_column(column):
    def change(text):
        lines = text.splitlines()
        where = lines[10].split(",").index(column)
        return "\n".join(lines[:10] + [",".join(f for k, f in enumerate(line.split(",")) if k != where)
                                       for line in lines[10:]]) + "\n"
    return change


@pytest.mark.parametrize("table_change,file_change,message", [
    (set_value("delay", -2.0), None, "delay: 1 of 40 samples are missing, not finite, or zero or negative"),
    (set_value("gain", np.nan), None, "gain: 1 of 40 samples are missing"),
    (fail_two_runs, None, "delay: 2 of 40 samples .* 2 of them from failed runs"),
    (None, drop_column("x_2"), "has no column 'x_2'"),
    (None, lambda text: text.replace(",ok,", ',"ok,', 1), "is not valid CSV"),
    (None, lambda text: text + "41,0,1.0\n", "line 52: 3 fields where the header has 9"),
], ids=["negative", "nan", "failed runs", "missing column", "stray quote", "short row"])
def test_the_fit_command_fails_on_a_bad_table_with_a_clear_message(tmp_path, capsys, table_change, file_change,
                                                                    message):
    table = synthetic_table()
    if table_change:
        table_change(table)
    path = tmp_path / "samples.csv"
    write_samples(table, path)
    if file_change:
        path.write_text(file_change(path.read_text()))
    assert main(["fit", str(path)]) == 1
    error = capsys.readouterr().err
    print(f"  {error.strip()}")
    assert error.startswith("ocaromsizer: ")
    assert re.search(message, error)
