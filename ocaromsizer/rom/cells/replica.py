"""Replica column: replica bitline on the local wordlines, and its detector"""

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
    """Pull-down cells on every local wordline and load cells on VSS, all on the replica bitline."""

    name = "rom_replica"

    def __init__(self, kit, sizes, lines):
        self.kit = kit
        self.lines = list(lines)
        self.cells = sizes["replica_cells"]
        self.loads = sizes["replica_loads"]
        self.ports = [*self.lines, "PCHB", "RBL", "DET", "VDDI", "VSS"]

    @property
    def drains(self):
        return self.cells * len(self.lines) + self.loads

    def circuit(self):
        c = Circuit(self.kit, self.name, self.ports)

        # Replica bitline: every drain contacted, the pull-down cells on the local wordlines
        gates = [line for line in self.lines for _ in range(self.cells)]
        replica_bitline(c, gates + ["VSS"] * self.loads)
        return c

    def spice(self):
        return self.circuit().spice()
