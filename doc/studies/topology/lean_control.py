"""Lean control: the read sequencer and always-on part with fewer nets switching on every read"""

from ocaromsizer.rom.cells.circuit import Circuit
from ocaromsizer.rom.cells.control import AON_LP, AON_NOR_WP, AON_WP, SEQ_WN, SEQ_WP, Control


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


class LeanControl(Control):
    def always_on(self, c):
        self.wake_logic(c)
        lp = AON_LP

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

        self.enables(c)

        # Precharge off from START until SAE has fallen after DONE
        aoi21(c, ("START", "DONEB"), "SAE", "PCHBB", "VDDI", wn=(0.84, 0.84, SEQ_WN), wp=(SEQ_WP, 0.84, 0.84))
        c.inverter("PCHBB", "PCHB", "VDDI", wn=1.26, wp=2.52)
