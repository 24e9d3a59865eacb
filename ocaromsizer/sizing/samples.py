"""Sample tables as CSV files"""

import csv
import math
from pathlib import Path

import pandas as pd

from .problem import OFFSET, RUN_COLUMNS, STATUS_COLUMNS, table_columns

TITLE = "# ocaromsizer samples"
KEYS = ("problem", "command", "seed", "corner", "variables", "groups", "figures", "lower limits", "runs")
LISTS = ("variables", "groups", "figures", "lower limits")
STATUSES = ("ok", "failed")


class SampleError(ValueError):
    pass


def columns(attrs):
    return table_columns(attrs["variables"], attrs["groups"], attrs["figures"])


def write_samples(table, path):
    """Write the table below a header that holds its seed, its command and the meaning of its columns."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [TITLE]
    for key in KEYS:
        value = table.attrs[key]
        lines.append(f"# {key}: {' '.join(value) if key in LISTS else value}".rstrip())
    with open(path, "w", newline="") as handle:
        handle.write("\n".join(lines) + "\n")
        table.to_csv(handle, index=False, lineterminator="\n")


def read_samples(path):
    """Read a sample table; anything missing or garbled fails with the file's name and the place."""
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"{path} not found")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise SampleError(f"{path} is not a text file ({error.reason} at byte {error.start})") from error

    # Read the header
    lines = text.splitlines()
    if not lines or lines[0].strip() != TITLE:
        raise SampleError(f"{path} does not start with '{TITLE}', so it is not a sample table")
    attrs = {}
    count = 1
    while count < len(lines) and lines[count].startswith("#"):
        key, colon, value = lines[count][1:].partition(":")
        if not colon:
            raise SampleError(f"{path}, line {count + 1}: '{lines[count]}' is not '# key: value'")
        attrs[key.strip()] = value.strip()
        count += 1
    missing = [key for key in KEYS if key not in attrs]
    if missing:
        raise SampleError(f"{path} has no '# {missing[0]}:' line in its header")
    for key in LISTS:
        attrs[key] = attrs[key].split()
    try:
        attrs["seed"] = int(attrs["seed"])
    except ValueError as error:
        raise SampleError(f"{path}: seed '{attrs['seed']}' is not a whole number") from error
    unknown = sorted(set(attrs["lower limits"]) - set(attrs["figures"]))
    if unknown:
        raise SampleError(f"{path}: lower limits name {', '.join(unknown)}, which are not figures")

    # Read the rows, each as long as the header
    try:
        rows = list(csv.reader(lines[count:], strict=True))
    except csv.Error as error:
        raise SampleError(f"{path} is not valid CSV: {error}") from error
    if not rows:
        raise SampleError(f"{path} has no column header")
    header, body = rows[0], rows[1:]
    for name in columns(attrs):
        if name not in header:
            raise SampleError(f"{path} has no column '{name}'")
    for index, row in enumerate(body):
        if len(row) != len(header):
            raise SampleError(f"{path}, line {count + 2 + index}: {len(row)} fields where the header has "
                              f"{len(header)}")
    if not body:
        raise SampleError(f"{path} has no samples")

    # Convert the columns
    kinds = {name: "run" for name in RUN_COLUMNS}
    kinds.update({name: "variable" for name in attrs["variables"]})
    kinds.update({OFFSET + name: "offset" for name in attrs["groups"]})
    kinds.update({name: "status" for name in STATUS_COLUMNS})
    kinds.update({name: "figure" for name in attrs["figures"]})
    table = pd.DataFrame({
        name: convert(path, name, kinds[name], [row[header.index(name)] for row in body], count + 2)
        for name in columns(attrs)
    })
    table.attrs.update(attrs)
    return table


def convert(path, name, kind, cells, first):
    """A column in the sampler's types; only a figure may be empty, as a failed run leaves it."""
    if kind == "status":
        if name == "status":
            for index, cell in enumerate(cells):
                if cell not in STATUSES:
                    raise SampleError(f"{path}, line {first + index}: status '{cell}' is not ok or failed")
        return pd.Series(cells, dtype="str")
    values = []
    for index, cell in enumerate(cells):
        if cell == "" and kind == "figure":
            values.append(math.nan)
            continue
        try:
            values.append(int(cell) if kind == "run" else float(cell))
        except ValueError as error:
            raise SampleError(f"{path}, line {first + index}: {name} '{cell}' is not a number") from error
    return pd.Series(values, dtype="int64" if kind == "run" else "float64")
