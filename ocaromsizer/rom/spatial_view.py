"""Study view of a macro netlist with a threshold offset at every gate"""

import argparse
import sys
from pathlib import Path

import numpy as np

from ocaromsizer.sizing.spatial import LAMBDA_UM, SIGMA_V, Spatial

from .coordinates import SEPARATOR, CoordinateError, read_centres, transistors
from .flat import flatten, subcircuits

JOIN = "__"
SOURCE = "Vdvt"


def flat_name(path):
    return path.replace(SEPARATOR, JOIN)


def study_view(text, top, offsets):
    """The top subcircuit flattened, each transistor's gate behind a source of its offset in volts.

    A positive offset weakens either kind: the source lowers an nfet's gate and raises a pfet's.
    offsets maps every transistor's instance path to its offset; the top's own nets keep their names,
    and every inner net takes its instance path, joined by '__', so that benches probe the same top nets.
    """
    cells = subcircuits(text)
    if top not in cells:
        raise CoordinateError(f"no subcircuit {top} in the netlist")
    expected = {transistor.path for transistor in transistors(text, top)}
    if set(offsets) != expected:
        missing = sorted(expected - set(offsets))[:3]
        extra = sorted(set(offsets) - expected)[:3]
        raise CoordinateError(f"offsets do not match the transistors (missing {missing}, unknown {extra})")

    lines = [f"* {top}: study view with a threshold offset at every gate, written by ocaromsizer; never signed off",
             f".subckt {top} {' '.join(cells[top][0])}"]
    for device in flatten(text, top, JOIN):
        name = flat_name(device.path)
        shifted = name + JOIN + "g"
        offset = offsets[device.path]
        if device.kind == "nfet":
            lines.append(f"{SOURCE}{name} {device.gate} {shifted} {offset:.6g}")
        else:
            lines.append(f"{SOURCE}{name} {shifted} {device.gate} {offset:.6g}")
        lines.append(" ".join([f"X{name}", device.drain, shifted, device.source, device.body, device.model,
                               *device.parameters]))
    lines += [".ends", ""]
    return "\n".join(lines)


def spatial_offsets(centres, model, seed):
    """One draw of the spatial model's offsets at every gate centre, by instance path."""
    devices = [device for device, _, _ in centres]
    points = [(x, y) for _, x, y in centres]
    draw = model.draw(points, 1, np.random.default_rng(seed))[0]
    return dict(zip(devices, map(float, draw)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ocaromsizer.rom.spatial_view",
                                     description="write a study view of the macro with spatial threshold offsets")
    parser.add_argument("--netlist", default="build/spice/rom16x16.spice")
    parser.add_argument("--centres", default="build/gds/rom16x16_centres.csv")
    parser.add_argument("--top", default="rom16x16")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--sigma-mv", type=float, default=SIGMA_V * 1e3)
    parser.add_argument("--lambda-um", type=float, default=LAMBDA_UM)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    model = Spatial(args.sigma_mv * 1e-3, args.lambda_um)
    print(model.settings())
    text = Path(args.netlist).read_text()
    offsets = spatial_offsets(read_centres(args.centres), model, args.seed)
    Path(args.out).write_text(study_view(text, args.top, offsets))
    print(f"wrote {args.out}: {len(offsets)} offsets, seed {args.seed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
