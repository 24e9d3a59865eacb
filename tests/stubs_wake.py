"""Stand-ins for rom16x16 with a reset net and a supply load, for the wake sequence benches"""

from stubs_more import fraction, pwl, with_inner


def wake_sequence_stub(rises, reset_falls, load=()):
    """Every Q low until it rises at rises[b] ns; RST high from 1 ns, falling over 50 ps at each
    time of reset_falls and rising 1 ns later but for the last; and a current from VDD to VSS
    that steps to each (time in ns, amperes) of load over 100 ps."""
    waveforms = {bit: [(time, 1)] for bit, time in rises.items()}

    # Drop RST at each release
    points = [(0, 0), (1, fraction(1))]
    for fall in reset_falls:
        points += [(fall, fraction(1)), (fall + 0.05, 0), (fall + 1, 0)]
        points += [(fall + 1.05, fraction(1))] if fall != reset_falls[-1] else []
    inner = [f"Vrst RST VSS {pwl(points)}"]

    # Draw the load current
    steps = [(0, 0)]
    for time, amperes in load:
        steps += [(time, steps[-1][1]), (time + 0.1, amperes)]
    inner.append(f"Iload VDD VSS {pwl(steps)}")
    return with_inner(waveforms, inner)
