# SAE time against replica cell count

Written by doc/studies/replica_sweep.py at commit 4d24797, with `python3 doc/studies/replica_sweep.py --workers 3`.

Each run reads word 0 (0xFFFF) with the margin bench on the macro's schematic, with the replica column
drawn with the given number of contacted cells (48 in the design) and the configured pull-down cells on the
replica wordline. SAE and the slowest crossing are timed from EN at 50%. The slowest crossing is the last
time that a mux output falls through its own slice's threshold, which the same run measures. Lead is the
crossing time less the SAE time, so a positive lead means that SAE fires before the slowest mux output has
crossed. The margin is the margin bench's figure, without mismatch.

| Corner | Replica cells | SAE (ns) | Slowest crossing (ns) | Lead (ps) | Margin (mV) |
|---|---|---|---|---|---|
| tt | 12 | 1.176 | 1.131 | -45 | 636 |
| tt | 24 | 1.193 | 1.131 | -62 | 688 |
| tt | 36 | 1.206 | 1.131 | -74 | 700 |
| tt | 48 | 1.217 | 1.131 | -85 | 707 |
| ss_hot | 12 | 1.678 | 1.616 | -62 | 568 |
| ss_hot | 24 | 1.704 | 1.616 | -88 | 640 |
| ss_hot | 36 | 1.723 | 1.616 | -107 | 664 |
| ss_hot | 48 | 1.740 | 1.616 | -124 | 675 |
| ff_cold | 12 | 0.845 | 0.815 | -30 | 624 |
| ff_cold | 24 | 0.856 | 0.815 | -41 | 726 |
| ff_cold | 36 | 0.866 | 0.815 | -51 | 739 |
| ff_cold | 48 | 0.873 | 0.815 | -58 | 749 |
