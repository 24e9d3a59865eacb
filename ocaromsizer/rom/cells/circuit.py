"""Transistor-level subcircuit writer for the periphery cells"""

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
