"""Command line of ocaromsizer"""

import argparse
import sys

from ocaromsizer.kit import KitError
from ocaromsizer.rom.config import ConfigError
from ocaromsizer.rom.image import ImageError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ocaromsizer")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="write the views of a ROM configuration")
    build.add_argument("config", help="compiler configuration, such as designs/rom16x16.toml")
    build.add_argument("--out", default="build", help="output folder")
    build.add_argument("--kit", default="sky130", help="process kit")
    args = parser.parse_args(argv)

    from ocaromsizer.rom.build import build as build_views
    try:
        build_views(args.config, args.out, args.kit)
    except (ConfigError, ImageError, KitError) as error:
        print(f"ocaromsizer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
