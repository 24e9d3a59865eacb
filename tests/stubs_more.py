"""Stand-ins for rom16x16 with inner nets, for the energy, margin and wake benches"""

from stubs import PORTS, output_stub

# Reads of the energy bench: EN rises at 30 ns and 40 ns
ENERGY_READS = (30, 40)
ENERGY_END = 49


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


# The margin benches bisect each threshold 6 times over a bracket of 0.9 V at tt, so each threshold
# lands within 7.1 mV of the stand-in's; 8 mV covers it
MARGIN_TOLERANCE_MV = 8.0


def margin_case(thresholds=None, falling=None, steady=None):
    """Thresholds in volts, 0.9 V unless given; mux outputs at 0.3 V and 1.8 V unless given."""
    levels = {"threshold": [0.9] * 16, "falling": [0.3] * 16, "steady": [1.8] * 16}
    for name, given in (("threshold", thresholds), ("falling", falling), ("steady", steady)):
        for bit, volts in (given or {}).items():
            levels[name][bit] = volts
    return levels["threshold"], levels["falling"], levels["steady"]


SWITCHES = [".model closed_high sw vt=0.9 vh=0.05 ron=1k roff=1e12",
            ".model closed_low sw vt=-0.9 vh=0.05 ron=1k roff=1e12"]


def slice_stand_ins(thresholds, falling, steady, recovered, q, fire, supply):
    """Mux outputs and slices for the margin stubs: MO<b> at falling[b] volts through the first
    read and steady[b] through the second, through 1 Mohm; each slice's Q (q with {bit}) takes,
    while fire is high, a 1 if MO is below thresholds[b] from a 0 or recovered[b] from a 1."""
    lines = []
    for bit in range(16):
        # Drive the mux output: word 0 falls, word 15 settles
        points = ["0 0", "1n {vdd}"]
        for read, level in ((0, falling[bit]), (1, steady[bit])):
            start = f"tfirst+{read}*cycle"
            points += [f"{{{start}+0.5n}} {{vdd}}", f"{{{start}+1n}} {level:g}",
                       f"{{{start}+cycle-0.8n}} {level:g}", f"{{{start}+cycle-0.5n}} {{vdd}}"]
        lines += [f"Vmo{bit} mo{bit}_drive VSS pwl({' '.join(points)})", f"Rmo{bit} MO{bit} mo{bit}_drive 1meg"]

        # Latch the comparison while fire is high, and hold the state it started from in a copy
        # that does not load Q
        out = q.format(bit=bit)
        lines += [
            f"Bt{bit} t{bit} VSS V = v(MO{bit}) < ({thresholds[bit]:g} + ({recovered[bit]:g} - {thresholds[bit]:g})"
            f"*(v(p{bit}) > 0.9)) ? v({supply}) : 0",
            f"Sq{bit} {out} t{bit} {fire} VSS closed_high",
            f"Bc{bit} c{bit} VSS V = v({out})",
            f"Sp{bit} p{bit} c{bit} VSS {fire} closed_low",
            f"Cq{bit} {out} VSS 100f", f"Cp{bit} p{bit} VSS 100f",
            f"Rq{bit} {out} VSS 1e12", f"Rp{bit} p{bit} VSS 1e12",
        ]
    return lines


def margin_stub(thresholds, falling, steady, recovered=None, second=True):
    """Each slice's Q takes, while SAE is high, a 1 if MO is below its threshold in volts and a
    0 if above; the threshold is thresholds[b] from a 0 and recovered[b] from a 1, the state
    held when SAE rose. MO<b> is at falling[b] volts through the first read's SAE pulse and
    steady[b] through the second's, driven through 1 Mohm so that the bench's level sources
    win. SAE pulses 1.5 ns after each EN edge, and only once if second is false."""
    recovered = recovered or thresholds
    lines = [f".subckt rom16x16 {PORTS}", "Rvddi VDDI VDD 1"] + SWITCHES

    # Release the precharge 0.5 ns after each EN edge and pulse SAE 1 ns later
    lines.append("Vpchb PCHB VSS pulse(0 {vdd} {tfirst+0.5n} 50p 50p {cycle-1n} {cycle})")
    if second:
        lines.append("Vsae SAE VSS pulse(0 {vdd} {tfirst+1.5n} 50p 50p 0.4n {cycle})")
    else:
        lines.append("Vsae SAE VSS pwl(0 0 {tfirst+1.5n} 0 {tfirst+1.55n} {vdd} {tfirst+1.95n} {vdd} "
                     "{tfirst+2n} 0)")

    lines += slice_stand_ins(thresholds, falling, steady, recovered, "Q[{bit}]", "SAE", "VDD")
    lines += [".ends", ""]
    return "\n".join(lines)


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
