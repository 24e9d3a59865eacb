# Decision stage of the sense slice

Written by doc/studies/decision_stage.py at commit 3af8879, with `python3 doc/studies/decision_stage.py --workers 1`.

The slice decides in a regenerative pair at SAE's rising edge: the D side pulls down through the
sense node SN in series with DB's gate, the DB side through one long nfet on D's gate. The length of
that nfet sets the mux output level at which the slice changes its result. The design uses 1.5 um.
Each run is the margin bench on the macro's schematic without mismatch, with every slice's DB-side
nfet at the given length. The thresholds are the sixteen slices' levels from the first read's state,
and the margins are the bench's figures; at ss, 1.62 V, -40 C the bench's slow cycle is lengthened
as in the study Sense margin at ss, 1.62 V, -40 C. A run whose threshold lies outside the bench's bracket
(20% to 70% of the supply) gives no figure; its searches are counted instead.

| Corner | Length (um) | Thresholds (mV) | Word 0 margin (mV) | Word 15 margin (mV) |
|---|---|---|---|---|
| tt | 1 | 676 to 676 | 645.1 | 1080.2 |
| tt | 1.5 | 747 to 747 | 715.2 | 1066.2 |
| tt | 2 | outside the bracket (33 searches failed) | - | - |
| ss_hot | 1 | 634 to 634 | 577.2 | 906.8 |
| ss_hot | 1.5 | 710 to 710 | 653.2 | 894.1 |
| ss_hot | 2 | outside the bracket (33 searches failed) | - | - |
| ff_cold | 1 | 744 to 744 | 718.4 | 1224.4 |
| ff_cold | 1.5 | 790 to 790 | 764.4 | 1209.2 |
| ff_cold | 2 | 806 to 806 | 779.5 | 1101.1 |
| ss_cold | 1 | outside the bracket (16 searches failed) | - | - |
| ss_cold | 1.5 | 381 to 381 | 359.4 | 957.2 |
| ss_cold | 2 | 432 to 432 | 410.1 | 830.6 |

## Earlier attempts

Two other decision stages were tried before this one, in prototype runs whose scripts were not kept;
the figures below are as they were noted from those runs, at tt without mismatch, with the bench
stepping at 10 ps.

- A race of SN against SAE, each pulling one of two cross-coupled nodes down: the bench gave word 0
  735 mV where a series source at the input flipped the bit at 331 mV, because SN still moved the
  race after SAE's edge.
- A StrongARM pair with the mux output itself on the input nfet's gate: word 0 agreed (982 against
  974 mV), but word 15 gave about 800 mV against 611 mV and, with SAE forced 30 ps after the
  slowest crossing, 583 against 946 mV, since SAE's edge kicks the floating mux output by about
  150 mV through the input gate.

The SN-input pair keeps the kick off the mux output behind the sense inverter.
