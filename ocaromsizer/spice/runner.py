"""Batch ngspice runner"""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import jinja2

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
ERROR = re.compile(r"^\s*error\b|fatal error|measure .*failed", re.I)
TEMPLATES = Path(__file__).parent / "templates"


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 27),
    "ss_hot": Corner("ss_hot", "ss", 1.62, 125),
    "ff_cold": Corner("ff_cold", "ff", 1.98, -40),
}

# Corners that studies add to the specification's
STUDY_CORNERS = {
    "ss_cold": Corner("ss_cold", "ss", 1.62, -40),
}


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    library = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise SpiceError(f"{library} not found")
    return library


def header(corner, seed=None):
    """Models, temperature and supply of a corner; with a seed, the kit's mismatch models drawn from it."""
    lines = [
        f".lib {model_library()} {corner.process if seed is None else corner.process + '_mm'}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    return "\n".join(lines)


def compose(bench, corner, includes=(), seed=None):
    """A bench's deck with the corner's models and the cells it instantiates."""
    lines = bench.splitlines()
    title, body = lines[0], lines[1:]
    parts = [title, header(corner, seed)] + [f".include {Path(path).resolve()}" for path in includes]
    return "\n".join(parts + body) + "\n"


def render(template, values, search=()):
    """Fill a deck template; a name that the template uses and the values lack fails."""
    folders = [str(folder) for folder in search] + [str(TEMPLATES)]
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(folders),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )
    try:
        return environment.from_string(template).render(values)
    except jinja2.TemplateError as error:
        raise SpiceError(f"deck template: {error}") from error


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def run(deck, folder, expect=()):
    """Run one deck with one thread in its own folder; return its printed figures."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)

    # Refuse a run that failed in any way
    if result.returncode:
        raise SpiceError(f"ngspice exited with {result.returncode}; see {folder / 'run.log'}")
    errors = [line for line in log.splitlines() if ERROR.search(line) and not FIGURE.match(line)]
    if errors:
        raise SpiceError(f"ngspice reported '{errors[0].strip()}'; see {folder / 'run.log'}")
    values = figures(log)
    for name in expect:
        if name not in values:
            raise SpiceError(f"{name} was not printed; see {folder / 'run.log'}")
        if not math.isfinite(values[name]):
            raise SpiceError(f"{name} = {values[name]} is not finite; see {folder / 'run.log'}")
    return values
