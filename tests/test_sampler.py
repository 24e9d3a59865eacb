"""Tests of the sampler and its sample tables, on a stand-in simulator of known behaviour"""

from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pandas as pd
import pytest

import stand_in_spice
from ocaromsizer.sizing.problem import Group, ProblemError, Variable
from ocaromsizer.sizing.sampler import group_offsets, plan, sample
from ocaromsizer.sizing.samples import SampleError, read_samples, write_samples


def run_stand_in(folder, seed=5, points=8, perturbations=2, **options):
    return sample(stand_in_spice.problem(), points, perturbations, seed, folder, simulate=stand_in_spice.simulate,
                  command="pytest tests/test_sampler.py", **options)


def test_design_points_take_one_log_stratum_each():
    problem = stand_in_spice.problem()
    table = plan(problem, 10, 0, seed=3)
    for variable in problem.variables:
        fraction = np.log(table[variable.name] / variable.lower) / np.log(variable.upper / variable.lower)
        assert sorted(np.floor(fraction * 10).astype(int)) == list(range(10))
        assert table[variable.name].between(variable.lower, variable.upper).all()


def test_each_point_has_its_nominal_and_perturbed_instances():
    table = plan(stand_in_spice.problem(), 4, 3, seed=3)
    assert len(table) == 16
    for _, rows in table.groupby("point"):
        assert list(rows["instance"]) == [0, 1, 2, 3]
        assert rows["w_a"].nunique() == 1 and rows["w_b"].nunique() == 1
        assert (rows.iloc[0][["dvt_n", "dvt_p"]] == 0).all()
        assert (rows.iloc[1:][["dvt_n", "dvt_p"]] != 0).all().all()


def test_offsets_follow_the_group_sigmas():
    offsets = group_offsets(stand_in_spice.problem(), 20000, np.random.default_rng(4))
    print(f"  sigma {offsets.std(axis=0)} V, correlation {np.corrcoef(offsets.T)[0, 1]:.4f}")
    assert offsets.std(axis=0) == pytest.approx([0.01, 0.02], rel=0.03)
    assert np.abs(offsets.mean(axis=0)).max() < 0.001
    assert abs(np.corrcoef(offsets.T)[0, 1]) < 0.03


def test_a_covariance_correlates_the_offsets():
    correlated = np.array([[1e-4, 1.2e-4], [1.2e-4, 4e-4]])
    offsets = group_offsets(stand_in_spice.problem(covariance=correlated), 20000, np.random.default_rng(4))
    assert np.corrcoef(offsets.T)[0, 1] == pytest.approx(0.6, abs=0.02)

    # Draw from a singular covariance, as two groups at one place give
    singular = np.array([[1e-4, 2e-4], [2e-4, 4e-4]])
    offsets = group_offsets(stand_in_spice.problem(covariance=singular), 100, np.random.default_rng(4))
    assert offsets[:, 1] == pytest.approx(2 * offsets[:, 0])


@pytest.mark.parametrize("covariance,message", [
    (np.array([[1e-4, 3e-4], [3e-4, 4e-4]]), "not positive semidefinite"),
    (np.array([[1e-4, 1e-5], [0, 4e-4]]), "not finite and symmetric"),
    (np.eye(3) * 1e-4, "not 2 by 2"),
])
def test_a_wrong_covariance_is_refused(covariance, message):
    with pytest.raises(ProblemError, match=message):
        stand_in_spice.problem(covariance=covariance)


@pytest.mark.parametrize("lower,upper,accepted", [
    (0.0, 4.0, False),
    (1e-9, 4.0, True),
    (2.0, 2.0, False),
    (2.0, 2.0 * (1 + 1e-9), True),
    (2.0, float("inf"), False),
])
def test_bounds_must_be_positive_and_apart(lower, upper, accepted):
    variables = (Variable("w_a", lower, upper), Variable("w_b", 1.0, 10.0))
    if accepted:
        assert plan(stand_in_spice.problem(variables=variables), 3, 0, seed=1)["w_a"].between(lower, upper).all()
    else:
        with pytest.raises(ProblemError, match="w_a"):
            stand_in_spice.problem(variables=variables)


@pytest.mark.parametrize("sigma,accepted", [(-1e-6, False), (0.0, True)])
def test_a_sigma_must_not_be_negative(sigma, accepted):
    groups = (Group("n", sigma), Group("p", 0.02))
    if accepted:
        assert (plan(stand_in_spice.problem(groups=groups), 3, 2, seed=1)["dvt_n"] == 0).all()
    else:
        with pytest.raises(ProblemError, match="group n"):
            stand_in_spice.problem(groups=groups)


def test_names_that_would_share_a_column_are_refused():
    with pytest.raises(ProblemError, match="named more than once"):
        stand_in_spice.problem(variables=(Variable("w_a", 1, 2), Variable("dvt_n", 1, 2)))
    with pytest.raises(ProblemError, match="status"):
        stand_in_spice.problem(variables=(Variable("w_a", 1, 2), Variable("status", 1, 2)))


def test_counts_past_their_limits_are_refused(tmp_path):
    problem = stand_in_spice.problem()
    with pytest.raises(SampleError, match="0 design points"):
        plan(problem, 0, 1, seed=1)
    assert len(plan(problem, 1, 0, seed=1)) == 1
    with pytest.raises(SampleError, match="-1 perturbations"):
        plan(problem, 2, -1, seed=1)
    with pytest.raises(SampleError, match="need device groups"):
        plan(stand_in_spice.problem(groups=()), 2, 1, seed=1)
    with pytest.raises(SampleError, match="0 workers"):
        run_stand_in(tmp_path, workers=0)
    assert len(run_stand_in(tmp_path, points=2, perturbations=0, workers=1)) == 2


def test_one_seed_repeats_its_table_and_another_draws_anew(tmp_path):
    first = run_stand_in(tmp_path / "first", seed=5)
    again = run_stand_in(tmp_path / "again", seed=5)
    other = run_stand_in(tmp_path / "other", seed=6)
    pd.testing.assert_frame_equal(first, again)
    assert {key: value for key, value in first.attrs.items() if key != "runs"} == \
        {key: value for key, value in again.attrs.items() if key != "runs"}
    for column in ("w_a", "w_b", "dvt_n", "dvt_p"):
        assert not np.allclose(first[column], other[column])
    assert other.attrs["seed"] == 6


def test_a_failed_run_is_recorded_with_its_log(tmp_path):
    table = run_stand_in(tmp_path, seed=5, points=10, perturbations=1)
    failing = table["w_a"] > 3.0
    print(f"  {failing.sum()} of {len(table)} runs fail on purpose")
    assert 0 < failing.sum() < len(table) and len(table) == 20
    assert (table.loc[failing, "status"] == "failed").all()
    assert table.loc[failing, "speed"].isna().all()
    assert (table.loc[failing, "error"] == "ngspice reported 'Error: stand-in failure'").all()
    for log in table.loc[failing, "log"]:
        assert "stand-in failure" in (tmp_path / log).read_text()

    # Check the others against the stand-in's own figure
    passing = table[~failing]
    assert (passing["status"] == "ok").all() and (passing["error"] == "").all()
    expected = stand_in_spice.speed(passing["w_a"], passing["w_b"], passing["dvt_n"], passing["dvt_p"])
    assert passing["speed"].to_numpy() == pytest.approx(expected.to_numpy(), rel=1e-12)


def test_the_sampler_prints_its_estimate_before_its_progress(tmp_path, capsys):
    run_stand_in(tmp_path, points=5, perturbations=1)
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("stand_in: 10 runs x ") and "(measured on the first run)" in lines[0]
    assert "on 2 workers" in lines[0]
    assert lines[-1].startswith("stand_in: 10 of 10 runs done, 0 failed")


def test_a_given_executor_runs_every_job_and_stays_open(tmp_path):
    class Counting(ThreadPoolExecutor):
        submitted = 0

        def submit(self, *args, **kwargs):
            Counting.submitted += 1
            return super().submit(*args, **kwargs)

    with Counting(max_workers=3) as executor:
        table = run_stand_in(tmp_path / "given", points=4, perturbations=2, executor=executor, workers=3)
        assert executor.submit(sum, [1, 2]).result() == 3
    assert Counting.submitted == 12 + 1
    pd.testing.assert_frame_equal(table, run_stand_in(tmp_path / "pool", points=4, perturbations=2))


def test_a_table_reads_back_as_written(tmp_path):
    table = run_stand_in(tmp_path / "runs", points=6, perturbations=1)
    path = tmp_path / "samples.csv"
    write_samples(table, path)
    header = path.read_text().splitlines()[:10]
    assert "# seed: 5" in header and "# command: pytest tests/test_sampler.py" in header
    again = read_samples(path)
    pd.testing.assert_frame_equal(table, again)
    assert again.attrs == table.attrs


def damaged(tmp_path, change):
    table = run_stand_in(tmp_path / "runs", points=4, perturbations=1)
    path = tmp_path / "samples.csv"
    write_samples(table, path)
    lines = path.read_text().splitlines(keepends=True)
    path.write_bytes(change(lines))
    return path


def set_field(lines, index, column, value):
    header = lines[10].rstrip("\n").split(",")
    fields = lines[index].rstrip("\n").split(",")
    fields[header.index(column)] = value
    return "".join(lines[:index] + [",".join(fields) + "\n"] + lines[index + 1:]).encode()


def drop_column(lines):
    header = lines[10].rstrip("\n").split(",")
    where = header.index("w_b")
    return "".join(lines[:10] + [",".join(field for k, field in enumerate(line.rstrip("\n").split(",")) if k != where)
                                 + "\n" for line in lines[10:]]).encode()


@pytest.mark.parametrize("change,message", [
    (lambda lines: "".join(lines[:12] + [lines[12].rstrip("\n") + ",7\n"] + lines[13:]).encode(),
     r"line 13: 11 fields where the header has 10"),
    (lambda lines: "".join(lines[:13] + [lines[13][:20] + "\n"] + lines[14:]).encode(), r"line 14: \d+ fields"),
    (lambda lines: set_field(lines, 11, "status", "fine"), r"line 12: status 'fine' is not ok or failed"),
    (lambda lines: set_field(lines, 12, "w_a", "wide"), r"line 13: w_a 'wide' is not a number"),
    (lambda lines: set_field(lines, 12, "dvt_p", ""), r"line 13: dvt_p '' is not a number"),
    (drop_column, "has no column 'w_b'"),
    (lambda lines: "".join(lines[:3] + lines[4:]).encode(), "no '# seed:' line"),
    (lambda lines: "".join(lines[1:]).encode(), "not a sample table"),
    (lambda lines: b"\x89PNG\r\n\x1a\n\x00\xff\xfe", "not a text file"),
    (lambda lines: "".join(lines[:10]).encode(), "no column header"),
    (lambda lines: "".join(lines[:11]).encode(), "no samples"),
])
def test_a_damaged_table_fails_with_its_place(tmp_path, change, message):
    path = damaged(tmp_path, change)
    with pytest.raises(SampleError, match=message):
        read_samples(path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(SampleError, match="not found"):
        read_samples(tmp_path / "none.csv")
