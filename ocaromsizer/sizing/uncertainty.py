"""Threshold offsets of the device groups"""

import argparse
import math
import shlex
import sys
import time
import tomllib
from collections.abc import Mapping
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ocaromsizer.spice.runner import CORNERS, compose, run

from .fits import Posynomial

PELGROM = Path(__file__).parent / "pelgrom.toml"
PROGRAM = "python -m ocaromsizer.sizing.uncertainty"
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
SIZES = ((0.42, 0.15), (1.0, 0.15), (2.0, 0.5), (4.0, 1.0))
COPIES = 200
SEEDS = 4
SEED = 1
CORNER = "tt"

# Constant-current threshold
CURRENT_PER_SQUARE = 100e-9
VDS = 0.1
SWEEP_TOP = 1.4
SWEEP_STEP = 0.001

# Rank and range of a singular whitening
VARIANCE_TOLERANCE = 1e-12
RANK_TOLERANCE = 1e-9
RANGE_TOLERANCE = 1e-9

KEYS = ("command", "corner", "seed", "seeds", "copies", "widths_um", "lengths_um")
KIND_KEYS = ("device", "a_vt_mv_um", "samples", "sigma_mv")


class UncertaintyError(ValueError):
    pass


# Pelgrom fit

def threshold_deck(sizes, copies, kinds=tuple(DEVICES)):
    """Copies of each device at each size, each on its own drain source, and a gate sweep that finds each one's Vt.

    The pfets sit at source and bulk 0 V with the drain at -0.1 V and the gate at minus the swept voltage, so one
    sweep of |Vgs| serves both kinds.
    """
    lines = ["* constant-current thresholds", "Vg g 0 0", "Egp gp 0 g 0 -1"]
    measures = []
    for kind in kinds:
        sign, gate = (1, "g") if kind == "nfet" else (-1, "gp")
        for s, (width, length) in enumerate(sizes):
            current = CURRENT_PER_SQUARE * width / length
            for k in range(copies):
                name = f"{kind}_{s}_{k}"
                lines.append(f"Vd_{name} d_{name} 0 {sign * VDS:g}")
                lines.append(f"X_{name} d_{name} {gate} 0 0 {DEVICES[kind]} w={width:g} l={length:g}")
                # Current leaves the nfet's drain source and enters the pfet's
                measures.append(f".meas dc vt_{name} find v(g) when i(Vd_{name})={-sign * current:.6e}")
    lines.append(f".dc Vg 0 {SWEEP_TOP:g} {SWEEP_STEP:g}")
    return "\n".join(lines + measures + [".end"])


def measure_thresholds(sizes, copies, seed, folder, kinds=tuple(DEVICES), simulate=run):
    """Thresholds in volts, as {kind: array (sizes, copies)}, from one deck drawn with one mismatch seed."""
    if copies < 2:
        raise UncertaintyError(f"{copies} copies give no spread to measure")
    deck = compose(threshold_deck(sizes, copies, kinds), CORNERS[CORNER], seed=seed)
    names = [f"vt_{kind}_{s}_{k}" for kind in kinds for s in range(len(sizes)) for k in range(copies)]
    values = simulate(deck, folder, names)
    return {kind: np.array([[values[f"vt_{kind}_{s}_{k}"] for k in range(copies)] for s in range(len(sizes))])
            for kind in kinds}


def run_seeds(seed, count):
    """Mismatch seeds of the runs, drawn from the caller's seed."""
    if count < 1:
        raise UncertaintyError(f"{count} seeds run nothing")
    return [int(value) for value in np.random.default_rng(seed).integers(1, 2**31 - 1, count)]


def fit_pelgrom(sizes, sigmas):
    """A in sigma = A / sqrt(W L), by least squares through the origin over the sizes; units of sigma times um."""
    areas = np.array([width * length for width, length in sizes], dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    if len(areas) != len(sigmas) or not len(areas):
        raise UncertaintyError(f"{len(sigmas)} sigmas for {len(areas)} sizes")
    if not (np.all(np.isfinite(sigmas)) and np.all(sigmas > 0) and np.all(areas > 0)):
        raise UncertaintyError(f"sigmas {sigmas} at areas {areas} um^2 must be finite and positive")
    inverse = 1 / np.sqrt(areas)
    return float(inverse @ sigmas / (inverse @ inverse))


def monte_carlo(sizes=SIZES, copies=COPIES, seeds=SEEDS, seed=SEED, folder="build/pelgrom", workers=2):
    """Thresholds of every kind, size and copy over the seeds: {kind: array (sizes, seeds * copies)}."""
    if workers < 1:
        raise UncertaintyError(f"{workers} workers cannot run anything")
    root = Path(folder).resolve()
    draws = run_seeds(seed, seeds)
    devices = 2 * len(sizes) * copies
    print(f"pelgrom: {seeds} runs of {devices} devices each, swept in {SWEEP_STEP * 1e3:g} mV steps, on {workers} "
          f"workers", flush=True)
    started = time.perf_counter()
    results = {}
    with ProcessPoolExecutor(max_workers=workers) as executor:
        futures = {executor.submit(measure_thresholds, sizes, copies, draw, root / f"seed_{draw}"): draw
                   for draw in draws}
        for future in as_completed(futures):
            results[futures[future]] = future.result()
            print(f"pelgrom: {len(results)} of {seeds} runs done, {time.perf_counter() - started:.0f} s", flush=True)
    return {kind: np.concatenate([results[draw][kind] for draw in draws], axis=1) for kind in DEVICES}


def pelgrom_text(thresholds, sizes, copies, seeds, seed, command):
    """The coefficient file, per kind the fit and the sample sigma at each size."""
    lines = [f"# Generated by `{command}`; run it again rather than edit this file",
             f"command = \"{command}\"",
             f"corner = \"{CORNER}\"",
             f"seed = {seed}",
             f"seeds = {seeds}",
             f"run_seeds = [{', '.join(str(draw) for draw in run_seeds(seed, seeds))}]",
             f"copies = {copies}",
             f"current_na_per_square = {CURRENT_PER_SQUARE * 1e9:g}",
             f"vds_v = {VDS:g}",
             f"widths_um = [{', '.join(f'{width:g}' for width, _ in sizes)}]",
             f"lengths_um = [{', '.join(f'{length:g}' for _, length in sizes)}]"]
    for kind in DEVICES:
        values = thresholds[kind]
        sigmas = values.std(axis=1, ddof=1)
        coefficient = fit_pelgrom(sizes, sigmas)
        fitted = [coefficient / math.sqrt(width * length) for width, length in sizes]
        lines += ["",
                  f"[{kind}]",
                  f"device = \"{DEVICES[kind]}\"",
                  f"a_vt_mv_um = {coefficient * 1e3:.4f}",
                  f"samples = [{', '.join(str(values.shape[1]) for _ in sizes)}]",
                  f"sigma_mv = [{', '.join(f'{sigma * 1e3:.4f}' for sigma in sigmas)}]",
                  f"fitted_sigma_mv = [{', '.join(f'{sigma * 1e3:.4f}' for sigma in fitted)}]",
                  f"mean_vt_v = [{', '.join(f'{mean:.5f}' for mean in values.mean(axis=1))}]"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Pelgrom:
    """Mismatch coefficients in mV um, with the sample sigmas they were fitted to."""

    path: str
    command: str
    seed: int
    seeds: int
    copies: int
    sizes: tuple
    coefficients: dict
    samples: dict
    sigmas: dict

    def sigma(self, kind, area):
        """sigma_Vt in volts of a device of kind with a gate area in um^2."""
        return self.coefficients[kind] * 1e-3 / math.sqrt(area)


def load_pelgrom(path=PELGROM):
    """Read a coefficient file; a missing or garbled file or a missing key fails with its name."""
    path = Path(path)
    if not path.is_file():
        raise UncertaintyError(f"{path} not found; write it with `{PROGRAM} --workers 2 --out {path}`")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise UncertaintyError(f"{path} is not valid TOML: {error}") from error

    # Check the keys
    for key in KEYS:
        if key not in data:
            raise UncertaintyError(f"{path} has no '{key}'")
    for kind in DEVICES:
        if not isinstance(data.get(kind), dict):
            raise UncertaintyError(f"{path} has no [{kind}] table")
        for key in KIND_KEYS:
            if key not in data[kind]:
                raise UncertaintyError(f"{path} has no '{key}' in [{kind}]")

    # Check the values
    def numbers(where, values, count=None, integer=False):
        kinds = (int,) if integer else (int, float)
        if not isinstance(values, list) or not all(isinstance(v, kinds) and not isinstance(v, bool) for v in values):
            raise UncertaintyError(f"{path}: {where} = {values!r} is not a list of numbers")
        if count is not None and len(values) != count:
            raise UncertaintyError(f"{path}: {where} has {len(values)} entries for {count} sizes")
        if not all(math.isfinite(v) and v > 0 for v in values):
            raise UncertaintyError(f"{path}: {where} = {values} must be finite and positive")
        return tuple(values)

    widths = numbers("widths_um", data["widths_um"])
    lengths = numbers("lengths_um", data["lengths_um"], len(widths))
    for key in ("seed", "seeds", "copies"):
        if not isinstance(data[key], int) or isinstance(data[key], bool):
            raise UncertaintyError(f"{path}: {key} = {data[key]!r} is not a whole number")
    coefficients, samples, sigmas = {}, {}, {}
    for kind in DEVICES:
        coefficient = data[kind]["a_vt_mv_um"]
        if isinstance(coefficient, bool) or not isinstance(coefficient, (int, float)):
            raise UncertaintyError(f"{path}: [{kind}] a_vt_mv_um = {coefficient!r} is not a number")
        coefficients[kind] = numbers(f"[{kind}] a_vt_mv_um", [coefficient])[0]
        samples[kind] = numbers(f"[{kind}] samples", data[kind]["samples"], len(widths), integer=True)
        sigmas[kind] = numbers(f"[{kind}] sigma_mv", data[kind]["sigma_mv"], len(widths))
    return Pelgrom(str(path), data["command"], data["seed"], data["seeds"], data["copies"],
                   tuple(zip(widths, lengths)), coefficients, samples, sigmas)


# Device groups

def monomial(coefficient, powers):
    """One-term Posynomial coefficient * prod(name^power)."""
    names = tuple(powers)
    return Posynomial(names, np.array([float(coefficient)]), np.array([[float(powers[name]) for name in names]]))


@dataclass(frozen=True)
class DeviceGroup:
    """Devices that share one threshold offset; area is their gate area in um^2, a monomial of the sizes.

    area is a one-term Posynomial, a (coefficient, {name: power}) pair or a number for a fixed area.
    """

    name: str
    kind: str
    area: object

    def __post_init__(self):
        if not str(self.name).isidentifier():
            raise UncertaintyError(f"group '{self.name}' is not a name a column can use")
        if self.kind not in DEVICES:
            raise UncertaintyError(f"group {self.name}: kind '{self.kind}' is not one of {', '.join(DEVICES)}")
        area = self.area
        if isinstance(area, (int, float)) and not isinstance(area, bool):
            area = monomial(area, {})
        elif isinstance(area, tuple) and len(area) == 2 and isinstance(area[1], Mapping):
            area = monomial(*area)
        if not isinstance(area, Posynomial) or area.terms != 1:
            raise UncertaintyError(f"group {self.name}: area {self.area!r} is not a monomial")
        coefficient = float(area.coefficients[0])
        if not (math.isfinite(coefficient) and coefficient > 0 and np.all(np.isfinite(area.exponents))):
            raise UncertaintyError(f"group {self.name}: area {area.text()} needs a finite positive coefficient")
        object.__setattr__(self, "area", area)


def group_sigma(group, pelgrom):
    """sigma_Vt of a group in volts, A / sqrt(area), as a monomial of the sizes."""
    area = group.area
    coefficient = pelgrom.coefficients[group.kind] * 1e-3 / math.sqrt(area.coefficients[0])
    return Posynomial(area.names, np.array([coefficient]), -0.5 * area.exponents)


def evaluate(posynomial, point):
    """A posynomial at a design point given as {name: value}."""
    values = []
    for name in posynomial.names:
        if name not in point:
            raise UncertaintyError(f"the design point has no value of {name}")
        value = float(point[name])
        if not (math.isfinite(value) and value > 0):
            raise UncertaintyError(f"{name} = {value:g} at the design point must be finite and positive")
        values.append(value)
    return float(posynomial(np.array([values]).reshape(1, len(values)))[0])


# Covariance and whitening

def check_covariance(matrix, count, what):
    matrix = np.asarray(matrix, dtype=float)
    if matrix.shape != (count, count):
        raise UncertaintyError(f"{what} is {matrix.shape}, not {count} by {count} groups")
    if not np.all(np.isfinite(matrix)) or not np.allclose(matrix, matrix.T, rtol=1e-12, atol=0):
        raise UncertaintyError(f"{what} is not finite and symmetric")
    return matrix


def covariance(groups, pelgrom, point, spatial=None):
    """Covariance of the group offsets in V^2 at a design point: the Pelgrom variances plus the spatial term.

    spatial is a matrix in V^2, a callable of the point that returns one, or None for no spatial term.
    """
    count = len(groups)
    if not count:
        raise UncertaintyError("no device group to take a covariance of")
    names = [group.name for group in groups]
    if len(set(names)) < count:
        raise UncertaintyError(f"groups {', '.join(names)} repeat a name")
    matrix = np.diag([evaluate(group_sigma(group, pelgrom), point) ** 2 for group in groups])
    if spatial is not None:
        term = spatial(point) if callable(spatial) else spatial
        matrix = matrix + check_covariance(term, count, "the spatial covariance")
    scale = np.abs(matrix).max()
    if np.linalg.eigvalsh(matrix).min() < -1e-9 * scale:
        raise UncertaintyError("the covariance of the group offsets is not positive semidefinite")
    return matrix


def whitening(matrix):
    """Symmetric square root S of a covariance, so offsets = S @ w with w standard normal."""
    matrix = check_covariance(matrix, len(np.atleast_1d(matrix)), "the covariance")
    values, vectors = np.linalg.eigh(matrix)
    largest = max(values.max(), 1e-300)
    if values.min() < -1e-9 * largest:
        raise UncertaintyError("the covariance is not positive semidefinite, so it has no square root")

    # Zero the rounding noise of a singular covariance, whose root would otherwise keep a direction a few parts
    # in 1e9 of the largest and whiten offsets off the range into huge excursions
    roots = np.where(values > VARIANCE_TOLERANCE * largest, np.sqrt(np.clip(values, 0, None)), 0.0)
    return vectors @ np.diag(roots) @ vectors.T


def whiten(offsets, root):
    """Whitened offsets w with offsets = S @ w, one row each; the least-norm w where S is singular.

    A singular S maps no w onto offsets outside its range, so such offsets are refused rather than projected.
    """
    root = check_covariance(root, len(np.atleast_1d(root)), "the whitening matrix")
    offsets = np.asarray(offsets, dtype=float)
    rows = np.atleast_2d(offsets)
    if rows.shape[1] != len(root):
        raise UncertaintyError(f"offsets of {rows.shape[1]} groups do not fit a whitening of {len(root)} groups")
    if not np.all(np.isfinite(rows)):
        raise UncertaintyError("offsets must be finite to be whitened")

    # Invert on the range of S
    values, vectors = np.linalg.eigh(root)
    largest = max(np.abs(values).max(), 1e-300)
    kept = values > RANK_TOLERANCE * largest
    inverse = vectors[:, kept] @ np.diag(1 / values[kept]) @ vectors[:, kept].T
    whitened = rows @ inverse

    # Refuse offsets off the range
    if not kept.all():
        residual = np.linalg.norm(whitened @ root - rows, axis=1)
        limit = RANGE_TOLERANCE * np.maximum(np.linalg.norm(rows, axis=1), largest)
        outside = np.flatnonzero(residual > limit)
        if len(outside):
            i = int(outside[0])
            raise UncertaintyError(
                f"the whitening matrix is singular (rank {int(kept.sum())} of {len(root)}) and offsets row {i} lies "
                f"{residual[i]:.3g} V outside its range, so no whitened vector gives it; {len(outside)} of "
                f"{len(rows)} rows are outside")
    return whitened.reshape(offsets.shape)


def unwhiten(whitened, root):
    """Offsets S @ w from whitened offsets, one row each."""
    root = check_covariance(root, len(np.atleast_1d(root)), "the whitening matrix")
    whitened = np.asarray(whitened, dtype=float)
    if np.atleast_2d(whitened).shape[1] != len(root):
        raise UncertaintyError(f"{np.atleast_2d(whitened).shape[1]} whitened values do not fit a whitening of "
                               f"{len(root)} groups")
    return whitened @ root.T


# Command

def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="fit each fet's Pelgrom coefficient from the kit's "
                                     "mismatch models")
    parser.add_argument("--copies", type=int, default=COPIES, help="copies of each device at each size in one run")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="mismatch runs")
    parser.add_argument("--seed", type=int, default=SEED, help="seed that draws the runs' mismatch seeds")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--folder", default="build/pelgrom", help="run folders")
    parser.add_argument("--out", default=str(PELGROM), help="coefficient file")
    arguments = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(arguments)

    command = shlex.join([*PROGRAM.split(), *arguments])
    thresholds = monte_carlo(SIZES, args.copies, args.seeds, args.seed, args.folder, args.workers)
    text = pelgrom_text(thresholds, SIZES, args.copies, args.seeds, args.seed, command)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    pelgrom = load_pelgrom(out)
    for kind in DEVICES:
        sigmas = ", ".join(f"{sigma:.2f}" for sigma in pelgrom.sigmas[kind])
        print(f"{kind}: A_vt = {pelgrom.coefficients[kind]:.3f} mV um from sigmas {sigmas} mV at "
              f"{', '.join(f'{w:g}/{l:g}' for w, l in SIZES)} um, {pelgrom.samples[kind][0]} samples each")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
