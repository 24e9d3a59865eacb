"""Record of a sign-off run's figures"""

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")
ITEM_STATUSES = ("pass", "fail", "error", "n/a")
STRETCH_STATUSES = ("measured", "met", "missed", "not measured")
KINDS = ("spec", "goal", "fault")
COLUMNS = ["row", "where", "value", "unit", "netlist"]

STRETCH_NOTE = re.compile(r"stretch row ([\w.+-]+), ([a-z ]+?): (.*)", re.DOTALL)
LEADING_NUMBER = re.compile(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
COMMIT = re.compile(r"[0-9a-f]{7,40}")


class RecordError(ValueError):
    pass


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such report")

    def refuse_constant(word):
        raise ValueError(f"{word} is not a number")

    try:
        report = json.loads(path.read_text(), parse_constant=refuse_constant)
    except (ValueError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: not a valid JSON report ({error})") from None
    if not isinstance(report, dict):
        raise RecordError(f"{path}: the report is not a JSON object")

    # Check the top-level fields
    for key in ("version", "name", "verdict"):
        if not isinstance(report.get(key), str) or not report[key]:
            raise RecordError(f"{path}: the report has no '{key}'")
    if report["verdict"] not in VERDICTS:
        raise RecordError(f"{path}: unknown verdict {report['verdict']!r}; known verdicts are {', '.join(VERDICTS)}")
    checks = report.get("checks")
    if not isinstance(checks, dict) or not isinstance(checks.get("spec"), dict):
        raise RecordError(f"{path}: the report has no 'checks.spec' section")
    for name in ("spec", "goals", "faults"):
        section = checks.get(name, {})
        if not isinstance(section, dict) or not isinstance(section.get("items", []), list) \
                or not isinstance(section.get("figures", {}), dict) or not isinstance(section.get("notes", []), list):
            raise RecordError(f"{path}: 'checks.{name}' is not a section of items, figures and notes")
        for item in section.get("items", []):
            if not isinstance(item, dict) or not isinstance(item.get("name"), str) or item.get("status") not in ITEM_STATUSES:
                raise RecordError(f"{path}: checks.{name} holds an item without a name and a known status: {item!r}")
    return report


def read_values(path):
    """The (where, value, unit, netlist) lines of each row, in file order."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file of spec values")
    found = {}
    with open(path, newline="") as stream:
        table = csv.reader(stream)
        header = next(table, None)
        if header != COLUMNS:
            raise RecordError(f"{path}: the first line is {header!r}, not the columns {','.join(COLUMNS)}")
        for line in table:
            where = f"{path}, line {table.line_num}"
            if len(line) != len(COLUMNS):
                raise RecordError(f"{where}: {len(line)} columns, not the {len(COLUMNS)} of {','.join(COLUMNS)}")
            row, place, text, unit, netlist = line
            try:
                value = float(text)
            except ValueError:
                value = None
            if value is None or not math.isfinite(value):
                raise RecordError(f"{where}: the value {text!r} of row {row} is not a number")
            found.setdefault(row, []).append((place, value, unit, netlist))
    return found


def figure_of(path, section, name):
    entry = section.get("figures", {}).get(name)
    if entry is None:
        return None
    value = entry.get("value") if isinstance(entry, dict) else entry
    if not is_number(value):
        raise RecordError(f"{path}: the figure {name} is not a number: {value!r}")
    return value


def spec_rows(path, report, values):
    section = report["checks"]["spec"]
    found = {}

    # Collect the binding rows and the stretch rows
    for item in section.get("items", []):
        name = item["name"]
        if "/" in name or (name == "corners" and figure_of(path, section, "spec.corners") is None):
            continue
        if name == "run" and item["status"] == "error":
            raise RecordError(f"{path}: the spec check did not run: {item.get('text', '')}")
        if name in found:
            raise RecordError(f"{path}: the spec row {name} has two items")
        found[name] = {"status": item["status"], "stretch": False, "open": "pending" in item, "text": item.get("text", "")}
    for note in section.get("notes", []):
        match = STRETCH_NOTE.fullmatch(note)
        if not match:
            continue
        name, status, text = match.groups()
        if status.removesuffix(" on the schematic") not in STRETCH_STATUSES:
            raise RecordError(f"{path}: the stretch row {name} has the unknown status {status!r}")
        if name in found:
            raise RecordError(f"{path}: the spec row {name} is both an item and a stretch row")
        found[name] = {"status": status, "stretch": True, "open": False, "text": text}

    # Join each row to its figure and its values
    rows = []
    for name, row in found.items():
        worst = figure_of(path, section, f"spec.{name}")
        if worst is None:
            worst = figure_of(path, section, f"spec.{name}.schematic")
        lines = values.pop(name, [])
        unmeasured = row["status"] in ("n/a", "not measured") or "not measured" in row["text"]
        if worst is None:
            if not (row["stretch"] and unmeasured):
                raise RecordError(f"{path}: the spec row {name} ({row['status']}) has no figure spec.{name} in checks.spec.figures")
            if lines:
                raise RecordError(f"{path}: the stretch row {name} was not measured, yet values.csv holds {len(lines)} values of it")
        elif not lines:
            raise RecordError(f"{path}: the spec row {name} has a figure but no line in values.csv")
        # Compare exactly, since both files hold the shortest repr of the same float
        elif worst not in [value for _, value, _, _ in lines]:
            raise RecordError(f"{path}: the worst value {worst!r} of spec row {name} is none of its values in values.csv")
        units = {unit for _, _, unit, _ in lines}
        if len(units) > 1:
            raise RecordError(f"{path}: the spec row {name} has the units {', '.join(sorted(units))} in values.csv")
        rows.append({
            "kind": "spec", "name": name, "status": row["status"], "stretch": row["stretch"], "open": row["open"],
            "unit": units.pop() if units else None, "worst": worst,
            "values": sorted(({"where": where, "value": value, "netlist": netlist} for where, value, _, netlist in lines),
                             key=lambda pair: (pair["where"], pair["value"], pair["netlist"])),
        })

    if values:
        raise RecordError(f"{path}: values.csv holds rows that the report does not: {', '.join(sorted(values))}")
    return rows


def goal_rows(path, report):
    section = report["checks"].get("goals", {})
    rows = []
    for item in section.get("items", []):
        name = item["name"]
        if name.startswith("pending/"):
            continue
        figure = re.sub(r"/(min|max)$", "", name)
        value = figure_of(path, section, figure)
        if value is None and is_number(report.get("figures", {}).get(figure)):
            value = report["figures"][figure]
        if value is None and (match := LEADING_NUMBER.match(item.get("text", ""))):
            value = float(match.group(1))
        if value is None and item["status"] != "error":
            raise RecordError(f"{path}: the goal {name} ({item['status']}) has neither a figure nor a number in its text")
        rows.append({"kind": "goal", "name": name, "status": item["status"], "open": "pending" in item, "value": value})
    return rows


def fault_rows(report):
    section = report["checks"].get("faults", {})
    return [{"kind": "fault", "name": item["name"], "status": item["status"], "open": "pending" in item}
            for item in section.get("items", []) if not item["name"].startswith("pending/")]


def head_commit():
    try:
        done = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RecordError(f"no --commit given, and git rev-parse HEAD could not run in {Path.cwd()}: {error}") from None
    if done.returncode != 0:
        raise RecordError(f"no --commit given, and git rev-parse HEAD failed in {Path.cwd()}: {done.stderr.strip()}")
    return done.stdout.strip()


def build_record(report_path, commit=None):
    report_path = Path(report_path)
    report = read_report(report_path)
    values = read_values(report_path.parent / "spec" / "values.csv")

    # Name the commit
    commit = commit if commit is not None else head_commit()
    if not COMMIT.fullmatch(commit):
        raise RecordError(f"the commit {commit!r} is not a hash of 7 to 40 lower-case hex digits")

    rows = spec_rows(report_path, report, values) + goal_rows(report_path, report) + fault_rows(report)
    rows.sort(key=lambda row: (KINDS.index(row["kind"]), row["name"]))
    return {"name": report["name"], "version": report["version"], "verdict": report["verdict"], "commit": commit,
            "rows": rows, "written_by": "python3 -m ocaromsizer.record, from a signoff run's report.json"}


def write_record(record, out):
    out = Path(out)
    if not out.parent.is_dir():
        raise RecordError(f"{out}: the folder {out.parent} does not exist")
    text = json.dumps(record, indent=2, sort_keys=True, allow_nan=False) + "\n"

    # Write beside the target and rename, so that a failed run leaves no partial record
    handle, temporary = tempfile.mkstemp(dir=out.parent, prefix=f".{out.name}.", suffix=".tmp")
    try:
        # Give the file the mode a plain open would, since mkstemp makes it readable by its owner only
        mask = os.umask(0)
        os.umask(mask)
        os.chmod(temporary, 0o666 & ~mask)

        with os.fdopen(handle, "w") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        os.replace(temporary, out)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ocaromsizer.record", description="write the figures of a sign-off report as a record")
    parser.add_argument("report", help="report.json of a sign-off run, with spec/values.csv beside it")
    parser.add_argument("out", help="record to write, as JSON")
    parser.add_argument("--commit", help="commit of the run; the default is git rev-parse HEAD in this folder")
    args = parser.parse_args(argv)

    try:
        record = build_record(args.report, args.commit)
        print(f"read {args.report}: {record['name']}, verdict {record['verdict']}, signoff {record['version']}, commit {record['commit']}")
        counts = ", ".join(f"{sum(row['kind'] == kind for row in record['rows'])} {kind} rows" for kind in KINDS)
        print(f"recorded {counts}")
        write_record(record, args.out)
    except (RecordError, OSError) as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
