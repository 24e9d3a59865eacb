"""Control: self-timed read sequencer on VDDI, request latch, VDDI-good detector and reset on VDD"""

from .circuit import Circuit
from ..coordinates import mean_centres
from ..draw import DrawError
from .rows import Cell, GateRecorder, Row, RowBlock

# Always-on pfets are drawn longer, because a 0.15 um pfet leaks about 0.3 nA per um at 27 C
AON_LP = 0.25

# Widths of the gates on the read path, which drive the control's own wiring at every read
AON_WP = 0.84
AON_NOR_WP = 1.26
SEQ_WP = 1.26
SEQ_WN = 0.84

# Rows bottom up as (name, supply, n strips below the channel, gates left to right by output)
ROWS = (
    ("wake", "VDD", True, ["PX", "PX_cap", "POR1", "POR2", "POR", "PDB", "PDD0", "PDD1", "PDD2", "PDD3", "PDP",
                           "VLOW", "VHIGH", "AWAKE", "SLEEP", "GOOD"]),
    ("request", "VDD", False, ["GOODB", "RST", "RSTB", "QUIET", "CLR", "ENB", "M", "MB", "S", "REQB", "REQ",
                               "SAEGB", "CQ", "CQB", "CLAMP"]),
    ("sequencer", "VDDI", True, ["DETB", "HOLD", "STARTB", "START", "DSETB", "DONE", "DONEB", "ARMB", "ARM",
                                 "SAEB", "SAE", "WLENB", "WLEN", "PCHBB", "PCHB"]),
)


class Control:
    name = "rom_control"
    ports = ["EN", "PD", "DET", "SAE", "WLEN", "PCHB", "CLAMP", "RST", "VDDI", "VDD", "VSS"]

    def __init__(self, kit):
        self.kit = kit

    def wake_logic(self, c):
        """Power-on reset, PD pulse, VDDI-good latch and reset, which every always-on part holds."""
        lp = AON_LP

        # Power-on reset: a weak pfet charging a gate capacitor
        c.pfet("PX", "VSS", "VDD", 0.42, 4.0, body="VDD")
        c.nfet("VSS", "PX", "VSS", 2.0, 2.0)
        c.inverter("PX", "POR1", "VDD", lp=lp)
        c.inverter("POR1", "POR2", "VDD", lp=lp)
        c.inverter("POR2", "POR", "VDD", lp=lp)

        # Pulse on PD's rising edge
        c.inverter("PD", "PDB", "VDD", lp=lp)
        delayed = "PD"
        for stage in range(4):
            c.inverter(delayed, f"PDD{stage}", "VDD", ln=0.5, lp=0.5)
            delayed = f"PDD{stage}"
        c.nor(["PDB", delayed], "PDP", "VDD", lp=lp)

        # VDDI-good latch, set when VDDI passes the skewed inverter's threshold
        c.inverter("VDDI", "VLOW", "VDD", wn=0.42, wp=0.84, ln=1.0, lp=lp)
        c.inverter("VLOW", "VHIGH", "VDD", lp=lp)
        c.nor(["PD", "POR"], "AWAKE", "VDD", lp=lp)
        c.inverter("AWAKE", "SLEEP", "VDD", lp=lp)
        c.nor(["SLEEP", "GOODB"], "GOOD", "VDD", lp=lp)
        c.nor(["VHIGH", "GOOD"], "GOODB", "VDD", lp=lp)

        # Reset of the VDDI side
        c.inverter("GOOD", "RST", "VDD", wn=0.84, wp=1.68, lp=lp)
        c.inverter("RST", "RSTB", "VDD", lp=lp)

    def always_on(self, c):
        self.wake_logic(c)
        lp = AON_LP

        # Clear the request at power-up, on PD rising, and on a capture out of reset
        c.nor(["POR", "PDP"], "QUIET", "VDD", lp=lp)
        c.oai21("QUIET", ("RST", "DONEB"), "CLR", "VDD", wp=AON_WP, lp=lp)

        # Arm the request while EN is low; only a clear disarms it while EN is high
        c.inverter("EN", "ENB", "VDD", wn=0.84, wp=AON_WP, lp=lp)
        c.nor(["MB", "CLR"], "M", "VDD", wp=AON_NOR_WP, lp=lp)
        c.nor(["ENB", "M"], "MB", "VDD", wp=AON_NOR_WP, lp=lp)

        # Set the request while EN is high and armed, clear it with CLR
        c.nor(["MB", "ENB"], "S", "VDD", wp=AON_NOR_WP, lp=lp)
        c.nor(["REQ", "S"], "REQB", "VDD", wn=0.84, wp=AON_NOR_WP, lp=lp)
        c.nor(["REQB", "CLR"], "REQ", "VDD", wp=AON_NOR_WP, lp=lp)

        # Q clamp latch: set in reset, cleared by the first SAE after it
        # SAE reaches only an nfet under CQ, so once the clamp is cleared no net of the latch moves with SAE.
        c.nand(["CQ", "RSTB", "SAE"], "SAEGB", "VDD", wn=0.42, wp=AON_WP, lp=lp)
        c.nand(["RSTB", "CQB"], "CQ", "VDD", wn=0.42, wp=AON_WP, lp=lp)
        c.nand(["SAEGB", "CQ"], "CQB", "VDD", wn=0.42, wp=AON_WP, lp=lp)
        c.inverter("CQB", "CLAMP", "VDD", wn=0.84, wp=1.68, lp=lp)

    @staticmethod
    def enables(c):
        """SAE from the detector while a read is armed, and WLEN, which falls with SAE."""

        # End the sense enable with DONE
        c.nand(["START", "DONEB"], "ARMB", "VDDI", wn=1.26, wp=SEQ_WP)
        c.inverter("ARMB", "ARM", "VDDI", wn=SEQ_WN, wp=SEQ_WP)
        c.nand(["DET", "ARM"], "SAEB", "VDDI", wn=1.68, wp=0.84)
        c.inverter("SAEB", "SAE", "VDDI", wn=2.52, wp=5.04)

        # Drop WLEN with SAE
        c.nand(["START", "SAEB", "DONEB"], "WLENB", "VDDI", wn=1.68, wp=SEQ_WP)
        c.inverter("WLENB", "WLEN", "VDDI", wn=1.68, wp=2.52)

    def sequencer(self, c):
        # Start latch: set by a request once the replica bitline is restored
        # HOLD follows REQB, not REQ, so the clear cannot end before the request flip-flop has settled clear.
        c.inverter("DET", "DETB", "VDDI", wn=SEQ_WN, wp=SEQ_WP)
        c.nor(["RST", "REQB"], "HOLD", "VDDI", wn=SEQ_WN, wp=SEQ_WP)
        c.oai21("HOLD", ("START", "DETB"), "STARTB", "VDDI", wn=1.26, wp=SEQ_WP, single_on_top=True)
        c.inverter("STARTB", "START", "VDDI", wn=0.84, wp=1.68)

        # Done latch: set once SAE is high and WLEN is falling, cleared with START
        c.nand(["WLENB", "SAE"], "DSETB", "VDDI", wn=1.26, wp=SEQ_WP)
        c.nand(["DSETB", "DONEB"], "DONE", "VDDI", wn=1.26, wp=SEQ_WP)
        c.nand(["START", "DONE"], "DONEB", "VDDI", wn=1.26, wp=SEQ_WP)

        self.enables(c)

        # Precharge off from START until SAE has fallen after DONE
        c.aoi21(("START", "DONEB"), "SAE", "PCHBB", "VDDI", wn=(1.68, 1.68, SEQ_WN), wp=(SEQ_WP, 1.68, 1.68))
        c.inverter("PCHBB", "PCHB", "VDDI", wn=2.52, wp=5.04)

    def add_gates(self, c):
        self.always_on(c)
        self.sequencer(c)

    def circuit(self):
        c = Circuit(self.kit, self.name, self.ports)
        self.add_gates(c)
        return c

    def spice(self):
        return self.circuit().spice()


class ControlLayout:
    """The control block as three rows of gates: two always-on rows on VDD, which share their well, and
    the sequencer's row on VDDI. Ports and rails leave on met2 at the right edge."""

    instance = "Xcontrol"

    def __init__(self, kit, name=Control.name, rows=None):
        self.kit = kit
        self.name = name
        self.control = Control(kit)
        recorder = GateRecorder(kit, name, Control.ports)
        self.control.add_gates(recorder)
        self.recorder = recorder

        # Place every gate once, in the rows' order
        gates = {gate.name: gate for gate in recorder.gates}
        placed = [gate for *_, names in (rows or ROWS) for gate in names]
        if sorted(placed) != sorted(gates):
            raise DrawError(f"{name}: the rows place {sorted(placed)}, the subcircuit has {sorted(gates)}")
        self.rows = [Row(row, supply, [Cell(gates[gate]) for gate in names], up)
                     for row, supply, up, names in (rows or ROWS)]
        for row in self.rows:
            if any(cell.gate.supply not in (row.supply, "VSS") for cell in row.cells):
                raise DrawError(f"{name}: row {row.name} on {row.supply} holds a gate of another supply")
        self.block = RowBlock(kit, name, self.rows, Control.ports)

    @property
    def width(self):
        return self.block.width

    @property
    def height(self):
        return self.block.height

    def spice(self):
        return self.recorder.spice()

    def draw(self, layout):
        return self.block.draw(layout)

    def port_labels(self):
        return self.block.port_labels()

    # Gate centres
    def finger_centres(self):
        """Each finger's gate centre as (instance path, x_um, y_um), in the frame of the cell it draws; a device
        drawn as several fingers appears once for each, in the order that the subcircuit writes the devices."""
        drawn = {}
        for name, x, y in self.block.finger_centres():
            drawn.setdefault(name, []).append((x, y))
        written = [device.name for device in self.recorder.devices]
        if sorted(drawn) != sorted(written):
            raise DrawError(f"{self.name}: devices {sorted(set(written) - set(drawn))} are not drawn, "
                            f"{sorted(set(drawn) - set(written))} are drawn but not written, or a name is written twice")
        return [(f"{self.instance}/{name}", x / 1000, y / 1000) for name in written for x, y in drawn[name]]

    def device_centres(self):
        """Each transistor that this block draws as (instance path, x_um, y_um), in the frame of the cell it draws."""
        return mean_centres(self.finger_centres())
