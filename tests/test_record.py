"""Tests of the figures record"""

import json
import subprocess
import sys
from pathlib import Path

import pytest

from ocaromsizer.record import RecordError, build_record, main

ROOT = Path(__file__).resolve().parent.parent
COMMIT = "994f03d"
HEADER = "row,where,value,unit,netlist"
VALUES = [
    "access_time,ss_hot,3.726317,ns,layout",
    "read_energy,tt,2.41,pJ,layout",
    "read_energy,ss_hot,1.95,pJ,layout",
    'sense_margin_sigma_tt,"tt, sigma of 16 samples",21.45,mV,layout',
]


def good_report():
    return {
        "version": "1.6c",
        "name": "rom4x4",
        "top": None,
        "verdict": "OPEN",
        "figures": {"spec.access_time": 3.726317, "spec.read_energy": 2.41, "margin_4sigma_tt_mv": 611.22},
        "checks": {
            "spec": {
                "status": "open",
                "items": [
                    {"name": "access_time", "status": "pass", "text": "3.726317 ns (at most 4) at ss_hot"},
                    {"name": "read_energy", "status": "fail", "text": "2.41 pJ (at most 2) at tt; 2 values from 1.95 to 2.41, 1 outside",
                     "pending": "held open until the macro is extracted"},
                    {"name": "corners", "status": "pass", "text": "tt, ss_hot, ff_cold"},
                    {"name": "pending/access_time", "status": "fail", "text": "nothing fails under the pending row rom4x4:spec:access_time: remove the row"},
                ],
                "figures": {
                    "spec.access_time": {"value": 3.726317, "recorded": False, "scale": None},
                    "spec.read_energy": {"value": 2.41, "recorded": False, "scale": None},
                    "spec.sense_margin_sigma_tt": {"value": 21.45, "recorded": False, "scale": None},
                },
                "notes": [
                    "access_time is measured only at ss_hot: the specification states access time at ss, 1.62 V, 125 C",
                    "stretch row sense_margin_sigma_tt, measured: 21.45 mV (no limit) at tt, sigma of 16 samples",
                    "stretch row yield_gap, not measured: there is no [[bench]] named yield yet",
                ],
            },
            "goals": {
                "status": "pass",
                "items": [
                    {"name": "margin_4sigma_tt_mv", "status": "pass", "text": "611.22 (at least 50)"},
                    {"name": "margin_4sigma_ss_hot_mv", "status": "pass", "text": "588.52 (at least 50)"},
                ],
                "figures": {"margin_4sigma_tt_mv": {"value": 611.2248356852823, "recorded": True, "scale": None}},
                "notes": [],
            },
            "faults": {
                "status": "fail",
                "items": [
                    {"name": "bl_wl_short", "status": "pass", "text": "caught by lvs:rom4x4"},
                    {"name": "replica_quarter", "status": "fail", "text": "no item of spec:sense_margin_mean_ff_cold went from pass to fail"},
                ],
                "figures": {},
                "notes": [],
            },
        },
    }


def write_folder(folder, report=None, values=None):
    """A report folder: report.json, and spec/values.csv unless values is False."""
    folder.mkdir(parents=True, exist_ok=True)
    report = good_report() if report is None else report
    path = folder / "report.json"
    path.write_text(report if isinstance(report, str) else json.dumps(report, indent=1) + "\n")
    if values is not False:
        (folder / "spec").mkdir(exist_ok=True)
        (folder / "spec" / "values.csv").write_text("\n".join([HEADER, *(VALUES if values is None else values)]) + "\n")
    return path


def rows_of(record, kind):
    return {row["name"]: row for row in record["rows"] if row["kind"] == kind}


def test_good_report_gives_record(tmp_path):
    record = build_record(write_folder(tmp_path / "run"), COMMIT)
    assert (record["name"], record["version"], record["verdict"], record["commit"]) == ("rom4x4", "1.6c", "OPEN", COMMIT)
    print("name, version, verdict and commit recorded")

    # Check the spec rows
    spec = rows_of(record, "spec")
    assert sorted(spec) == ["access_time", "read_energy", "sense_margin_sigma_tt", "yield_gap"]
    assert spec["access_time"] == {
        "kind": "spec", "name": "access_time", "status": "pass", "stretch": False, "open": False, "unit": "ns",
        "worst": 3.726317, "values": [{"where": "ss_hot", "value": 3.726317, "netlist": "layout"}],
    }
    assert spec["read_energy"]["status"] == "fail" and spec["read_energy"]["open"]
    assert spec["read_energy"]["values"] == [
        {"where": "ss_hot", "value": 1.95, "netlist": "layout"},
        {"where": "tt", "value": 2.41, "netlist": "layout"},
    ]
    assert spec["sense_margin_sigma_tt"]["stretch"] and spec["sense_margin_sigma_tt"]["status"] == "measured"
    assert spec["sense_margin_sigma_tt"]["values"][0]["where"] == "tt, sigma of 16 samples"
    assert spec["yield_gap"]["worst"] is None and spec["yield_gap"]["status"] == "not measured" and spec["yield_gap"]["values"] == []
    print(f"{len(spec)} spec rows recorded with their corners and values")

    # Check the goals and faults
    goals = rows_of(record, "goal")
    assert goals["margin_4sigma_tt_mv"]["value"] == 611.2248356852823
    assert goals["margin_4sigma_ss_hot_mv"]["value"] == 588.52
    assert {name: row["status"] for name, row in rows_of(record, "fault").items()} == {"bl_wl_short": "pass", "replica_quarter": "fail"}
    print("goals and faults recorded")


def test_record_file_diffs_cleanly(tmp_path):
    out = tmp_path / "record.json"
    assert main([str(write_folder(tmp_path / "run")), str(out), "--commit", COMMIT]) == 0
    text = out.read_text()
    assert text == json.dumps(json.loads(text), indent=2, sort_keys=True) + "\n"
    assert [path.name for path in tmp_path.iterdir() if path.is_file()] == ["record.json"]
    print(f"record of {len(text.splitlines())} lines, keys sorted, ending in a newline, with no temporary file left")


def test_worst_value_comes_from_spec_figures(tmp_path):
    report = good_report()
    report["checks"]["spec"]["figures"]["spec.read_energy"]["value"] = 1.95
    record = build_record(write_folder(tmp_path, report), COMMIT)
    assert rows_of(record, "spec")["read_energy"]["worst"] == 1.95
    print("worst value of read_energy taken from checks.spec.figures")


def test_value_order_does_not_change_record(tmp_path):
    forward = build_record(write_folder(tmp_path / "forward"), COMMIT)
    backward = build_record(write_folder(tmp_path / "backward", values=[VALUES[0], VALUES[2], VALUES[1], VALUES[3]]), COMMIT)
    assert forward == backward
    print("read_energy at tt and ss_hot in either order gives the same record")


def test_commit_from_git_outside_a_repository_fails(tmp_path, monkeypatch):
    path = write_folder(tmp_path / "run")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(RecordError, match="no --commit given, and git rev-parse HEAD"):
        build_record(path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(RecordError, match=r"report.json: no such report"):
        build_record(tmp_path / "report.json", COMMIT)


def test_garbled_report_fails(tmp_path):
    path = write_folder(tmp_path, '{"version": "1.6c", "verdict": ')
    with pytest.raises(RecordError, match=r"report.json: not a valid JSON report"):
        build_record(path, COMMIT)


def test_missing_spec_section_fails(tmp_path):
    report = good_report()
    del report["checks"]["spec"]
    with pytest.raises(RecordError, match=r"report.json: the report has no 'checks.spec' section"):
        build_record(write_folder(tmp_path, report), COMMIT)


@pytest.mark.parametrize("key", ["verdict", "version"])
def test_missing_field_fails(tmp_path, key):
    report = good_report()
    del report[key]
    with pytest.raises(RecordError, match=f"report.json: the report has no '{key}'"):
        build_record(write_folder(tmp_path, report), COMMIT)


def test_unknown_verdict_fails(tmp_path):
    report = good_report()
    report["verdict"] = "SIGNED"
    with pytest.raises(RecordError, match=r"report.json: unknown verdict 'SIGNED'"):
        build_record(write_folder(tmp_path, report), COMMIT)


def test_missing_figure_fails(tmp_path):
    report = good_report()
    del report["checks"]["spec"]["figures"]["spec.read_energy"]
    with pytest.raises(RecordError, match=r"the spec row read_energy \(fail\) has no figure spec.read_energy"):
        build_record(write_folder(tmp_path, report), COMMIT)


def test_unmeasured_binding_row_fails(tmp_path):
    report = good_report()
    report["checks"]["spec"]["items"].append({"name": "wake_time", "status": "n/a", "text": "not measured"})
    with pytest.raises(RecordError, match=r"the spec row wake_time \(n/a\) has no figure spec.wake_time"):
        build_record(write_folder(tmp_path, report), COMMIT)


def test_missing_values_fail(tmp_path):
    with pytest.raises(RecordError, match=r"values.csv: no such file of spec values"):
        build_record(write_folder(tmp_path, values=False), COMMIT)


@pytest.mark.parametrize("line, words", [
    ("read_energy,ss_hot,1.95,pJ", r"line 4: 4 columns, not the 5"),
    ("read_energy,ss_hot,1.95,pJ,layout,extra", r"line 4: 6 columns, not the 5"),
    ("read_energy,ss_hot,fast,pJ,layout", r"line 4: the value 'fast' of row read_energy is not a number"),
    ("read_energy,ss_hot,nan,pJ,layout", r"line 4: the value 'nan' of row read_energy is not a number"),
])
def test_garbled_values_line_fails(tmp_path, line, words):
    with pytest.raises(RecordError, match=words):
        build_record(write_folder(tmp_path, values=[VALUES[0], VALUES[1], line, VALUES[3]]), COMMIT)


def test_failed_run_leaves_record_alone(tmp_path, capsys):
    out = tmp_path / "record.json"
    out.write_text("earlier record\n")
    path = write_folder(tmp_path / "run", values=[VALUES[0], "read_energy,tt,2.41,pJ"])
    assert main([str(path), str(out), "--commit", COMMIT]) == 1
    assert "values.csv, line 3: 4 columns" in capsys.readouterr().err
    assert out.read_text() == "earlier record\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["record.json", "run"]
    print("earlier record kept and no temporary file left after a failed run")


def test_command_line(tmp_path):
    out = tmp_path / "record.json"
    command = [sys.executable, "-m", "ocaromsizer.record"]
    done = subprocess.run([*command, str(write_folder(tmp_path / "run")), str(out), "--commit", COMMIT],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert json.loads(out.read_text())["commit"] == COMMIT
    print("good folder:", done.stdout.strip().replace("\n", "; "))

    missing = tmp_path / "gone" / "report.json"
    done = subprocess.run([*command, str(missing), str(tmp_path / "other.json"), "--commit", COMMIT],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert f"{missing}: no such report" in done.stderr
    assert not (tmp_path / "other.json").exists()
    print("missing folder:", done.stderr.strip())
