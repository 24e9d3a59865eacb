"""Control: self-timed read sequencer on VDDI, request latch, VDDI-good detector and reset on VDD"""

from .circuit import Circuit

# Always-on pfets are drawn longer, because a 0.15 um pfet leaks about 0.3 nA per um at 27 C
AON_LP = 0.25

# Narrow pfets in the gates that switch on every read, to save read energy
AON_WP = 0.42
AON_NOR_WP = 0.42
SEQ_WP = 0.42
SEQ_WN = 0.42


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
        lp = AON_LP
        self.wake_logic(c)

        # Clear the request at power-up, on PD rising, and on a capture out of reset
        c.inverter("DONE", "DONEV", "VDD", wp=AON_WP, lp=lp)
        c.nor(["DONEV", "RST"], "DONEG", "VDD", wp=AON_NOR_WP, lp=lp)
        c.nor(["POR", "PDP", "DONEG"], "CLRB", "VDD", wp=AON_NOR_WP, lp=lp)
        c.inverter("CLRB", "CLR", "VDD", wp=AON_WP, lp=lp)

        # Request flip-flop: D high, clocked by EN, cleared by CLR
        c.inverter("EN", "ENB", "VDD", wp=AON_WP, lp=lp)
        c.inverter("ENB", "ENI", "VDD", wp=AON_WP, lp=lp)
        c.pfet("M", "ENI", "VDD", 0.42, lp, body="VDD")
        c.nand(["M", "CLRB"], "MB", "VDD", wn=0.42, wp=AON_WP, lp=lp)
        c.inverter("MB", "MF", "VDD", wp=AON_WP, lp=lp)
        c.transmission("MF", "M", "ENI", "ENB", "VDD", lp=lp)
        c.transmission("MB", "S", "ENI", "ENB", "VDD", lp=lp)
        c.nor(["S", "CLR"], "REQ", "VDD", wp=AON_NOR_WP, lp=lp)
        c.inverter("REQ", "REQB", "VDD", wp=AON_WP, lp=lp)
        c.transmission("REQB", "S", "ENB", "ENI", "VDD", lp=lp)

        # Q clamp latch: set in reset, cleared by the first SAE after it
        c.inverter("SAE", "SAEV", "VDD", wp=AON_WP, lp=lp)
        c.nor(["SAEV", "RST"], "SAEG", "VDD", wp=AON_NOR_WP, lp=lp)
        c.nor(["SAEG", "CQB"], "CQ", "VDD", lp=lp)
        c.nor(["RST", "CQ"], "CQB", "VDD", lp=lp)
        c.inverter("CQ", "CLAMPB", "VDD", lp=lp)
        c.inverter("CLAMPB", "CLAMP", "VDD", wn=0.84, wp=1.68, lp=lp)

    @staticmethod
    def enables(c):
        """SAE from the detector while a read is armed, and WLEN, which falls with SAE."""

        # End the sense enable with DONE
        c.nand(["START", "DONEB"], "ARMB", "VDDI", wn=SEQ_WN, wp=SEQ_WP)
        c.inverter("ARMB", "ARM", "VDDI", wp=SEQ_WP)
        c.nand(["DET", "ARM"], "SAEB", "VDDI", wn=0.84, wp=0.42)
        c.inverter("SAEB", "SAE", "VDDI", wn=1.26, wp=2.52)

        # Drop WLEN with SAE
        c.nand(["START", "SAEB", "DONEB"], "WLENB", "VDDI", wp=SEQ_WP)
        c.inverter("WLENB", "WLEN", "VDDI", wn=1.26, wp=1.68)

    def sequencer(self, c):
        # Start latch: set by a request once the replica bitline is restored
        c.inverter("DET", "DETB", "VDDI", wp=SEQ_WP)
        c.nand(["REQ", "RSTB", "DETB"], "SETB", "VDDI", wp=SEQ_WP)
        c.nand(["REQ", "RSTB"], "HOLDB", "VDDI", wn=SEQ_WN, wp=SEQ_WP)
        c.inverter("HOLDB", "HOLD", "VDDI", wp=SEQ_WP)
        c.nand(["SETB", "STARTB"], "START", "VDDI", wn=SEQ_WN, wp=SEQ_WP)
        c.nand(["HOLD", "START"], "STARTB", "VDDI", wn=SEQ_WN, wp=SEQ_WP)

        # Done latch: set shortly after SAE, cleared with START
        c.inverter("SAE", "SAED1", "VDDI", wp=SEQ_WP)
        c.inverter("SAED1", "SAED", "VDDI", wp=SEQ_WP)
        c.nand(["SAED", "START"], "DSETB", "VDDI", wn=SEQ_WN, wp=SEQ_WP)
        c.nand(["DSETB", "DONEB"], "DONE", "VDDI", wn=SEQ_WN, wp=SEQ_WP)
        c.nand(["START", "DONE"], "DONEB", "VDDI", wn=SEQ_WN, wp=SEQ_WP)

        self.enables(c)

        # Precharge off from START until well after SAE has fallen
        delayed = "DONEB"
        for stage in range(4):
            c.inverter(delayed, f"DONED{stage}", "VDDI", wp=SEQ_WP)
            delayed = f"DONED{stage}"
        c.nand(["START", delayed], "PCHBB", "VDDI", wn=SEQ_WN, wp=SEQ_WP)
        c.inverter("PCHBB", "PCHB", "VDDI", wn=1.26, wp=2.52)

    def circuit(self):
        c = Circuit(self.kit, self.name, self.ports)
        self.always_on(c)
        self.sequencer(c)
        return c

    def spice(self):
        return self.circuit().spice()
