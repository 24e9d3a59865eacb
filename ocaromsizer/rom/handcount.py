"""Hand count of read energy by part, C V squared from the netlist"""

from dataclasses import dataclass

from .energy import PARTS, EnergyError
from .estimate import Network
from .flat import flatten, subcircuits

TOP = "rom16x16"

# The read of word 0 (row 0, column select 0) right after word 15, on the local wordline of column group 0
WORDLINE = "WL0_0"

# Nets that each part charges from the supply in that read, from EN rising until everything is
# restored, with the number of times each rises. "{bit}" stands for every sense slice and
# "{bitline}" for every bitline that a contacted cell on the selected local wordline pulls down.
# The count leaves out short-circuit current. Inner nodes of nfet stacks rise only to a
# threshold below VDDI and pfet stack nodes fall only to one above VSS; both are counted
# at full swing all the same.
CHARGED = {
    "q_drivers": {
        # Own capacitance only; the 20 fF loads are not in the netlist
        "Q[{bit}]": 1,
    },
    "bitlines": {
        # Only column group 0 has its precharge released and its local wordline raised
        "{bitline}": 1,
        "MO{bit}": 1,
    },
    "wordline": {
        WORDLINE: 1,
        # Driven in the decoder, metered with the wordline
        "Xrowdec.WL0": 1,
    },
    "precharge": {
        "PCHB": 1,
        # Driven in the decoder, metered with the precharge
        "PCHB_0": 1,
    },
    "column_select": {
        "CS0": 1,
    },
    "sae": {
        "SAE": 1,
        "Xcontrol.SAEB": 1,
        # Charged through the DET nfet when ARM falls, since DET stays high until RBL is restored
        "Xcontrol.SAEB_n0": 1,
    },
    "sense": {
        "Xsense{bit}.SN": 1,
        # The tail and the D side fall at SAE and are restored through D and DB in the precharge;
        # DB only dips before D wins, which is left out
        "Xsense{bit}.T": 1,
        "Xsense{bit}.X": 1,
        "Xsense{bit}.D": 1,
        "Xsense{bit}.L": 1,
        # Charged from L through D's nfet once the precharge raises D
        "Xsense{bit}.L_n0": 1,
    },
    "control": {
        # Selected row, column select and group precharge; the address settles before EN
        "Xrowdec.WL0B": 1,
        "Xrowdec.WL0B_n0": 1,
        "Xrowdec.CS0B": 1,
        "Xrowdec.CS0B_n0": 1,
        "Xrowdec.PCHB_0B": 1,
        "Xrowdec.PCHB_0B_n0": 1,

        # Local wordline drivers of row 0
        "Xrowdec.WL0_0B": 1,
        # Group 0's stack node stays low on PC0. The other groups' nodes charge through the row line's
        # nfet above their low predecode and hold it until row 0 is read in their group, which the
        # bench has not done before
        "Xrowdec.WL0_1B_n0": 1,
        "Xrowdec.WL0_2B_n0": 1,
        "Xrowdec.WL0_3B_n0": 1,

        # Replica column
        "RBL": 1,
        "DET": 1,

        # Start latch
        "Xcontrol.DETB": 1,
        "Xcontrol.HOLD": 1,
        "Xcontrol.STARTB": 1,
        # Falls through the DETB pfet when DET rises and is restored with STARTB. HOLD falls while
        # START still holds the nfet stack's node low, so that node does not rise
        "Xcontrol.STARTB_p0": 1,
        "Xcontrol.START": 1,

        # Done latch
        "Xcontrol.DSETB": 1,
        "Xcontrol.DSETB_n0": 1,
        "Xcontrol.DONE": 1,
        "Xcontrol.DONE_n0": 1,
        "Xcontrol.DONEB": 1,
        # Charged through the START nfet while DONE is still low
        "Xcontrol.DONEB_n0": 1,

        # Sense enable arm
        "Xcontrol.ARMB": 1,
        "Xcontrol.ARMB_n0": 1,
        "Xcontrol.ARM": 1,

        # Wordline enable
        "Xcontrol.WLENB": 1,
        "Xcontrol.WLENB_n0": 1,
        # SAEB rises after DONEB has fallen, so this node charges through the SAEB nfet
        "Xcontrol.WLENB_n1": 1,
        "WLEN": 1,

        # Precharge enable
        "Xcontrol.PCHBB": 1,
        "Xcontrol.PCHBB_n0": 1,
        # Falls through the SAE pfet with PCHBB at START and is restored when DONEB falls
        "Xcontrol.PCHBB_p0": 1,

        # Always-on request latch
        "Xcontrol.ENB": 1,
        "Xcontrol.M": 1,
        # MB rises only if the clear comes while EN is high. It follows DONEB through CLR and M, about
        # 1.9 ns into the 2 ns EN pulse, so MB is taken to rise and fall
        "Xcontrol.MB": 1,
        "Xcontrol.MB_p0": 1,
        "Xcontrol.S": 1,
        # Falls through the ENB pfet when MB rises and is restored when MB falls
        "Xcontrol.S_p0": 1,
        "Xcontrol.REQ": 1,
        "Xcontrol.REQ_p0": 1,
        "Xcontrol.REQB": 1,

        # Always-on request clear; the Q clamp latch stays clear and SAE moves none of its nets
        "Xcontrol.CLR": 1,
    },
}


@dataclass(frozen=True)
class Charge:
    part: str
    net: str
    rises: int
    capacitance: float
    pj: float


def contacted_bitlines(netlist, top=TOP, wordline=WORDLINE):
    """Bitlines with a contacted cell on the wordline, named as the flat device list names them."""
    bodies = subcircuits(netlist)
    if top not in bodies:
        raise EnergyError(f"{top} is not defined in the netlist")
    if "rom_bitcell_c" not in bodies:
        raise EnergyError("the netlist has no contacted bitcell rom_bitcell_c")
    cell_ports = bodies["rom_bitcell_c"][0]

    # Follow the wordline into each array block and name the bitlines of its contacted cells
    found = []
    for words in bodies[top][1]:
        block = words[-1]
        if not block.endswith("_array"):
            continue
        ports, lines = bodies[block]
        outer = dict(zip(ports, words[1:-1]))
        selected = [port for port, net in outer.items() if net == wordline]
        for line in lines:
            if line[-1] != "rom_bitcell_c":
                continue
            pins = dict(zip(cell_ports, line[1:-1]))
            if pins["WL"] in selected:
                bitline = pins["BL"]
                found.append(outer.get(bitline, f"{words[0]}.{bitline}"))
    if not found:
        raise EnergyError(f"no contacted cell of {top} sits on {wordline}")
    return list(dict.fromkeys(found))


def charged_nets(netlist, top=TOP, charged=CHARGED):
    """Each part's charged nets, spread over the slices and the contacted bitlines, with their rises."""
    bodies = subcircuits(netlist)
    if top not in bodies:
        raise EnergyError(f"{top} is not defined in the netlist")
    bits = sum(1 for words in bodies[top][1] if words[-1] == "rom_sense")
    if not bits:
        raise EnergyError(f"{top} places no sense slice")

    keys = {part.key for part in PARTS}
    rows = []
    for part, nets in charged.items():
        if part not in keys:
            raise EnergyError(f"{part} is not a part of the energy table")
        for pattern, rises in nets.items():
            if pattern == "{bitline}":
                names = contacted_bitlines(netlist, top)
            elif "{bit}" in pattern:
                names = [pattern.format(bit=bit) for bit in range(bits)]
            else:
                names = [pattern]
            rows += [(part, name, rises) for name in names]
    return rows


def hand_charges(netlist, constants, vdd, top=TOP, charged=CHARGED):
    """C V squared of each charged net, in pJ, with the capacitance from the netlist's devices."""
    devices = flatten(netlist, top)
    network = Network(devices, constants)
    known = {net for device in devices for net in (device.drain, device.gate, device.source)}

    charges = []
    for part, net, rises in charged_nets(netlist, top, charged):
        if net not in known:
            raise EnergyError(f"net {net} of the part {part} is not in the netlist of {top}")
        capacitance = network.capacitance(net)
        charges.append(Charge(part, net, rises, capacitance, rises * capacitance * vdd ** 2 * 1e12))
    return charges


def hand_count(netlist, constants, vdd, top=TOP, charged=CHARGED):
    """Each part's hand count of the read's energy, in pJ."""
    totals = {part.key: 0.0 for part in PARTS}
    for charge in hand_charges(netlist, constants, vdd, top, charged):
        totals[charge.part] += charge.pj
    return totals
