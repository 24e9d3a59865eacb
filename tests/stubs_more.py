"""Stand-ins for rom16x16 with inner nets, for the energy, margin and wake benches"""

from stubs import output_stub

# Reads of the energy bench: EN rises at 30 ns and 40 ns
ENERGY_READS = (30, 40)
ENERGY_END = 49

# SAE edges of the margin bench, one per read
SAE_EDGES = (21.5, 31.5)

# Width of the stand-in sense step, in volts
STEP = 1e-3


def pwl(points):
    return "pwl(" + " ".join(f"{time:g}n {level}" for time, level in points) + ")"


def fraction(value):
    return f"{{{value:g}*vdd}}"


def with_inner(waveforms, inner, cells=()):
    """output_stub's Q sources with inner elements, and further subcircuits after it."""
    body = output_stub(waveforms).replace(".ends", "\n".join(inner) + "\n.ends")
    return body + "\n".join(cells) + ("\n" if cells else "")


def energy_stub(charges, decoded=(0, 0), idle=20e-6, rising=range(16), late=(), omit=()):
    """Supply current of idle plus a pulse of decoded[i] pC in the nanosecond before each EN
    and one of charges[i] pC after it; the Q bits in rising rise in the first read and fall
    in the second; the mux outputs and RBL dip in each read, and each (net, window end in ns,
    fraction of VDD) in late holds that net at that fraction at that window's end."""
    waveforms = {bit: [(ENERGY_READS[0] + 1.5, 1), (ENERGY_READS[1] + 1.5, 0)] for bit in rising}

    # Draw idle, plus each address change's charge over 0.5 ns and each read's over 1 ns
    points = [(0, idle)]
    for read, address, charge in zip(ENERGY_READS, decoded, charges):
        peak = idle + address * 2e-3
        points += [(read - 0.8, idle), (read - 0.7, peak), (read - 0.3, peak), (read - 0.2, idle)]
        peak = idle + charge * 1e-3
        points += [(read + 0.5, idle), (read + 0.6, peak), (read + 1.5, peak), (read + 1.6, idle)]
    inner = [f"Iread VDD VSS {pwl(points)}"]

    # Dip the precharged nets in each read and restore them
    for net in [f"MO{bit}" for bit in range(16)] + ["RBL"]:
        if net in omit:
            continue
        points = [(0, 0), (1, fraction(1))]
        for read in ENERGY_READS:
            end = read + 9
            level = next((held for name, time, held in late if (name, time) == (net, end)), 1)
            points += [(read + 0.5, fraction(1)), (read + 1, fraction(0.2)), (read + 2, fraction(0.2)),
                       (read + 3, fraction(level))]
            if level != 1 and end < ENERGY_END:
                points += [(end + 0.2, fraction(level)), (end + 0.4, fraction(1))]
        inner.append(f"V{net.lower()} {net} VSS {pwl(points)}")
    return with_inner(waveforms, inner)


def margin_stub(ratios, falling, steady, vddi_sae=1.8, sae_edges=SAE_EDGES):
    """Each slice's SN steps from VDDI to 0 as MO passes ratios[b] times VDDI; MO<b> is at
    falling[b] volts at the first SAE edge and steady[b] at the second, and VDDI is at
    vddi_sae at the first edge. MO and VDDI are driven through 1 Mohm so that the bench's
    1 ohm forces win."""
    inner = []

    # Pulse SAE once in each read
    points = [(0, 0)]
    for edge in sae_edges:
        points += [(edge, 0), (edge + 0.05, fraction(1)), (edge + 1, fraction(1)), (edge + 1.05, 0)]
    inner.append(f"Vsae SAE VSS {pwl(points)}")

    # Droop VDDI around the first SAE edge
    first = SAE_EDGES[0]
    points = [(0, 0), (1, fraction(1)), (first - 0.5, fraction(1)), (first - 0.3, vddi_sae),
              (first + 0.5, vddi_sae), (first + 0.7, fraction(1))]
    inner += [f"Vvddi vddi_drive VSS {pwl(points)}", "Rvddi VDDI vddi_drive 1meg"]

    # Drive the mux outputs: word 0 falls, word 15 settles
    for bit in range(16):
        points = [(0, 0), (1, fraction(1)), (20.5, fraction(1)), (21, falling[bit]), (22.5, falling[bit]),
                  (23.5, fraction(1)), (30.5, fraction(1)), (31, steady[bit])]
        inner += [f"Vmo{bit} mo{bit}_drive VSS {pwl(points)}", f"Rmo{bit} MO{bit} mo{bit}_drive 1meg"]
        inner.append(f"Xsense{bit} MO{bit} VDDI VSS rom_sense_stub ratio={ratios[bit]:g}")

    sense = [".subckt rom_sense_stub MO VDDI VSS ratio=0.5",
             f"Bsn SN VSS V = v(VDDI)*0.5*(1 - tanh((v(MO) - {{ratio}}*v(VDDI))/{STEP:g}))",
             ".ends"]
    return with_inner({}, inner, sense)


def wake_stub(rises, vddi_release=0.05, vddi=True, stray=(), after=()):
    """Every Q low until it rises at rises[b] ns, but the bits in stray pulse high from
    21 ns to 26 ns; each (bit, time, level) of after steps that bit again after its rise;
    VDDI falls after PD rises to vddi_release volts, held through PD's release at 45 ns."""
    waveforms = {bit: [(21, 1), (26, 0)] if bit in stray else [] for bit in range(16)}
    for bit, time in rises.items():
        waveforms[bit].append((time, 1))
    for bit, time, level in after:
        waveforms[bit].append((time, level))
    points = [(0, 0), (1, fraction(1)), (25.5, fraction(1)), (30, vddi_release), (45.5, vddi_release),
              (46.5, fraction(1))]
    inner = [f"Vvddi VDDI VSS {pwl(points)}"] if vddi else []
    return with_inner(waveforms, inner)
