"""Switch-level evaluation of generated netlists in tests"""

from ocaromsizer.rom.flat import Device, flatten, subcircuits  # noqa: F401


def evaluate(devices, inputs, high=("VDD", "VDDI"), low=("VSS",), passes=50):
    """Switch-level values of static CMOS: every net joined to a supply by conducting devices."""
    values = {net: 1 for net in high} | {net: 0 for net in low} | dict(inputs)
    for _ in range(passes):
        parent = {}

        def find(net):
            parent.setdefault(net, net)
            while parent[net] != net:
                net = parent[net]
            return net

        for device in devices:
            gate = values.get(device.gate)
            if gate is None or gate != (device.kind == "nfet"):
                continue
            parent[find(device.drain)] = find(device.source)

        # Give each group the value of its driving nets
        driven = {}
        for net, value in list(values.items()):
            if net in high or net in low or net in inputs:
                driven.setdefault(find(net), set()).add(value)
        updated = dict(values)
        for net in list(parent):
            levels = driven.get(find(net))
            if levels and len(levels) == 1 and net not in inputs and net not in high and net not in low:
                updated[net] = next(iter(levels))
        if updated == values:
            return values
        values = updated
    raise RuntimeError("switch-level evaluation did not settle")
