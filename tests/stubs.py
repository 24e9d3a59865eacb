"""Stand-ins for rom16x16 made of sources, to test what the benches measure"""

PORTS = " ".join([f"A[{bit}]" for bit in range(4)] + ["EN", "PD"] + [f"Q[{bit}]" for bit in range(16)]
                 + ["VDD", "VSS"])


def output_stub(waveforms):
    """Each Q follows its own list of (time in ns, level 0 or 1) steps, 50 ps long, at VDD."""
    lines = [f".subckt rom16x16 {PORTS}"]
    for bit in range(16):
        points, level = ["0 0"], 0
        for time, value in waveforms.get(bit, []):
            if value != level:
                points += [f"{time:g}n {'{vdd}' if level else 0}", f"{time + 0.05:g}n {'{vdd}' if value else 0}"]
                level = value
        lines.append(f"Vq{bit} Q[{bit}] VSS pwl({' '.join(points)})")
    lines += [".ends", ""]
    return "\n".join(lines)


def supply_stub(ohms):
    return f".subckt rom16x16 {PORTS}\nRload VDD VSS {ohms:g}\nRinner VDDI VSS 1k\n.ends\n"
