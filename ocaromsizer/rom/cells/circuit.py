"""Transistor-level subcircuit writer for the periphery cells"""

from ..draw import DrawError

# Diffusion reach beyond the gate on a contacted side, in um
DIFFUSION = 0.29


def fmt(value):
    return f"{value:.4g}"


def diffusion(width):
    """Drain and source areas and perimeters of a device of the given width in um, each side contacted."""
    area = fmt(width * DIFFUSION)
    perimeter = fmt(2 * (width + DIFFUSION))
    return f"ad={area} as={area} pd={perimeter} ps={perimeter}"


class Circuit:
    """Collects the devices of one subcircuit; every gate helper adds static CMOS."""

    def __init__(self, kit, name, ports):
        self.kit = kit
        self.name = name
        self.ports = list(ports)
        self.lines = []
        self.count = 0

    def mos(self, kind, drain, gate, source, body, width, length=0.15):
        model = self.kit.devices[kind]
        self.lines.append(
            f"X{self.count} {drain} {gate} {source} {body} {model} w={fmt(width)} l={fmt(length)} {diffusion(width)}"
        )
        self.count += 1

    def nfet(self, drain, gate, source, width, length=0.15, body="VSS"):
        self.mos("nfet", drain, gate, source, body, width, length)

    def pfet(self, drain, gate, source, width, length=0.15, body=None):
        # A pfet's body is its source unless the source is an inner node of a stack
        self.mos("pfet", drain, gate, source, body or source, width, length)

    def inverter(self, a, y, supply, wn=0.42, wp=0.84, ln=0.15, lp=0.15, vss="VSS"):
        self.pfet(y, a, supply, wp, lp)
        self.nfet(y, a, vss, wn, ln)

    def nand(self, inputs, y, supply, wn=0.84, wp=0.84, ln=0.15, lp=0.15, vss="VSS"):
        # Series nfets from the output down, parallel pfets
        node = y
        for index, a in enumerate(inputs):
            below = vss if index == len(inputs) - 1 else f"{y}_n{index}"
            self.nfet(node, a, below, wn, ln)
            node = below
        for a in inputs:
            self.pfet(y, a, supply, wp, lp)

    def nor(self, inputs, y, supply, wn=0.42, wp=1.26, ln=0.15, lp=0.15, vss="VSS"):
        # Series pfets from the supply down, parallel nfets
        node = supply
        for index, a in enumerate(inputs):
            below = y if index == len(inputs) - 1 else f"{y}_p{index}"
            self.pfet(below, a, node, wp, lp, body=supply)
            node = below
        for a in inputs:
            self.nfet(y, a, vss, wn, ln)

    def aoi21(self, pair, single, y, supply, wn=(0.42, 0.42, 0.42), wp=(0.42, 0.42, 0.42), lp=0.15):
        """y = not (pair[0] and pair[1] or single); single's pfet sits next to the output."""
        a, b = pair
        self.nfet(y, a, f"{y}_n0", wn[0])
        self.nfet(f"{y}_n0", b, "VSS", wn[1])
        self.nfet(y, single, "VSS", wn[2])
        self.pfet(f"{y}_p0", a, supply, wp[0], lp, body=supply)
        self.pfet(f"{y}_p0", b, supply, wp[1], lp, body=supply)
        self.pfet(y, single, f"{y}_p0", wp[2], lp, body=supply)

    def oai21(self, single, pair, y, supply, wn=0.42, wp=0.42, lp=0.15, single_on_top=False):
        """y = not (single and (pair[0] or pair[1])); pair[1]'s pfet sits next to the output."""
        a, b = pair
        if single_on_top:
            self.nfet(y, single, f"{y}_n0", wn)
            self.nfet(f"{y}_n0", a, "VSS", wn)
            self.nfet(f"{y}_n0", b, "VSS", wn)
        else:
            self.nfet(y, a, f"{y}_n0", wn)
            self.nfet(y, b, f"{y}_n0", wn)
            self.nfet(f"{y}_n0", single, "VSS", wn)
        self.pfet(y, single, supply, wp, lp, body=supply)
        self.pfet(f"{y}_p0", a, supply, wp, lp, body=supply)
        self.pfet(y, b, f"{y}_p0", wp, lp, body=supply)

    def transmission(self, a, b, on, off, supply, wn=0.42, wp=0.42, lp=0.15):
        self.nfet(a, on, b, wn)
        self.pfet(a, off, b, wp, lp, body=supply)

    def spice(self):
        return "\n".join([f".subckt {self.name} {' '.join(self.ports)}", *self.lines, ".ends"])


def named_centres(instance, circuit, drawn):
    """Name drawn devices, given as (kind, gate, width, length, x, y) in nm in the order that the circuit
    writes its devices, by that order, as (instance path, x_um, y_um)."""
    # Fail on any device whose kind, gate or size differs from its line, so that a change to either
    # order cannot pair a coordinate with the wrong device
    if len(drawn) != len(circuit.lines):
        raise DrawError(f"{circuit.name}: {len(drawn)} devices drawn, {len(circuit.lines)} in the netlist")
    kinds = {model: kind for kind, model in circuit.kit.devices.items()}
    centres = []
    for line, (kind, gate, width, length, x, y) in zip(circuit.lines, drawn):
        words = line.split()
        sizes = dict(word.split("=") for word in words[6:])
        listed = (kinds.get(words[5]), words[2], round(float(sizes["w"]) * 1000), round(float(sizes["l"]) * 1000))
        if listed != (kind, gate, width, length):
            raise DrawError(f"{circuit.name}: {words[0]} is {listed} in the netlist, but the device drawn in its "
                            f"place is {(kind, gate, width, length)}")
        centres.append((f"{instance}/{words[0]}", x / 1000, y / 1000))
    return centres
