"""Lean control: the read sequencer and always-on part with fewer nets switching on every read"""

from ocaromsizer.rom.cells.circuit import Circuit
from ocaromsizer.rom.cells.control import AON_LP, AON_NOR_WP, AON_WP, SEQ_WN, SEQ_WP


def aoi21(c, pair, single, y, supply, wn=(0.42, 0.42, 0.42), wp=(0.42, 0.42, 0.42), lp=0.15):
    """y = not (pair[0] and pair[1] or single); single's pfet sits next to the output."""
    a, b = pair
    c.nfet(y, a, f"{y}_n0", wn[0])
    c.nfet(f"{y}_n0", b, "VSS", wn[1])
    c.nfet(y, single, "VSS", wn[2])
    c.pfet(f"{y}_p0", a, supply, wp[0], lp, body=supply)
    c.pfet(f"{y}_p0", b, supply, wp[1], lp, body=supply)
    c.pfet(y, single, f"{y}_p0", wp[2], lp, body=supply)


def oai21(c, single, pair, y, supply, wn=0.42, wp=0.42, lp=0.15, single_on_top=False):
    """y = not (single and (pair[0] or pair[1])); pair[1]'s pfet sits next to the output."""
    a, b = pair
    if single_on_top:
        c.nfet(y, single, f"{y}_n0", wn)
        c.nfet(f"{y}_n0", a, "VSS", wn)
        c.nfet(f"{y}_n0", b, "VSS", wn)
    else:
        c.nfet(y, a, f"{y}_n0", wn)
        c.nfet(y, b, f"{y}_n0", wn)
        c.nfet(f"{y}_n0", single, "VSS", wn)
    c.pfet(y, single, supply, wp, lp, body=supply)
    c.pfet(f"{y}_p0", a, supply, wp, lp, body=supply)
    c.pfet(y, b, f"{y}_p0", wp, lp, body=supply)


class LeanControl:
    name = "rom_control"
    ports = ["EN", "PD", "DET", "SAE", "WLEN", "PCHB", "CLAMP", "RST", "VDDI", "VDD", "VSS"]

    def __init__(self, kit):
        self.kit = kit

    def always_on(self, c):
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

        # Clear the request at power-up, on PD rising, and on a capture out of reset
        c.nor(["POR", "PDP"], "QUIET", "VDD", lp=lp)
        oai21(c, "QUIET", ("RST", "DONEB"), "CLR", "VDD", wp=AON_WP, lp=lp)

        # Arm the request while EN is low; only a clear disarms it while EN is high
        c.inverter("EN", "ENB", "VDD", wp=AON_WP, lp=lp)
        c.nor(["MB", "CLR"], "M", "VDD", wp=AON_NOR_WP, lp=lp)
        c.nor(["ENB", "M"], "MB", "VDD", wp=AON_NOR_WP, lp=lp)

        # Set the request while EN is high and armed, clear it with CLR
        c.nor(["MB", "ENB"], "S", "VDD", wp=AON_NOR_WP, lp=lp)
        c.nor(["REQ", "S"], "REQB", "VDD", wp=AON_NOR_WP, lp=lp)
        c.nor(["REQB", "CLR"], "REQ", "VDD", wp=AON_NOR_WP, lp=lp)

        # Q clamp latch: set in reset, cleared by the first SAE after it
        # SAE reaches only an nfet under CQ, so once the clamp is cleared no net of the latch moves with SAE.
        c.nand(["CQ", "RSTB", "SAE"], "SAEGB", "VDD", wn=0.42, wp=AON_WP, lp=lp)
        c.nand(["RSTB", "CQB"], "CQ", "VDD", wn=0.42, wp=AON_WP, lp=lp)
        c.nand(["SAEGB", "CQ"], "CQB", "VDD", wn=0.42, wp=AON_WP, lp=lp)
        c.inverter("CQB", "CLAMP", "VDD", wn=0.84, wp=1.68, lp=lp)

    def sequencer(self, c):
        # Start latch: set by a request once the replica bitline is restored
        # HOLD follows REQB, not REQ, so the clear cannot end before the request flip-flop has settled clear.
        c.inverter("DET", "DETB", "VDDI", wp=SEQ_WP)
        c.nor(["RST", "REQB"], "HOLD", "VDDI", wp=SEQ_WP)
        oai21(c, "HOLD", ("START", "DETB"), "STARTB", "VDDI", wp=SEQ_WP, single_on_top=True)
        c.inverter("STARTB", "START", "VDDI", wp=0.84)

        # Done latch: set once SAE is high and WLEN is falling, cleared with START
        c.nand(["WLENB", "SAE"], "DSETB", "VDDI", wn=SEQ_WN, wp=SEQ_WP)
        c.nand(["DSETB", "DONEB"], "DONE", "VDDI", wn=SEQ_WN, wp=SEQ_WP)
        c.nand(["START", "DONE"], "DONEB", "VDDI", wn=SEQ_WN, wp=SEQ_WP)

        # Sense enable from the detector, ended by DONE
        c.nand(["START", "DONEB"], "ARMB", "VDDI", wn=SEQ_WN, wp=SEQ_WP)
        c.inverter("ARMB", "ARM", "VDDI", wp=SEQ_WP)
        c.nand(["DET", "ARM"], "SAEB", "VDDI", wn=0.84, wp=0.42)
        c.inverter("SAEB", "SAE", "VDDI", wn=1.26, wp=2.52)

        # Wordline enable, dropped with SAE
        c.nand(["START", "SAEB", "DONEB"], "WLENB", "VDDI", wp=SEQ_WP)
        c.inverter("WLENB", "WLEN", "VDDI", wn=1.26, wp=1.68)

        # Precharge off from START until SAE has fallen after DONE
        aoi21(c, ("START", "DONEB"), "SAE", "PCHBB", "VDDI", wn=(0.84, 0.84, SEQ_WN), wp=(SEQ_WP, 0.84, 0.84))
        c.inverter("PCHBB", "PCHB", "VDDI", wn=1.26, wp=2.52)

    def circuit(self):
        c = Circuit(self.kit, self.name, self.ports)
        self.always_on(c)
        self.sequencer(c)
        return c

    def spice(self):
        return self.circuit().spice()
