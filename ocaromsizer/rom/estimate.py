"""Stage-delay estimate of the read path"""

import math
from dataclasses import dataclass

from .flat import flatten

LN2 = math.log(2)
HIGH = {"VDD", "VDDI"}
LOW = {"VSS"}

# One-device deck for the constants, run at each corner
CONSTANTS_DECK = """device constants for the stage-delay estimate
Vh h 0 {0.5*vdd}
Vs s 0 {vdd}
Vdn dn 0 {vdd}
Xn dn s 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vdp dp 0 0
Xp dp 0 s s sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vdq dq 0 0
Xq dq 0 s s sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgn h h 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgp h h s s sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xon h 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xop h s s s sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.control
op
let on_n = -i(vdn)
let on_p = i(vdp)
let on_p_long = i(vdq)
let gate_n = @m.xgn.msky130_fd_pr__nfet_01v8[cgg]
let gate_p = @m.xgp.msky130_fd_pr__pfet_01v8[cgg]
let drain_n = @m.xgn.msky130_fd_pr__nfet_01v8[capbd]
let drain_p = @m.xgp.msky130_fd_pr__pfet_01v8[capbd]
let overlap_n = 0.5*@m.xon.msky130_fd_pr__nfet_01v8[cgg]
let overlap_p = 0.5*@m.xop.msky130_fd_pr__pfet_01v8[cgg]
print on_n on_p on_p_long gate_n gate_p drain_n drain_p overlap_n overlap_p
.endc
.end
"""
CONSTANT_NAMES = ("on_n", "on_p", "on_p_long", "gate_n", "gate_p", "drain_n", "drain_p", "overlap_n", "overlap_p")


class EstimateError(ValueError):
    pass


@dataclass(frozen=True)
class Constants:
    """Per-um figures of 0.15 um devices (and 0.25 um pfets) at one corner, in A and F.

    The overlap capacitance on each side is half the gate capacitance of an off device.
    """

    vdd: float
    on_n: float
    on_p: float
    on_p_long: float
    gate_n: float
    gate_p: float
    drain_n: float
    drain_p: float
    overlap_n: float
    overlap_p: float

    @classmethod
    def from_figures(cls, vdd, figures):
        missing = [name for name in CONSTANT_NAMES if name not in figures]
        if missing:
            raise EstimateError(f"device constants lack {', '.join(missing)}")
        bad = [name for name in CONSTANT_NAMES if not figures[name] > 0]
        if bad:
            raise EstimateError(f"device constants {', '.join(bad)} are not positive")
        return cls(vdd, *(figures[name] for name in CONSTANT_NAMES))

    def resistance(self, device):
        # Effective switching resistance, three quarters of VDD over the saturation current
        if device.kind == "nfet":
            current = self.on_n * 0.15 / device.length
        elif device.length >= 0.25:
            current = self.on_p_long * 0.25 / device.length
        else:
            current = self.on_p * 0.15 / device.length
        return 0.75 * self.vdd / (current * device.width)


@dataclass(frozen=True)
class Stage:
    net: str
    edge: str
    source: str
    parallel: bool = False
    load: float = 0.0


# Read of a word whose bits all rise, from EN to its local wordline, then through the replica and through bit 0
REQUEST = [
    Stage("Xcontrol.ENB", "fall", "EN"),
    Stage("Xcontrol.S", "rise", "Xcontrol.ENB"),
    Stage("Xcontrol.REQB", "fall", "Xcontrol.S"),
    Stage("Xcontrol.HOLD", "rise", "Xcontrol.REQB"),
    Stage("Xcontrol.STARTB", "fall", "Xcontrol.HOLD"),
    Stage("Xcontrol.START", "rise", "Xcontrol.STARTB"),
    Stage("Xcontrol.WLENB", "fall", "Xcontrol.START"),
    Stage("WLEN", "rise", "Xcontrol.WLENB"),
    Stage("Xrowdec.WL0B", "fall", "WLEN"),
    Stage("Xrowdec.WL0", "rise", "Xrowdec.WL0B"),
    Stage("Xrowdec.WL0_0B", "fall", "Xrowdec.WL0"),
    Stage("WL0_0", "rise", "Xrowdec.WL0_0B"),
]
REPLICA = [
    Stage("RBL", "fall", "WL0_0", parallel=True),
    Stage("DET", "rise", "RBL"),
    Stage("Xcontrol.SAEB", "fall", "DET"),
    Stage("SAE", "rise", "Xcontrol.SAEB"),
]
DATA = [
    Stage("MO0", "fall", "WL0_0"),
    Stage("Xsense0.SN", "rise", "MO0"),
]
OUTPUT = [
    Stage("Xsense0.D", "fall", "SAE"),
    Stage("Xsense0.L", "rise", "Xsense0.D"),
    Stage("Xsense0.QB", "fall", "Xsense0.L"),
    Stage("Q[0]", "rise", "Xsense0.QB", load=20e-15),
]


class Network:
    def __init__(self, devices, constants):
        self.devices = devices
        self.constants = constants
        self.by_net = {}
        for device in devices:
            for terminal in (device.drain, device.source):
                self.by_net.setdefault(terminal, []).append(device)

    def capacitance(self, net):
        # A drain counts its junction and its gate overlap twice over, for the Miller effect
        c = self.constants
        total = 0.0
        for device in self.devices:
            gate = c.gate_n if device.kind == "nfet" else c.gate_p
            if device.kind == "nfet":
                drain = c.drain_n + 2 * c.overlap_n
            else:
                drain = c.drain_p + 2 * c.overlap_p
            if device.gate == net:
                total += gate * device.width
            total += drain * device.width * ((device.drain == net) + (device.source == net))
        return total

    def paths(self, net, edge, source):
        """Chains of conducting devices from the net to the rail, each holding a device gated by the source."""
        kind, rails = ("pfet", HIGH) if edge == "rise" else ("nfet", LOW)
        found = []

        def walk(node, chain, nodes):
            if node in rails:
                if any(device.gate == source for device in chain):
                    found.append((chain, nodes))
                return
            if len(chain) >= 6:
                return
            for device in self.by_net.get(node, []):
                if device.kind != kind or device in chain:
                    continue
                other = device.source if device.drain == node else device.drain
                if other in nodes:
                    continue
                walk(other, chain + [device], nodes + [other])

        walk(net, [], [net])
        if not found:
            raise EstimateError(f"no {kind} path drives {net} from {source}")
        return found

    def elmore(self, chain, nodes):
        # Each resistor charges every node between it and the output
        delay, above = 0.0, 0.0
        for device, node in zip(chain, nodes):
            above += self.capacitance(node)
            delay += self.constants.resistance(device) * above
        return delay

    def time_constant(self, stage):
        paths = self.paths(stage.net, stage.edge, stage.source)
        chain, nodes = max(paths, key=lambda path: self.elmore(*path))
        driven = self.elmore(chain, nodes) + stage.load * sum(self.constants.resistance(device) for device in chain)

        # Identical chains in parallel share the load
        return driven / len(paths) if stage.parallel else driven


def stage_delay(time_constant, input_transition):
    """Delay of a stage driven by a ramp: the step delay and half the input's 10-90% time, in quadrature."""
    step = LN2 * time_constant
    return math.hypot(step, input_transition / 2), 2.2 * time_constant


def access_estimate(netlist, top, constants, en_transition=40e-12):
    """Stage delays of the read path, and the access time they add up to, in ns."""
    network = Network(flatten(netlist, top), constants)
    rows = []

    def run(stages, start, transition):
        time = start
        for stage in stages:
            delay, transition = stage_delay(network.time_constant(stage), transition)
            time += delay * 1e9
            rows.append((stage.net, stage.edge, delay * 1e9, time))
        return time, transition

    requested, transition = run(REQUEST, 0.0, en_transition)
    sensed, sae_transition = run(REPLICA, requested, transition)
    data, _ = run(DATA, requested, transition)
    if data > sensed:
        raise EstimateError(f"bit 0 is sensed at {data:.3f} ns, after SAE at {sensed:.3f} ns")
    access, _ = run(OUTPUT, sensed, sae_transition)
    return rows, access


def within(figure, reference, tolerance):
    """The relative difference of a figure from its reference, refused beyond the tolerance."""
    for label, value in (("figure", figure), ("reference", reference)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise EstimateError(f"{label} {value!r} is not a positive number")
    difference = (figure - reference) / reference
    if abs(difference) > tolerance:
        raise EstimateError(f"{figure:.4g} differs from {reference:.4g} by {difference:+.1%}, "
                            f"more than {tolerance:.0%}")
    return difference


def header_deck(finger, length, fingers):
    """One header finger, off, with the whole supply across it; the figure counts every finger."""
    return f"""header off-current from one finger
Vs s 0 {{vdd}}
Vd d 0 0
Xh d s s s sky130_fd_pr__pfet_01v8 w={finger:g} l={length:g}
.control
op
let header_na = i(vd)*1e9*{fingers}
print header_na
.endc
.end
"""
