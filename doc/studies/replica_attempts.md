# Attempts at a replica whose quarter fires SAE before the slowest crossing

Written by doc/studies/replica_attempts.py at commit 7330f6e, with `python3 doc/studies/replica_attempts.py --workers 3`.

Each attempt changes device widths in a copy of the macro's netlist. The lead is the time by which SAE
comes before the slowest mux output of word 0 falls through a nominal threshold of its corner (0.745 V
at tt, 0.715 V at ss_hot, 0.79 V at ff_cold, from the margin bench without mismatch), so a positive lead
with 12 replica cells is what the architecture asks of a quarter replica, and the lead with 48 cells is
the design's own.

| Attempt | Change | Corner | Lead, 12 cells (ps) | Lead, 48 cells (ps) |
|---|---|---|---|---|
| design | the committed design | tt | -14.0 | -57.1 |
| design | the committed design | ss_hot | -6.8 | -71.3 |
| design | the committed design | ff_cold | -10.7 | -40.9 |
| 1 | sense latch foot 0.84 to 0.42 um, which halves the SAE load | tt | 5.2 | -38.1 |
| 1 | sense latch foot 0.84 to 0.42 um, which halves the SAE load | ss_hot | 17.2 | -47.1 |
| 1 | sense latch foot 0.84 to 0.42 um, which halves the SAE load | ff_cold | 5.8 | -24.6 |
| 2 | attempt 1, with the replica detector's pfet 1.68 to 2.52 um | tt | 9.0 | -31.7 |
| 2 | attempt 1, with the replica detector's pfet 1.68 to 2.52 um | ss_hot | 22.1 | -38.4 |
| 2 | attempt 1, with the replica detector's pfet 1.68 to 2.52 um | ff_cold | 8.8 | -19.4 |
| 3 | attempt 2, with the SAE predriver nfets 0.84 to 1.68 um and the SAE driver pfet 2.52 to 5.04 um | tt | 38.9 | -3.1 |
| 3 | attempt 2, with the SAE predriver nfets 0.84 to 1.68 um and the SAE driver pfet 2.52 to 5.04 um | ss_hot | 68.6 | 5.2 |
| 3 | attempt 2, with the SAE predriver nfets 0.84 to 1.68 um and the SAE driver pfet 2.52 to 5.04 um | ff_cold | 30.5 | 1.3 |

The first attempt's 48-cell design, run through the margin bench with the kit's mismatch (seeds 1 to 16). The later attempts fire SAE earlier still, so their margins are expected to be lower; they were not drawn:

| Corner | Mean margin (mV) | Sigma (mV) | Least (mV) |
|---|---|---|---|
| tt | -1.9 | 192.4 | -508.7 |
| ss_hot | -87.3 | 164.1 | -523.9 |
| ff_cold | -82.9 | 209.2 | -611.9 |
