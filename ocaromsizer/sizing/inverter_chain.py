"""Inverter chain, the sampler's proof circuit"""

import argparse
import sys
from pathlib import Path

from .problem import Figure, Group, Problem, Variable
from .sampler import sample_command

TEMPLATES = Path(__file__).parent / "templates"


def problem(corner="tt"):
    """Delay of three inverters into 200 fF against the nfet widths of the last two; each pfet is twice its nfet."""
    return Problem(
        name="inverter_chain",
        variables=(Variable("w_2", 0.5, 2.0), Variable("w_3", 0.5, 4.0)),
        groups=(Group("nfet", 0.01), Group("pfet", 0.01)),
        figures=(Figure("delay_ps"),),
        template=(TEMPLATES / "inverter_chain.sp.j2").read_text(),
        corner=corner,
        search=(TEMPLATES,),
    )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ocaromsizer.sizing.inverter_chain",
                                     description="sample the inverter chain's delay against its widths")
    parser.add_argument("--points", type=int, default=24, help="design points")
    parser.add_argument("--perturbations", type=int, default=2, help="perturbed instances at each point")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/inverter_chain/samples.csv", help="sample table")
    arguments = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(arguments)

    return sample_command(problem(args.corner), parser.prog, arguments, args, Path(args.out).parent / "runs")

if __name__ == "__main__":
    sys.exit(main())
