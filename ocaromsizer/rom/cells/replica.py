"""Replica column: dummy decoder stage, dummy wordline, replica bitline and detector"""

from .circuit import Circuit

# Detector pfet width, four times its nfet's
DETECTOR_P = 1.68


def replica_bitline(c, gates):
    """Contacted cells on RBL with the given gates, its precharge, and the detector."""
    for gate in gates:
        c.nfet("RBL", gate, "VSS", 0.42)
    c.pfet("RBL", "PCHB", "VDDI", 0.42, body="VDDI")

    # Detect early on the replica bitline with a high-threshold inverter
    c.inverter("RBL", "DET", "VDDI", wn=0.42, wp=DETECTOR_P)


class Replica:
    name = "rom_replica"
    ports = ["WLEN", "PCHB", "RBL", "DET", "VDDI", "VSS"]

    def __init__(self, kit, sizes, columns, decoder_inputs, length):
        self.kit = kit
        self.columns = columns
        self.decoder_inputs = decoder_inputs
        self.length = length
        self.cells = sizes["replica_cells"]
        self.w_wordline = sizes["w_wordline"]
        if not 1 <= self.cells <= length:
            raise ValueError(f"{self.cells} replica cells do not fit a column of {length}")

    def circuit(self):
        c = Circuit(self.kit, self.name, self.ports)

        # Dummy decoder stage, its unused inputs tied high
        inputs = ["VDDI"] * (self.decoder_inputs - 1) + ["WLEN"]
        c.nand(inputs, "RWLB", "VDDI", wn=0.84, wp=0.84)
        c.inverter("RWLB", "RWL", "VDDI", wn=self.w_wordline, wp=self.w_wordline)

        # Dummy wordline loaded by a full row of open cells
        for _ in range(self.columns - self.cells):
            c.nfet(f"RD{c.count}", "RWL", "VSS", 0.42)

        # Replica bitline: every cell's drain contacted, k of them on the replica wordline
        replica_bitline(c, ["RWL"] * self.cells + ["VSS"] * (self.length - self.cells))
        return c

    def spice(self):
        return self.circuit().spice()
