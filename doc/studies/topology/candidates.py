"""Candidate read paths as netlist changes to a study copy of the mixed view"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from ocaromsizer.rom.cells.circuit import Circuit  # noqa: E402
from ocaromsizer.rom.cells.replica import replica_bitline  # noqa: E402
from ocaromsizer.rom.cells.rowdec import RowDecoder, select_lines  # noqa: E402
from ocaromsizer.rom.extracted import SCALE, net_capacitance  # noqa: E402
from ocaromsizer.rom.flat import subcircuits  # noqa: E402
from ocaromsizer.rom.netlister import address_bits  # noqa: E402
from ocaromsizer.rom.tiler import ColumnTiler  # noqa: E402

# Contacted cells on the replica bitline for each array row, in the design that the study ran
REPLICA_LOAD = 12

ANONYMOUS = re.compile(r"net_(\d+)_(\d+)_(\d+)_(\d+)")
SLICE_NET = re.compile(r"xsense(\d+)_\w+|Q\d+")


class CandidateError(ValueError):
    pass


class View:
    """A netlist as subcircuits of word lists, changed in place and written back."""

    def __init__(self, text, config, kit):
        self.bodies = subcircuits(text)
        self.config = config
        self.kit = kit
        self.top = config.name
        self.column = f"{config.name}_column"
        self.notes = []

    def text(self):
        lines = []
        for name, (ports, body) in self.bodies.items():
            lines += [f".subckt {name} {' '.join(ports)}", *(" ".join(words) for words in body), ".ends", ""]
        return "\n".join(lines)

    def replace(self, spice):
        """Put a generated subcircuit in place of the one of the same name."""
        for name, body in subcircuits(spice).items():
            self.bodies[name] = body

    def instance(self, name):
        for words in self.bodies[self.top][1]:
            if words[0] == name:
                return words
        raise CandidateError(f"{self.top} places no {name}")

    def set_instance(self, name, words):
        lines = self.bodies[self.top][1]
        for index, old in enumerate(lines):
            if old[0] == name:
                lines[index] = words
                return
        lines.append(words)


def is_device(words):
    return len(words) > 5 and words[5].startswith("sky130_fd_pr__")


def femto(word):
    """A capacitor's value in fF."""
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)", word)
    if not match:
        raise CandidateError(f"cannot read capacitance {word}")
    return float(match.group(1)) * SCALE[match.group(2)]


# Column of each bitcell in the extracted column block
class Columns:
    def __init__(self, config, kit):
        plan = ColumnTiler(config, kit).plan
        self.centers = [(plan.column_x(column) + plan.pitch.center) / 1000 for column in range(config.columns)]
        self.pitch = plan.pitch.column / 1000
        self.width = plan.width / 1000
        self.row_pitch = plan.pitch.row / 1000
        self.array_height = (plan.array_top - plan.array_y) / 1000

        # A bitline's track, from the mux row up to the array's top
        self.bitline = (plan.array_top - plan.mux_y) / 1000

    def of(self, words):
        """The column of a bitcell or bitline device, from its bitline or its open drain's coordinates."""
        for net in (words[1], words[3]):
            match = re.fullmatch(r"xarray_bl(\d+)", net)
            if match:
                return int(match.group(1))
            match = ANONYMOUS.fullmatch(net)
            if match:
                x = float(f"{match.group(1)}.{match.group(2)}")
                column = min(range(len(self.centers)), key=lambda index: abs(self.centers[index] - x))
                if abs(self.centers[column] - x) > self.pitch / 2:
                    raise CandidateError(f"no column lies at x = {x} um ({' '.join(words)})")
                return column
        raise CandidateError(f"device {words[0]} is on no bitline")


def wiring_per_um(extracted, pattern, length_um):
    """Mean extracted capacitance per um of the nets matching a pattern, over a given length each."""
    nets, _ = net_capacitance(extracted)
    values = [value for net, value in nets.items() if re.fullmatch(pattern, net)]
    if not values:
        raise CandidateError(f"no net matching {pattern} in {extracted}")
    return sum(values) / len(values) / length_um


# Wiring of the replica column, which has no layout yet
def replica_wiring(view, extracted, columns):
    """Give the replica bitline and any dummy wordline the wiring that the array's lines have per um.

    The replica bitline is taken as drains / rows bitline segments of the array's height, joined along a
    row, the shape that replica cells on the real wordlines need.
    """
    config = view.config
    ports, body = view.bodies["rom_replica"]
    drains = sum(1 for words in body if is_device(words) and words[1] == "RBL" and "nfet" in words[5])
    segments = drains / config.rows
    bitline = wiring_per_um(extracted, r"xarray_bl\d+", columns.bitline)
    length = segments * columns.array_height + segments * columns.pitch
    body.append(["Cwire_RBL", "RBL", "VSS", f"{bitline * length:.4g}f"])
    note = f"the replica bitline carries {bitline * length:.1f} fF ({length:.1f} um at {bitline:.3f} fF/um)"
    nets = {net for words in body for net in words[1:4]}
    if "RWL" in nets and not any(words[0] == "Cwire_RWL" for words in body):
        wordline = wiring_per_um(extracted, r"WL\d+", columns.width) * columns.width
        body.append(["Cwire_RWL", "RWL", "VSS", f"{wordline:.4g}f"])
        note += f", and the dummy wordline {wordline:.1f} fF, as an extracted wordline does"
    view.notes.append(note)


# Every cell of a row programmed
def program_row(view, row, columns):
    ports, body = view.bodies[view.column]
    changed = 0
    for words in body:
        if is_device(words) and words[2] == f"WL{row}":
            for index in (1, 3):
                if ANONYMOUS.fullmatch(words[index]):
                    words[index] = f"xarray_bl{columns.of(words)}"
                    changed += 1
    expected = sum(not view.config.programmed(row, column) for column in range(view.config.columns))
    if changed != expected:
        raise CandidateError(f"programmed {changed} open cells of row {row}, expected {expected}")
    view.notes.append(f"row {row} has every cell programmed ({changed} drains joined to their bitlines)")


# Divided wordlines and precharge split by column group
def local_lines(config):
    return [f"WL{row}_{group}" for row in range(config.rows) for group in range(config.mux)]


class DividedDecoder(RowDecoder):
    """Drives one wordline per row and column group, and holds the unselected groups' bitlines in precharge.

    The local driver gates a short row line with the column group's predecode, which is steady through the
    read, so WLEN keeps the fan-out it has and only the selected group's local driver switches.
    """

    def __init__(self, kit, sizes, rows, address_bits, w_local=None):
        super().__init__(kit, sizes, rows, address_bits)
        self.w_local = w_local or self.w_wordline
        self.locals = [f"WL{row}_{group}" for row in range(rows) for group in range(4)]
        self.ports = ([f"A{bit}" for bit in range(address_bits)] + ["WLEN", "PCHB"] + self.locals
                      + [f"CS{select}" for select in range(4)] + [f"PCHB_{group}" for group in range(4)]
                      + ["VDDI", "VSS"])

    def circuit(self):
        c = Circuit(self.kit, self.name, self.ports)

        columns, groups = self.predecoded(c)

        # Drive the column selects
        self.column_selects(c, columns)

        # Gate each row's short global line with the column group's predecode into the local wordlines
        for row, lines in enumerate(select_lines(groups)):
            c.nand(lines + ["WLEN"], f"WL{row}B", "VDDI", wn=0.84, wp=0.42)
            c.inverter(f"WL{row}B", f"WL{row}", "VDDI", wn=0.42, wp=0.84)
            for group, column in enumerate(columns):
                line = f"WL{row}_{group}"
                c.nand([f"WL{row}", column], f"{line}B", "VDDI", wn=0.84, wp=0.42)
                c.inverter(f"{line}B", line, "VDDI", wn=self.w_local, wp=self.w_local)

        # Release only the selected group's bitline precharge
        for group, line in enumerate(columns):
            c.nand([line, "PCHB"], f"PCHB_{group}B", "VDDI", wn=0.84, wp=0.42)
            c.inverter(f"PCHB_{group}B", f"PCHB_{group}", "VDDI", wn=0.84, wp=1.68)
        return c


def divided_wordlines(view, columns, w_local=None):
    config = view.config
    ports, body = view.bodies[view.column]
    rows = range(config.rows)

    # Move each bitcell to its group's wordline and each bitline precharge to its group's line
    for words in body:
        if not is_device(words):
            continue
        match = re.fullmatch(r"WL(\d+)", words[2])
        if match:
            words[2] = f"WL{match.group(1)}_{columns.of(words) % config.mux}"
        elif words[2] == "PCHB" and any(re.fullmatch(r"xarray_bl\d+", net) for net in (words[1], words[3])):
            words[2] = f"PCHB_{columns.of(words) % config.mux}"

    # Give each local wordline the whole row's wiring, and each group's precharge line a third of PCHB's
    def spread(net):
        match = re.fullmatch(r"WL(\d+)", net)
        if match:
            return [(f"WL{match.group(1)}_{group}", 1.0) for group in range(config.mux)]
        if net == "PCHB":
            return [("PCHB", 2 / 3)] + [(f"PCHB_{group}", 1 / 3) for group in range(config.mux)]
        return [(net, 1.0)]

    kept = []
    for words in body:
        if words[0][0] in "Cc":
            value = femto(words[3])
            copies = [(a, b, fa * fb) for a, fa in spread(words[1]) for b, fb in spread(words[2])]
            for index, (a, b, factor) in enumerate(copies):
                name = f"{words[0]}_{index}" if len(copies) > 1 else words[0]
                kept.append([name, a, b, f"{value * factor:.4g}f"])
        else:
            kept.append(words)
    body[:] = kept
    new_ports = []
    for port in ports:
        new_ports += [line for line in local_lines(config) if line.startswith(f"{port}_")] if re.fullmatch(
            r"WL\d+", port) else [port]
        if port == "PCHB":
            new_ports += [f"PCHB_{group}" for group in range(config.mux)]
    view.bodies[view.column] = (new_ports, body)
    view.set_instance("Xcolumn", ["Xcolumn", *(re.sub(r"^Q(\d+)$", r"Q[\1]", port) for port in new_ports),
                                  view.column])

    # Decoder with sixteen local drivers
    decoder = DividedDecoder(view.kit, config.sizes, config.rows, address_bits(config), w_local)
    view.replace(decoder.spice())
    nets = [f"A[{port[1:]}]" if re.fullmatch(r"A\d+", port) else port for port in decoder.ports]
    view.set_instance("Xrowdec", ["Xrowdec", *nets, decoder.name])

    view.notes.append("each local wordline carries the whole extracted wiring of its row's wordline, and each "
                      "group's precharge line a third of PCHB's")
    return decoder



class DividedReplica:
    """The replica with a dummy path of the divided decoder's two levels and a dummy local wordline."""

    name = "rom_replica"
    ports = ["WLEN", "PCHB", "RBL", "DET", "VDDI", "VSS"]

    def __init__(self, kit, sizes, gates, drains, wiring):
        self.kit = kit
        self.gates = gates
        self.drains = drains
        self.wiring = wiring
        self.cells = sizes["replica_cells"]
        self.w_wordline = sizes["w_wordline"]

    def circuit(self):
        c = Circuit(self.kit, self.name, self.ports)

        # Dummy row line, loaded as a row line's four local NANDs load it
        c.nand(["VDDI", "WLEN"], "RGB", "VDDI", wn=0.84, wp=0.42)
        c.inverter("RGB", "RG", "VDDI", wn=0.42, wp=0.84)
        for _ in range(3):
            c.nfet("RGL", "RG", "VSS", 0.84)
            c.pfet("RGL", "RG", "VDDI", 0.42)

        # Dummy local driver and wordline
        c.nand(["RG", "VDDI"], "RWLB", "VDDI", wn=0.84, wp=0.42)
        c.inverter("RWLB", "RWL", "VDDI", wn=self.w_wordline, wp=self.w_wordline)
        for _ in range(self.gates - self.cells):
            c.nfet(f"RD{c.count}", "RWL", "VSS", 0.42)

        # Replica bitline and detector as in the design
        replica_bitline(c, ["RWL"] * self.cells + ["VSS"] * (self.drains - self.cells))
        return c

    def spice(self):
        text = self.circuit().spice().splitlines()
        return "\n".join(text[:-1] + [f"Cwire_RWL RWL VSS {self.wiring:.4g}f", text[-1]])


def divided_replica(view, extracted, columns):
    """Retime the design's replica for the divided decoder, its dummy local wordline wired as a real one."""
    config = view.config
    wiring = wiring_per_um(extracted, r"WL\d+", columns.width) * columns.width
    replica = DividedReplica(view.kit, config.sizes, config.columns // config.mux, REPLICA_LOAD * config.rows, wiring)
    view.replace(replica.spice())
    view.notes.append(f"the replica's dummy path copies the divided decoder's two levels, and its dummy local "
                      f"wordline carries {config.columns // config.mux} gates and {wiring:.1f} fF of estimated wiring")


# Replica cells on the real wordlines
class WordlineReplica:
    name = "rom_replica"

    def __init__(self, kit, lines, cells, drains):
        self.kit = kit
        self.lines = list(lines)
        self.cells = cells
        self.drains = drains
        self.ports = [*self.lines, "PCHB", "RBL", "DET", "VDDI", "VSS"]
        if len(self.lines) * cells > drains:
            raise CandidateError(f"{len(self.lines)} lines of {cells} cells exceed {drains} drains")

    def circuit(self):
        c = Circuit(self.kit, self.name, self.ports)

        # Replica bitline: every drain contacted, the given count on each real wordline
        gates = [line for line in self.lines for _ in range(self.cells)]
        replica_bitline(c, gates + ["VSS"] * (self.drains - len(gates)))
        return c

    def spice(self):
        return self.circuit().spice()


def replica_on_wordlines(view, lines, extracted, columns, cells=None, drains=None):
    config = view.config
    cells = cells or config.sizes["replica_cells"]
    drains = drains or REPLICA_LOAD * config.rows
    replica = WordlineReplica(view.kit, lines, cells, drains)
    view.replace(replica.spice())
    view.set_instance("Xreplica", ["Xreplica", *replica.ports, replica.name])

    # Extend each wordline over the replica's columns
    span = drains // config.rows * columns.pitch
    per_um = wiring_per_um(extracted, r"WL\d+", columns.width)
    for line in lines:
        view.bodies[replica.name][1].append([f"Cwire_{line}", line, "VSS", f"{per_um * span:.4g}f"])
    view.notes.append(f"each wordline that carries replica cells runs {span:.2f} um further over the replica column, "
                      f"at {per_um:.3f} fF/um")
    return replica


# A study slice and control in place of the design's
def flatten_slices(view, slice_cell, extracted):
    """Put a study slice, flattened, in place of every extracted slice, keeping the wiring of surviving nodes."""
    config = view.config
    ports, body = view.bodies[view.column]
    nets, _ = net_capacitance(extracted)
    removed = [words for words in body if is_device(words)
               and any(re.fullmatch(r"xsense\d+_\w+", net) for net in words[1:4])]
    removed += [words for words in body if is_device(words) and words not in removed
                and any(re.fullmatch(r"Q\d+", net) for net in words[1:4])]
    if len(removed) % config.bits:
        raise CandidateError(f"{len(removed)} slice devices do not divide into {config.bits} slices")
    for words in removed:
        body.remove(words)

    # Place the study slice's devices under the extracted slice's net names
    circuit = slice_cell.circuit()
    nodes = set()
    for bit in range(config.bits):
        mapping = {"MO": f"MO{bit}", "Q": f"Q{bit}"}
        for line in circuit.lines:
            words = line.split()
            for index in range(1, 5):
                net = words[index]
                if net in mapping:
                    words[index] = mapping[net]
                elif net not in slice_cell.ports:
                    words[index] = f"xsense{bit}_{net.lower()}"
                    nodes.add(words[index])
            words[0] = f"Xs{bit}_{words[0][1:]}"
            body.append(words)

    # Drop wiring on nodes that the study slice no longer has, and estimate its new nodes
    dropped = 0.0
    kept = []
    for words in body:
        if words[0][0] in "Cc" and any(re.fullmatch(r"xsense\d+_\w+", net) and net not in nodes
                                       for net in words[1:3]):
            dropped += femto(words[3])
            continue
        kept.append(words)
    body[:] = kept
    inner = [value for net, value in nets.items() if re.fullmatch(r"xsense\d+_\w+", net)]
    mean = sum(inner) / len(inner)
    added = sorted(node for node in nodes if node not in nets)
    for index, node in enumerate(added):
        body.append([f"Cest{index}", node, "VSS", f"{mean:.4g}f"])
    view.notes.append(f"the study slice replaces {len(removed)} extracted devices; {dropped:.1f} fF of wiring on "
                      f"nodes it no longer has is dropped, and each of its {len(added)} new nodes carries "
                      f"{mean:.2f} fF, the mean of the extracted slice's inner nodes")


def replace_control(view, control):
    if control.ports != view.bodies["rom_control"][0]:
        raise CandidateError("the study control's ports differ from the design's")
    view.replace(control.spice())
    view.notes.append("the study control replaces the design's")
