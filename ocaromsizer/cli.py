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
    args = parser.parse_args(argv)

    if args.command == "fit":
        return fit_samples(args.samples, args.trials, args.seed)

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


if __name__ == "__main__":
    sys.exit(main())
