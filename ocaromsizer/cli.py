"""Command line of ocaromsizer"""

import argparse
import sys

from ocaromsizer.kit import KitError
from ocaromsizer.rom.config import ConfigError
from ocaromsizer.rom.image import ImageError
from ocaromsizer.sizing.fits import TRIAL_SEED, TRIALS


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ocaromsizer")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="write the views of a ROM configuration")
    build.add_argument("config", help="compiler configuration, such as designs/rom16x16.toml")
    build.add_argument("--out", default="build", help="output folder")
    build.add_argument("--kit", default="sky130", help="process kit")
    fit = commands.add_parser("fit", help="fit a monomial and a posynomial to each figure of a sample table")
    fit.add_argument("samples", help="sample table that the sampler wrote, such as build/inverter_chain/samples.csv")
    fit.add_argument("--trials", type=int, default=TRIALS, help="trials of the posynomial fit")
    fit.add_argument("--seed", type=int, default=TRIAL_SEED, help="seed of the posynomial trials")
    size = commands.add_parser("size", help="size the engine's proof problem at a joint yield target and check it")
    size.add_argument("--eta", type=float, required=True, help="joint yield target, between 0.5 and 1")
    size.add_argument("--samples", help="sample table of the proof problem (default: the committed one)")
    size.add_argument("--runs", type=int, default=40, help="runs of the Monte Carlo yield check")
    size.add_argument("--out", default="build/proof", help="folder of the yield check's run")
    compare = commands.add_parser("compare", help="size the proof problem by both methods over a sweep of targets "
                                  "and limits")
    compare.add_argument("--etas", type=float, nargs="+", default=[0.8, 0.9, 0.95, 0.99], help="joint yield targets")
    compare.add_argument("--limits", type=float, nargs="+", default=[380, 400, 440, 470, 500],
                         help="limits of the proof problem's row (delay in ps)")
    compare.add_argument("--workers", type=int, default=2, help="Monte Carlo runs at a time, one thread each")
    compare.add_argument("--runs", type=int, default=40, help="runs of each yield check")
    compare.add_argument("--out", default="build/compare", help="folder of the yield checks' runs")
    args = parser.parse_args(argv)

    if args.command == "fit":
        return fit_samples(args.samples, args.trials, args.seed)
    if args.command == "size":
        return size_proof(args.eta, args.samples, args.runs, args.out)
    if args.command == "compare":
        return compare_methods(args.etas, args.limits, args.workers, args.runs, args.out)

    from ocaromsizer.rom.build import build as build_views
    try:
        build_views(args.config, args.out, args.kit)
    except (ConfigError, ImageError, KitError) as error:
        print(f"ocaromsizer: {error}", file=sys.stderr)
        return 1
    return 0


def fit_samples(path, trials, seed):
    from ocaromsizer.sizing.fits import FitError, fit_sampled, report
    from ocaromsizer.sizing.samples import SampleError, read_samples

    try:
        table = read_samples(path)
    except SampleError as error:
        print(f"ocaromsizer: {error}", file=sys.stderr)
        return 1
    failed = int((table["status"] == "failed").sum())
    print(f"{path}: {len(table)} samples of {table.attrs['problem']} at {table.attrs['corner']}, {failed} failed, "
          f"seed {table.attrs['seed']}")
    print(f"made by: {table.attrs['command']}")
    print(f"posynomial search: {trials} trials, seed {seed}; RMSE is the relative error of the fitted quantity")

    # Fit each figure, reporting a bad one and going on to the next
    status = 0
    for figure in table.attrs["figures"]:
        try:
            lines = report(fit_sampled(table, figure, trials, seed))
        except FitError as error:
            print(f"ocaromsizer: {error}", file=sys.stderr)
            status = 1
            continue
        print("\n".join(lines))
    return status


def size_proof(eta, samples, runs, out):
    from ocaromsizer.sizing import proof, size, yieldcheck
    from ocaromsizer.sizing.budget import BudgetError
    from ocaromsizer.sizing.fits import FitError
    from ocaromsizer.sizing.gp import GPError
    from ocaromsizer.sizing.samples import SampleError
    from ocaromsizer.sizing.uncertainty import UncertaintyError
    from ocaromsizer.spice.runner import SpiceError

    # Size the proof problem
    sizing = proof.sizing(samples or proof.SAMPLES)
    print(f"sizing {sizing.problem.name} at {sizing.problem.corner} from {sizing.samples}")
    try:
        sized = size.size(sizing, eta)
    except (BudgetError, FitError, GPError, SampleError, UncertaintyError) as error:
        print(f"ocaromsizer: {error}", file=sys.stderr)
        return 1
    print("\n".join(size.report(sized, sizing.objective)))

    # Check it by Monte Carlo with the kit's mismatch models
    folder = f"{out}/yield_{eta:g}"
    print(f"Monte Carlo: {runs} runs in one deck at {sizing.problem.corner}, the kit's mismatch models and no "
          f"group offsets, since the spatial term of the groups' covariance is zero; runs in {folder}")
    try:
        result = yieldcheck.check(sizing.problem, sizing.rows, sized.design, eta, folder, runs=runs)
    except (SpiceError, yieldcheck.YieldError) as error:
        print(f"ocaromsizer: {error}", file=sys.stderr)
        return 1
    print("\n".join(yieldcheck.report(result)))
    return 0 if result.within else 1


def compare_methods(etas, limits, workers, runs, out):
    from ocaromsizer.sizing import compare, proof
    from ocaromsizer.sizing.ellipsoid import EllipsoidError
    from ocaromsizer.sizing.fits import FitError
    from ocaromsizer.sizing.gp import GPError
    from ocaromsizer.sizing.samples import SampleError
    from ocaromsizer.sizing.uncertainty import UncertaintyError
    from ocaromsizer.spice.runner import SpiceError

    try:
        cases = compare.compare(proof.sizing(), limits, etas, out, workers, runs)
    except (EllipsoidError, FitError, GPError, SampleError, SpiceError, UncertaintyError) as error:
        print(f"ocaromsizer: {error}", file=sys.stderr)
        return 1
    print("\n".join(compare.count_lines(cases)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
