"""Margin method check: a series offset at the worst bit's sense input against the margin bench"""

import re
from dataclasses import dataclass
from pathlib import Path

from ocaromsizer.spice.runner import CORNERS, SpiceError, compose, run

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/margin.sp"

TOLERANCE_MV = 20.0

# Bisection of the offset: steps, and the bracket in mV
STEPS = 8
BRACKET_MV = (-100.0, 1180.0)

# Figures that the check adds to the bench's own: SAE's edges in the first read and the worst
# falling bit's crossing of its threshold, in ps after the first EN edge
EDGES = """
let low_level = 0.2*supply
let high_level = 0.8*supply
meas tran sae_low when v(xdut.sae)=low_level rise=1 from=$&tfirst
meas tran sae_high when v(xdut.sae)=high_level rise=1 from=$&tfirst
meas tran sae_edge when v(xdut.sae)=half rise=1 from=$&tfirst
meas tran sae_end when v(xdut.sae)=half fall=1 from=$&tfirst
meas tran sae_end_low when v(xdut.sae)=low_level fall=1 from=$&tfirst
meas tran sae_end_high when v(xdut.sae)=high_level fall=1 from=$&tfirst
let threshold = worst_threshold_mv*1e-3
let probe = falling_bit
meas tran crossing when v(xdut.mo$&probe)=threshold fall=1 from=$&tfirst
let sae_rise_ps = (sae_high - sae_low)/0.6*1e12
let sae_fall_ps = (sae_end_low - sae_end_high)/0.6*1e12
let sae_edge_ps = (sae_edge - tfirst)*1e12
let sae_end_ps = (sae_end - tfirst)*1e12
let crossing_ps = (crossing - tfirst)*1e12
let first_ns = tfirst*1e9
let cycle_ns = cycle*1e9
print sae_rise_ps sae_fall_ps sae_edge_ps sae_end_ps crossing_ps first_ns cycle_ns
"""

BENCH_FIGURES = ["falling_margin_mv", "steady_margin_mv", "falling_bit", "steady_bit", "sae_rise_ps",
                 "sae_fall_ps", "sae_edge_ps", "sae_end_ps", "crossing_ps", "first_ns", "cycle_ns"]


@dataclass(frozen=True)
class Forcing:
    """SAE driven by a source, its 50% rise at `edge_ps` after each EN edge and its fall as the design's"""

    edge_ps: float
    rise_ps: float
    fall_ps: float
    end_ps: float
    first_ns: float
    cycle_ns: float

    def source(self):
        delay = self.first_ns * 1e3 + self.edge_ps - self.rise_ps / 2
        width = self.end_ps - self.fall_ps / 2 - (self.edge_ps + self.rise_ps / 2)
        if width <= 0:
            raise SpiceError(f"SAE forced at {self.edge_ps:.1f} ps leaves no pulse before its fall at {self.end_ps:.1f} ps")
        return (f"Vsae xdut.sae 0 pulse(0 {{vdd}} {delay:.2f}p {self.rise_ps:.2f}p {self.fall_ps:.2f}p "
                f"{width:.2f}p {self.cycle_ns:.4f}n)")


def subckt_span(netlist, name):
    match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", netlist, re.M | re.S)
    if not match:
        raise SpiceError(f"the netlist holds no subcircuit {name}")
    return match.span()


def rewire(netlist, pattern, replacement):
    """Replace one line of rom16x16's subcircuit, or fail"""
    start, end = subckt_span(netlist, "rom16x16")
    body, count = re.subn(pattern, replacement, netlist[start:end], flags=re.M)
    if count != 1:
        raise SpiceError(f"expected one line matching {pattern!r} in rom16x16, found {count}")
    return netlist[:start] + body + netlist[end:]


def cut_sae(netlist):
    """The control's SAE output on a net of its own, so that a source drives the slices' SAE"""
    return rewire(netlist, r"^(Xcontrol EN PD DET )SAE( )", r"\1SAEC\2")


def split_input(netlist, bit):
    """The slice's input of one bit on a net of its own, for a source in series"""
    return rewire(netlist, rf"^(Xsense{bit} )MO{bit}( )", rf"\1MOS{bit}\2")


def bench_step(bench):
    """The largest time step of the bench's transient, for the offset runs to match"""
    steps = re.findall(r"^tran (\S+) ", bench, re.M)
    if len(steps) != 1:
        raise SpiceError(f"expected one transient in the margin bench, found {len(steps)}")
    return steps[0]


def agrees(offset_mv, margin_mv, tolerance_mv=TOLERANCE_MV):
    """Whether the flip offset and the bench's margin agree within the tolerance"""
    for value in (offset_mv, margin_mv):
        if not isinstance(value, (int, float)) or value != value:
            raise SpiceError(f"{value!r} is not a figure in mV")
    return abs(offset_mv - margin_mv) <= tolerance_mv


def circuit_part(bench):
    head, marker, _ = bench.partition("\n.control")
    if not marker:
        raise SpiceError("the margin bench has no control section")
    return head


def bench_figures(netlist, folder, forcing=None, bench=None):
    """The margin bench at tt without mismatch, with the figures that the check needs"""
    bench = BENCH.read_text() if bench is None else bench
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if forcing:
        netlist = cut_sae(netlist)
        bench = bench.replace("\n.control", "\n" + forcing.source() + "\n.control", 1)
    if "\n.endc" not in bench:
        raise SpiceError("the margin bench has no end of its control section")
    bench = bench.replace("\n.endc", EDGES + ".endc", 1)
    macro = folder / "rom16x16.spice"
    macro.write_text(netlist)
    return run(compose(bench, CORNERS["tt"], [macro]), folder, BENCH_FIGURES)


def offset_deck(bit, falling, forcing=None):
    """Bisect the offset at which one bit reads wrong, word 0 raising its input or word 15 lowering it"""
    lines = [circuit_part(BENCH.read_text()), ".param offset = 0"]
    if falling:
        lines.append(f"Voffset xdut.mos{bit} xdut.mo{bit} {{offset}}")
    else:
        lines.append(f"Voffset xdut.mo{bit} xdut.mos{bit} {{offset}}")
    if forcing:
        lines.append(forcing.source())
    low, high = (value * 1e-3 for value in BRACKET_MV)
    step = bench_step(BENCH.read_text())
    reads = 1 if falling else 2
    right = 1 if falling else 0
    lines.append(f"""
.control
save v(q{bit}) v(vdd)
let low = {low:.6f}
let high = {high:.6f}
let right_seen = 0
let wrong_seen = 0
let taken = tfirst + {reads}*cycle - 0.3e-9
let steps = 0
while steps lt {STEPS}
  let middle = 0.5*(low + high)
  alterparam offset = $&middle
  reset
  tran {step} $&taken
  let supply = v(vdd)[length(v(vdd))-1]
  let result = v(q{bit})[length(v(q{bit}))-1] gt 0.5*supply
  if result eq {right}
    let low = middle
    let right_seen = 1
  else
    let high = middle
    let wrong_seen = 1
  end
  let steps = steps + 1
end
let offset_mv = 0.5*(low + high)*1e3
echo "offset_mv = $&offset_mv"
echo "right_seen = $&right_seen"
echo "wrong_seen = $&wrong_seen"
.endc
.end""")
    return "\n".join(lines) + "\n"


def flip_offset(netlist, folder, bit, falling, forcing=None):
    """The series offset in mV at which the bit reads wrong, and whether the bracket held it"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    split = folder / "rom16x16.spice"
    split.write_text(split_input(cut_sae(netlist) if forcing else netlist, bit))
    deck = compose(offset_deck(bit, falling, forcing), CORNERS["tt"], [split])
    figures = run(deck, folder, ["offset_mv", "right_seen", "wrong_seen"])
    bracketed = bool(figures["right_seen"]) and bool(figures["wrong_seen"])
    return figures["offset_mv"], bracketed
