"""Tests of the column block's gate centres"""

import time
from pathlib import Path

import klayout.db as db
import pytest

from ocaromsizer.kit import SKY130_LABELS, SKY130_LAYERS, load_kit
from ocaromsizer.rom.config import ConfigError, config_for, load_config
from ocaromsizer.rom.coordinates import check_centres, gates, transistors
from ocaromsizer.rom.draw import DrawError
from ocaromsizer.rom.flat import flatten, subcircuits
from ocaromsizer.rom.netlister import column_netlist, macro_netlist
from ocaromsizer.rom.tiler import ColumnTiler, Tiler

DESIGN = Path(__file__).parents[1] / "designs" / "rom16x16.toml"
BLOCK = ("Xarray/", "Xsense")

# Configurations drawn besides the design: other array sizes, and the slice and the output precharge at their bounds
OTHERS = {
    "8x8": lambda: config_for(8, 8),
    "64x32": lambda: config_for(64, 32),
    "upper": lambda: config_for(16, 16, sizes={"w_sense": 2.1, "w_q": 4.2, "w_precharge_out": 1.68}),
    "uneven": lambda: config_for(16, 16, sizes={"w_sense": 1.265, "w_q": 4.195, "w_precharge_out": 1.26}),
    "lower": lambda: config_for(16, 16, sizes={"w_sense": 0.42, "w_q": 0.84, "w_precharge_out": 0.84}),
}


@pytest.fixture(scope="module")
def kit():
    return load_kit()


@pytest.fixture(scope="module")
def design(kit):
    return drawn(load_config(DESIGN), kit)


def drawn(config, kit):
    start = time.monotonic()
    tiler = ColumnTiler(config, kit)
    layout = tiler.build()
    print(f"{config.name}: drew {tiler.name} in {time.monotonic() - start:.2f} s")
    return config, tiler, layout


def block_transistors(config, kit):
    """The column block's transistors, taken from the macro netlist by path."""
    return [transistor for transistor in transistors(macro_netlist(config, kit), config.name)
            if transistor.path.startswith(BLOCK)]


# Strict checks: each single-finger device's centre at no reach from a gate of its kind, and every finger
# inside a gate region of its kind with each fingered device within its fingers' span
def single_finger_problems(centres, fingers, expected, layout, cell):
    single = {path for path, points in fingers if len(points) == 1}
    return check_centres([centre for centre in centres if centre[0] in single],
                         [transistor for transistor in expected if transistor.path in single],
                         layout, cell, reach_um=0)


def inside_problems(fingers, expected, layout, cell):
    regions = gates(layout, cell)
    kinds = {transistor.path: transistor.kind for transistor in expected}
    problems = []
    for path, points in fingers:
        spans = []
        for x, y in points:
            point = db.DPoint(x * layout.dbu, y * layout.dbu)
            probe = db.Region(db.Box(int(x) - 1, int(y) - 1, int(x) + 2, int(y) + 2))
            holding = [polygon for polygon in regions[kinds[path]].interacting(probe).each()
                       if polygon.to_dtype(layout.dbu).inside(point)]
            if not holding:
                problems.append(f"{path}: finger at ({x:g}, {y:g}) nm is inside no {kinds[path]} gate")
            spans += [polygon.bbox() for polygon in holding]
        if len(points) > 1 and spans:
            span = spans[0]
            for box in spans[1:]:
                span += box
            x = sum(x for x, _ in points) / len(points)
            y = sum(y for _, y in points) / len(points)
            if not (span.left <= x <= span.right and span.bottom <= y <= span.top):
                problems.append(f"{path}: centre ({x:g}, {y:g}) nm lies outside its fingers' span {span}")
    return problems


# Netlist side: each transistor's kind, drain, gate and source nets, width and length in um, its internal
# nets named by their path
def netlist_devices(text, top):
    found = {device.path: (device.kind, device.drain, device.gate, device.source, device.width, device.length)
             for device in flatten(text, top, "/")}
    return found, set(subcircuits(text)[top][0])


# Layout side: transistors extracted from the drawn block, nets named by its port labels
def extracted_devices(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    conductors = ("poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3")
    layers = {}
    for name in conductors + ("nwell", "diff"):
        spec = SKY130_LAYERS[name]
        layers[name] = l2n.make_layer(layout.layer(spec.layer, spec.datatype), name)

    # Split gates and source or drain regions by the well
    gate = layers["poly"] & layers["diff"]
    junction = layers["diff"] - layers["poly"]
    split = {"nfet": (gate - layers["nwell"], junction - layers["nwell"]),
             "pfet": (gate & layers["nwell"], junction & layers["nwell"])}
    for kind, (channel, ends) in split.items():
        l2n.register(channel, f"{kind}_gate")
        l2n.register(ends, f"{kind}_ends")
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(kind), {"SD": ends, "G": channel, "P": layers["poly"]})

    # Connect up the stack, and name nets by the labels on li, met1 and met2
    for name in conductors:
        l2n.connect(layers[name])
    for lower, upper in zip(conductors, conductors[1:]):
        l2n.connect(layers[lower], layers[upper])
    for _, ends in split.values():
        l2n.connect(ends)
        l2n.connect(ends, layers["licon"])
    for metal, spec in SKY130_LABELS.items():
        if metal in layers:
            text = l2n.make_text_layer(layout.layer(spec.layer, spec.datatype), f"{metal}_label")
            l2n.connect(layers[metal], text)
    l2n.extract_netlist()

    netlist = l2n.netlist()
    netlist.flatten()
    found = []
    for device in netlist.circuit_by_name(cell.name).each_device():
        nets = {terminal.name: device.net_for_terminal(terminal.id())
                for terminal in device.device_class().terminal_definitions()}
        names = tuple(nets[key].expanded_name() if nets[key] else None for key in ("D", "G", "S"))
        where = device.trans.disp
        found.append((device.device_class().name, (round(1000 * where.x), round(1000 * where.y)), names,
                      device.parameter("W"), device.parameter("L")))
    return found


def nearby(x, y):
    """The whole nm points next to a centre in nm; the extractor rounds a gate's centre to the database grid."""
    return [(int(x) + dx, int(y) + dy) for dx in (0, 1) for dy in (0, 1)]


def pairing_problems(fingers, expected, ports, drawn):
    """Pair each named finger with the drawn transistor at its centre, of the netlist device's kind, length
    and, over its fingers, width; then require one drawn net for each netlist net and back, a port's net
    carrying the port's label."""
    at = {place: index for index, (_, place, *_) in enumerate(drawn)}
    problems, claimed, pairs = [], {}, []
    for path, points in fingers:
        kind, drain, gate, source, width, length = expected[path]
        widths = []
        for x, y in points:
            index = next((at[place] for place in nearby(x, y) if place in at), None)
            if index is None:
                problems.append(f"{path}: no drawn transistor at ({x:g}, {y:g}) nm")
                continue
            drawn_kind, _, drawn_nets, drawn_width, drawn_length = drawn[index]
            if index in claimed:
                problems.append(f"{path}: the transistor at ({x:g}, {y:g}) nm is {claimed[index]}'s already")
            elif drawn_kind != kind or abs(drawn_length - length) > 1e-6:
                problems.append(f"{path}: a {kind} of l={length:g} named on a drawn {drawn_kind} of l={drawn_length:g}")
            else:
                claimed[index] = path
                widths.append(drawn_width)
                pairs.append((path, (drain, gate, source), drawn_nets))
        if len(widths) == len(points) and abs(sum(widths) - width) > 1e-6:
            problems.append(f"{path}: w={width:g} in the netlist, drawn as {' + '.join(f'{w:g}' for w in widths)}")
    problems += [f"drawn {kind} at {place} has no name" for index, (kind, place, *_) in enumerate(drawn)
                 if index not in claimed]

    forward, backward = {}, {}

    def bind(path, net, drawn_net):
        if (net in ports or not drawn_net.startswith("$")) and net != drawn_net:
            problems.append(f"{path}: net {net} is drawn on {drawn_net}")
        bound, carried = forward.setdefault(net, drawn_net), backward.setdefault(drawn_net, net)
        if (bound, carried) != (drawn_net, net):
            problems.append(f"{path}: net {net} on drawn {drawn_net}, where the others put {net} on {bound} "
                            f"and {carried} on {drawn_net}")

    # Gates first, then drains and sources either way round, each as soon as a net already bound fixes it
    for path, (_, gate, _), (_, drawn_gate, _) in pairs:
        bind(path, gate, drawn_gate)
    pending = [(path, (drain, source), (nets[0], nets[2])) for path, (drain, _, source), nets in pairs]
    while pending:
        waiting = []
        for path, (a, b), (da, db_) in pending:
            straight = forward.get(a) == da or forward.get(b) == db_ or backward.get(da) == a or backward.get(db_) == b
            crossed = forward.get(a) == db_ or forward.get(b) == da or backward.get(da) == b or backward.get(db_) == a
            known = a in forward or b in forward or da in backward or db_ in backward
            if crossed and not straight:
                bind(path, a, db_)
                bind(path, b, da)
            elif straight or known:
                bind(path, a, da)
                bind(path, b, db_)
            else:
                waiting.append((path, (a, b), (da, db_)))
        if len(waiting) == len(pending):
            path, (a, b), (da, db_) = waiting.pop(0)
            bind(path, a, da)
            bind(path, b, db_)
        pending = waiting
    return problems


def renamed(text, subcircuit, names):
    """The netlist with devices of one subcircuit renamed."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            inside = words[1] == subcircuit
        if inside and words and words[0] in names:
            line = names[words[0]] + line[len(words[0]):]
        lines.append(line)
    return "\n".join(lines)


def report(problems, limit=8):
    return "\n".join(problems[:limit]) + (f"\n... and {len(problems) - limit} more" if len(problems) > limit else "")


def test_design_block_names_every_transistor_near_its_gate(design, kit):
    config, tiler, layout = design
    start = time.monotonic()
    centres = tiler.device_centres()
    expected = block_transistors(config, kit)
    print(f"  {len(centres)} centres for {len(expected)} transistors of the macro netlist under Xarray/ and Xsense*/")
    assert len(expected) == config.rows * config.columns + 2 * config.columns + config.bits + 22 * config.bits
    assert sorted(path for path, _, _ in centres) == sorted(transistor.path for transistor in expected)

    # Every open bitcell still holds its transistor
    open_cells = {f"Xarray/Xr{row}c{column}/X0" for row in range(config.rows) for column in range(config.columns)
                  if not config.programmed(row, column)}
    print(f"  {len(open_cells)} open bitcells among them")
    assert open_cells and open_cells <= {path for path, _, _ in centres}

    problems = check_centres(centres, expected, layout, tiler.top.cell)
    print(f"  check_centres: {len(problems)} problems in {time.monotonic() - start:.2f} s")
    assert problems == [], report(problems)


def test_array_alone_names_its_transistors_in_its_own_frame(design, kit):
    config, _, _ = design
    array = Tiler(config, kit)
    layout = array.build()
    centres = [(f"Xarray/{path}", x, y) for path, x, y in array.device_centres()]
    expected = [transistor for transistor in block_transistors(config, kit) if transistor.path.startswith("Xarray/")]
    problems = check_centres(centres, expected, layout, array.top.cell)
    print(f"  {len(centres)} array centres, {len(problems)} problems")
    assert problems == [], report(problems)


@pytest.mark.parametrize("label", ["design", *OTHERS])
def test_centres_lie_inside_their_gates(design, kit, label):
    config, tiler, layout = design if label == "design" else drawn(OTHERS[label](), kit)
    expected = block_transistors(config, kit)
    fingers = tiler.device_fingers()
    fingered = [path for path, points in fingers if len(points) > 1]
    print(f"  {label}: {len(fingers)} devices, {len(fingered)} of them fingered")

    # The Q pfet of each slice, and the output precharges when wider than one slot
    slots = round(config.sizes["w_precharge_out"] / 0.42)
    assert len(fingered) == config.bits * (2 if slots > 1 else 1)
    assert all(len(points) == slots for path, points in fingers if path.startswith("Xarray/Xpo"))

    # Single-finger devices at no reach, every finger inside its gate, fingered devices within their span
    centres = tiler.device_centres()
    problems = check_centres(centres, expected, layout, tiler.top.cell)
    problems += single_finger_problems(centres, fingers, expected, layout, tiler.top.cell)
    problems += inside_problems(fingers, expected, layout, tiler.top.cell)
    assert problems == [], report(problems)


@pytest.mark.parametrize("label", ["design", *OTHERS])
def test_each_name_is_on_its_netlist_devices_nets(design, kit, label):
    config, tiler, layout = design if label == "design" else drawn(OTHERS[label](), kit)
    start = time.monotonic()
    expected, ports = netlist_devices(column_netlist(config, kit), tiler.name)
    drawn_devices = extracted_devices(layout, tiler.top.cell)
    problems = pairing_problems(tiler.device_fingers(), expected, ports, drawn_devices)
    print(f"  {label}: {len(drawn_devices)} drawn transistors against {len(expected)} in the netlist, "
          f"{len(problems)} problems in {time.monotonic() - start:.2f} s")
    assert problems == [], report(problems)

    # The block's netlist and the macro's hold the same paths
    assert set(expected) == {transistor.path for transistor in block_transistors(config, kit)}


# An open bitcell's drain has no contact, so no net ties it to its column; only its place does
def test_array_devices_in_their_own_columns(design):
    config, tiler, _ = design
    plan = tiler.plan
    places = {path: x for path, x, _ in tiler.device_centres()}
    for row in range(config.rows):
        for column in range(config.columns):
            x = places[f"Xarray/Xr{row}c{column}/X0"] * 1000
            assert plan.column_x(column) < x < plan.column_x(column) + plan.pitch.column, (row, column)
    for column in range(config.columns):
        x = places[f"Xarray/Xpc{column}/X0"] * 1000
        assert plan.column_x(column) < x < plan.column_x(column) + plan.pitch.column, column
    for bit in range(config.bits):
        for select in range(4):
            column = 4 * bit + select
            x = places[f"Xarray/Xmux{bit}/X{select}"] * 1000
            assert plan.column_x(column) < x < plan.column_x(column) + plan.pitch.column, (bit, select)


# Wrong lists built from the right one
def test_wrong_lists_are_reported(design, kit):
    config, tiler, layout = design
    cell = tiler.top.cell
    expected = block_transistors(config, kit)
    centres = tiler.device_centres()
    fingers = tiler.device_fingers()
    index = {path: number for number, (path, _, _) in enumerate(centres)}
    pitch = tiler.plan.pitch

    def changed(path, dx_nm=0, dy_nm=0, rename=None):
        wrong = list(centres)
        _, x, y = wrong[index[path]]
        wrong[index[path]] = (rename or path, x + dx_nm / 1000, y + dy_nm / 1000)
        return wrong

    # A bitcell one row pitch up or down
    cell_path = "Xarray/Xr1c5/X0"
    for dy in (pitch.row, -pitch.row):
        problems = check_centres(changed(cell_path, dy_nm=dy), expected, layout, cell)
        print(f"  moved {dy:+d} nm: {problems}")
        assert len(problems) == 1 and problems[0].startswith(f"{cell_path} at ")

    # One column pitch across lands 185 nm from the neighbour's gate, inside the reach, so only the strict check sees it
    moved = [(path, tuple((x + pitch.column, y) for x, y in points)) if path == cell_path else (path, points)
             for path, points in fingers]
    assert check_centres(changed(cell_path, dx_nm=pitch.column), expected, layout, cell) == []
    problems = single_finger_problems(changed(cell_path, dx_nm=pitch.column), fingers, expected, layout, cell)
    problems += inside_problems(moved, expected, layout, cell)
    print(f"  moved one column: {problems}")
    assert len(problems) == 2 and all(problem.startswith(cell_path) for problem in problems)

    # A pfet's and an nfet's names swapped
    wrong = list(centres)
    first, second = index["Xsense2/X0"], index["Xsense2/X1"]
    (name_a, xa, ya), (name_b, xb, yb) = centres[first], centres[second]
    wrong[first], wrong[second] = (name_b, xa, ya), (name_a, xb, yb)
    problems = check_centres(wrong, expected, layout, cell)
    print(f"  swapped: {problems}")
    assert sorted(problem.split()[0] for problem in problems) == ["Xsense2/X0", "Xsense2/X1"]

    # A device left out, and one given twice
    missing = [centre for centre in centres if centre[0] != "Xsense7/X19"]
    assert check_centres(missing, expected, layout, cell) == ["Xsense7/X19 has no coordinate"]
    repeated = centres + [centres[index["Xarray/Xpo3/X0"]]]
    assert check_centres(repeated, expected, layout, cell) == ["Xarray/Xpo3/X0 has 2 coordinates"]

    # An unknown path
    problems = check_centres(changed("Xsense0/X5", rename="Xsense16/X5"), expected, layout, cell)
    assert sorted(problems) == ["Xsense0/X5 has no coordinate", "Xsense16/X5 is not a transistor of the netlist"]


def test_swaps_of_a_kind_break_the_pairing(design, kit):
    config, tiler, layout = design
    expected, ports = netlist_devices(column_netlist(config, kit), tiler.name)
    drawn_devices = extracted_devices(layout, tiler.top.cell)
    fingers = tiler.device_fingers()

    def swapped(first, second):
        names = {first: second, second: first}
        return [(names.get(path, path), points) for path, points in fingers]

    # Same kind and size, so only the nets tell them apart: the cross-coupled pfets, the two precharge pfets,
    # two programmed bitcells on one wordline, two mux pass gates, and a device moved one slice across
    row = 2
    first_column = next(column for column in range(config.columns) if config.programmed(row, column))
    second_column = next(column for column in range(first_column + 4, config.columns, 4)
                         if config.programmed(row, column))
    for first, second in (("Xsense4/X6", "Xsense4/X7"), ("Xsense4/X8", "Xsense4/X9"),
                          (f"Xarray/Xr{row}c{first_column}/X0", f"Xarray/Xr{row}c{second_column}/X0"),
                          ("Xarray/Xmux1/X0", "Xarray/Xmux1/X2"), ("Xsense4/X3", "Xsense5/X3")):
        problems = pairing_problems(swapped(first, second), expected, ports, drawn_devices)
        print(f"  {first} and {second} swapped: {len(problems)} problems, first {problems[:1]}")
        assert problems

    # The netlist side garbled: the slice's cross-coupled pfets written in the other order
    garbled = renamed(column_netlist(config, kit), "rom_sense", {"X6": "X7", "X7": "X6"})
    garbled_devices, _ = netlist_devices(garbled, tiler.name)
    assert garbled_devices["Xsense0/X6"] == expected["Xsense0/X7"]
    problems = pairing_problems(fingers, garbled_devices, ports, drawn_devices)
    print(f"  netlist with X6 and X7 swapped: {len(problems)} problems")
    assert problems


# Sizes just past the bounds, set after the configuration was checked, and a garbled size. The array's
# nm_sizes reads every size before the slice checks its own, so text fails there as a TypeError.
@pytest.mark.parametrize("key,value,error", [("w_sense", 2.105, DrawError), ("w_sense", 0.415, DrawError),
                                             ("w_q", 4.205, DrawError), ("w_precharge_out", 2.1, ValueError),
                                             ("w_sense", "0.42", TypeError)])
def test_no_centres_past_the_bounds(kit, key, value, error):
    config = config_for(16, 16)
    config.sizes[key] = value
    with pytest.raises(error):
        ColumnTiler(config, kit).device_centres()
    print(f"  {key} = {value!r} refused")


@pytest.mark.parametrize("key,value", [("w_sense", 2.105), ("w_precharge_out", 2.1), ("w_q", "wide")])
def test_configuration_refuses_the_same_sizes(key, value):
    with pytest.raises(ConfigError):
        config_for(16, 16, sizes={key: value})
