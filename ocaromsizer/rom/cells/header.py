"""Power-down header between VDD and VDDI"""

import math

from .circuit import Circuit

# Widest header finger, in um
FINGER = 2.0


class Header:
    name = "rom_header"
    ports = ["PD", "VDDI", "VDD", "VSS"]

    def __init__(self, kit, sizes):
        self.kit = kit
        self.width = sizes["w_header"]
        self.length = sizes["l_header"]
        self.fingers = math.ceil(self.width / FINGER - 1e-9)

    def circuit(self):
        c = Circuit(self.kit, self.name, self.ports)
        finger = round(self.width / self.fingers, 3)
        for _ in range(self.fingers):
            c.pfet("VDDI", "PD", "VDD", finger, self.length, body="VDD")

        # Empty VDDI in power-down, so a wake starts from a discharged domain
        c.nfet("VDDI", "PD", "VSS", 0.42)
        return c

    def spice(self):
        return self.circuit().spice()
