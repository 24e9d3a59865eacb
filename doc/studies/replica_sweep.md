# SAE time against replica cell count

Written by doc/studies/replica_sweep.py at commit 7330f6e, with `python3 doc/studies/replica_sweep.py --workers 1`.

Each run reads word 0 (0xFFFF) with the margin bench on the macro's schematic, with the replica column
drawn with the given number of contacted cells (48 in the design) and the configured pull-down cells on the
replica wordline. SAE and the slowest crossing are timed from EN at 50%. The slowest crossing is the last
time that a mux output falls through its own slice's threshold, which the same run measures. Lead is the
crossing time less the SAE time, so a positive lead means that SAE fires before the slowest mux output has
crossed. The margin is the margin bench's figure, without mismatch.

| Corner | Replica cells | SAE (ns) | Slowest crossing (ns) | Lead (ps) | Margin (mV) |
|---|---|---|---|---|---|
| tt | 12 | 1.217 | 1.200 | -17 | 272 |
| tt | 24 | 1.233 | 1.200 | -34 | 484 |
| tt | 36 | 1.247 | 1.199 | -47 | 577 |
| tt | 48 | 1.258 | 1.200 | -59 | 637 |
| ss_hot | 12 | 1.712 | 1.703 | -9 | 93 |
| ss_hot | 24 | 1.738 | 1.702 | -36 | 323 |
| ss_hot | 36 | 1.758 | 1.702 | -56 | 457 |
| ss_hot | 48 | 1.775 | 1.702 | -73 | 535 |
| ff_cold | 12 | 0.903 | 0.889 | -14 | 293 |
| ff_cold | 24 | 0.914 | 0.889 | -25 | 525 |
| ff_cold | 36 | 0.924 | 0.889 | -35 | 614 |
| ff_cold | 48 | 0.933 | 0.889 | -44 | 688 |
