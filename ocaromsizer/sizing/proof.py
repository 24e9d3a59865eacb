"""Proof problem of the sizing engine: an inverter chain sized for least energy under a delay limit"""

import argparse
import sys
from pathlib import Path

from .problem import Figure, Group, Problem, Variable
from .robust import Row
from .sampler import sample_command
from .size import Sizing
from .uncertainty import DeviceGroup

TEMPLATES = Path(__file__).parent / "templates"
ROOT = Path(__file__).resolve().parents[2]
SAMPLES = ROOT / "tests" / "cases" / "proof_samples.csv"

# Devices of the chain as (group, kind, width in um as (coefficient, variable or None)), all 0.15 um long
LENGTH = 0.15
DEVICES = (
    ("n1", "nfet", (1.0, None)), ("p1", "pfet", (2.0, None)),
    ("n2", "nfet", (1.0, "w_2")), ("p2", "pfet", (2.0, "w_2")),
    ("n3", "nfet", (1.0, "w_3")), ("p3", "pfet", (2.0, "w_3")),
)

# Offsets are sampled wider than the kit's mismatch of most devices, so that the fits reach past the
# budgets that the yield targets ask for. The box is narrow around the least-energy design at the delay
# limit because a monomial over a wide box misses the delay by several percent, more than the budget.
SAMPLED_SIGMA = 0.02
CORNER = "ss_hot"
DELAY_LIMIT_PS = 500.0


def problem():
    """Energy and delay of three inverters into 200 fF at ss, 1.62 V, 125 C, one threshold group a device."""
    return Problem(
        name="proof_chain",
        variables=(Variable("w_2", 0.5, 0.8), Variable("w_3", 1.2, 2.4)),
        groups=tuple(Group(name, SAMPLED_SIGMA) for name, _, _ in DEVICES),
        figures=(Figure("delay_ps"), Figure("energy_fj")),
        template=(TEMPLATES / "inverter_chain_sizing.sp.j2").read_text(),
        corner=CORNER,
        search=(TEMPLATES,),
    )


def sizing(samples=SAMPLES):
    """The proof problem's sizing: least energy with the delay held to its limit."""
    groups = []
    for name, kind, (factor, variable) in DEVICES:
        area = factor * LENGTH
        groups.append(DeviceGroup(name, kind, (area, {variable: 1.0}) if variable else area))
    return Sizing(problem(), "energy_fj", (Row("delay_ps", DELAY_LIMIT_PS),), tuple(groups), str(samples))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ocaromsizer.sizing.proof",
                                     description="sample the proof problem's energy and delay")
    parser.add_argument("--points", type=int, default=24, help="design points")
    parser.add_argument("--perturbations", type=int, default=8, help="perturbed instances at each point")
    parser.add_argument("--seed", type=int, default=9)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", default=str(SAMPLES.relative_to(ROOT)), help="sample table")
    arguments = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(arguments)

    return sample_command(problem(), parser.prog, arguments, args, Path("build") / "proof" / "runs")

if __name__ == "__main__":
    sys.exit(main())
