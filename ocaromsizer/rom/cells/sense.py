"""Sense slice: single-ended sense amplifier, output latch, Q driver and Q clamp"""

from .circuit import Circuit

# Sense inverter pfet width over its nfet width
SENSE_RATIO = 1.0


class SenseSlice:
    name = "rom_sense"
    ports = ["MO", "SAE", "RST", "CLAMP", "Q", "VDDI", "VSS"]

    def __init__(self, kit, sizes):
        self.kit = kit
        self.w_sense = sizes["w_sense"]
        self.w_q = sizes["w_q"]

    def circuit(self):
        c = Circuit(self.kit, self.name, self.ports)

        # Sense the mux output against the inverter's own threshold
        c.inverter("MO", "SN", "VDDI", wn=self.w_sense, wp=SENSE_RATIO * self.w_sense)
        c.inverter("SN", "SNB", "VDDI", wn=0.42, wp=0.42)

        # Write the latch through one SAE foot
        c.nfet("LB", "SN", "F", 0.42)
        c.nfet("L", "SNB", "F", 0.42)
        c.nfet("F", "SAE", "VSS", 0.84)

        # Hold the result; the write stack overpowers these pfets. LB's pfet is drawn long, because
        # a read that writes a 1 pulls LB down against it, and a short one wastes that fight's charge
        c.inverter("L", "LB", "VDDI", wn=0.42, wp=0.42, lp=0.3)
        c.inverter("LB", "L", "VDDI", wn=0.42, wp=0.42)
        c.nfet("L", "RST", "VSS", 0.42)

        # Drive Q, clamped low from the always-on side
        c.inverter("L", "QB", "VDDI", wn=0.42, wp=0.84)
        c.inverter("QB", "Q", "VDDI", wn=max(0.42, self.w_q / 2), wp=self.w_q)
        c.nfet("Q", "CLAMP", "VSS", 0.42)
        return c

    def spice(self):
        return self.circuit().spice()
