# SAE time against replica cell count

Written by doc/studies/replica_sweep.py at commit 036e346, with `python3 doc/studies/replica_sweep.py --workers 2`.

Each run reads word 0 (0xFFFF) with the margin bench on the macro's schematic, with the replica column
drawn with the given number of contacted cells (48 in the design) and the configured pull-down cells on the
replica wordline. SAE and the slowest crossing are timed from EN at 50%. The slowest crossing is the last
time that a mux output falls through its own slice's threshold, which the same run measures. Lead is the
crossing time less the SAE time, so a positive lead means that SAE fires before the slowest mux output has
crossed. The margin is the margin bench's figure, without mismatch.

| Corner | Replica cells | SAE (ns) | Slowest crossing (ns) | Lead (ps) | Margin (mV) |
|---|---|---|---|---|---|
| tt | 12 | 1.255 | 1.199 | -55 | 627 |
| tt | 24 | 1.280 | 1.200 | -80 | 689 |
| tt | 36 | 1.300 | 1.199 | -101 | 712 |
| tt | 48 | 1.318 | 1.199 | -119 | 728 |
| ss_hot | 12 | 1.769 | 1.702 | -67 | 509 |
| ss_hot | 24 | 1.808 | 1.702 | -106 | 620 |
| ss_hot | 36 | 1.838 | 1.702 | -136 | 660 |
| ss_hot | 48 | 1.865 | 1.701 | -165 | 687 |
| ff_cold | 12 | 0.932 | 0.889 | -43 | 679 |
| ff_cold | 24 | 0.948 | 0.889 | -59 | 736 |
| ff_cold | 36 | 0.961 | 0.889 | -72 | 757 |
| ff_cold | 48 | 0.973 | 0.888 | -85 | 771 |
