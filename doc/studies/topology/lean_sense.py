"""Lean sense slice: the mux output on the decision pair, no sense inverter"""

from ocaromsizer.rom.cells.circuit import Circuit
from ocaromsizer.rom.cells.sense import q_nfet_width

# Length of the DB-side nfet, in um, as in SenseSlice. Here DB carries the read of a 1 and must write
# the latch before SAE falls; at tt it is still at 0.3 V when SAE falls. At 1.6 um the thresholds come
# only about 25 mV nearer SenseSlice's, and at 1.75 um the one at ss_hot drops to 596 mV, past the
# point where DB writes the latch in time.
REF_LENGTH = 1.5


class LeanSense:
    ports = ["MO", "SAE", "PCHB", "RST", "CLAMP", "Q", "VDDI", "VSS"]

    def __init__(self, kit, sizes, name="rom_sense"):
        # Take w_q only: with no sense inverter, w_sense sizes nothing here
        self.kit = kit
        self.name = name
        self.w_q = sizes["w_q"]

    def circuit(self):
        c = Circuit(self.kit, self.name, self.ports)

        # Decide at SAE's rising edge. MO itself gates the D side, so D falls for an unprogrammed bit and
        # DB, through the long nfet, for a programmed one; the latch below takes its inputs the other way
        # round from SenseSlice's, so that Q still rises for a programmed bit. SAE's edge pulls a floating
        # high MO down through this gate, by up to 383 mV at tt against 103 mV with SenseSlice, and the
        # margin bench's held levels do not see it.
        c.nfet("T", "SAE", "VSS", 0.42)
        c.nfet("X", "MO", "T", 0.42)
        c.nfet("D", "DB", "X", 0.42)
        c.nfet("DB", "D", "T", 0.42, REF_LENGTH)
        c.pfet("D", "DB", "VDDI", 0.42)
        c.pfet("DB", "D", "VDDI", 0.42)

        # Precharge D and DB with the bitlines
        c.pfet("D", "PCHB", "VDDI", 0.42)
        c.pfet("DB", "PCHB", "VDDI", 0.42)

        # Hold the result, set by DB and cleared by D
        c.nand(["DB", "QB"], "L", "VDDI", wn=0.42, wp=0.42)
        c.nand(["D", "L"], "QB", "VDDI", wn=0.42, wp=0.42)
        c.nfet("L", "RST", "VSS", 0.42)

        # Drive Q, clamped low from the always-on side
        c.inverter("QB", "Q", "VDDI", wn=q_nfet_width(self.w_q), wp=self.w_q)
        c.nfet("Q", "CLAMP", "VSS", 0.42)
        return c

    def spice(self):
        return self.circuit().spice()
