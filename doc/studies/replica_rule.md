# Replica cell counts against the replica rules

Written by doc/studies/replica_rule.py at commit 994f03d, with `taskset -c 2,3,4 python3 doc/studies/replica_rule.py --workers 3`.

Each run is the margin bench (benches/margin.sp) on the macro's schematic without mismatch, with the given
number of pull-down cells on every local wordline and load cells (gates on VSS) on the replica bitline.
Every time comes from the bench's first read (word 0, on WL0_0, every mux output falls), from EN at 50%.
T_rbl runs from WL0_0's 50% rise to the detector output's 50% rise, the chain from there to SAE's 50% rise,
and the data path from WL0_0's 50% rise to the last mux output's crossing of its own slice's threshold.
Lead is that crossing less SAE, so a positive lead fires SAE before the slowest crossing, and the chain
lead is the data path less the chain. The replica rules ask T_rbl of at least 4/3 of the time that SAE
needs after the slowest crossing and a chain lead of at least T_rbl/4; on one run both are the same
inequality, since the needed time is T_rbl less the chain lead. The quarter replica keeps a quarter of the
replica bitline's drains, with the pull-down cells only on WL0_0 and WL3_3, the lines that the bench reads.
The margin is the bench's sense_margin_mv without mismatch.

| Cells on each line | Load cells | Corner | SAE (ns) | Lead (ps) | T_rbl (ps) | Chain (ps) | Data path (ps) | Chain lead (ps) | Rule holds | Margin (mV) | Quarter's T_rbl (ps) | Quarter's lead (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 16 | tt | 1.042 | -161 | 167 | 101 | 107 | 6 | no | 772 | 105 | -97 |
| 1 | 16 | ss_hot | 1.533 | -233 | 261 | 150 | 179 | 28 | no | 743 | 161 | -127 |
| 1 | 16 | ff_cold | 0.746 | -117 | 111 | 75 | 69 | -6 | no | 803 | 70 | -77 |
| 2 | 16 | tt | 1.018 | -134 | 140 | 102 | 108 | 6 | no | 754 | 85 | -77 |
| 2 | 16 | ss_hot | 1.491 | -186 | 218 | 149 | 181 | 32 | no | 720 | 132 | -92 |
| 2 | 16 | ff_cold | 0.729 | -98 | 92 | 76 | 70 | -6 | no | 802 | 58 | -62 |
| 3 | 16 | tt | 1.011 | -123 | 130 | 102 | 109 | 7 | no | 751 | 78 | -66 |
| 3 | 16 | ss_hot | 1.479 | -169 | 203 | 150 | 184 | 34 | no | 701 | 122 | -79 |
| 3 | 16 | ff_cold | 0.724 | -91 | 87 | 74 | 70 | -4 | no | 801 | 53 | -57 |
| 4 | 16 | tt | 1.009 | -117 | 127 | 102 | 111 | 9 | no | 749 | 74 | -60 |
| 4 | 16 | ss_hot | 1.474 | -161 | 197 | 149 | 186 | 36 | no | 696 | 118 | -70 |
| 4 | 16 | ff_cold | 0.723 | -89 | 84 | 74 | 69 | -5 | no | 800 | 49 | -54 |
| 2 | 0 | tt | 0.997 | -112 | 119 | 102 | 108 | 6 | no | 747 | 77 | -67 |
| 2 | 0 | ss_hot | 1.455 | -149 | 183 | 149 | 183 | 34 | no | 688 | 120 | -78 |
| 2 | 0 | ff_cold | 0.716 | -85 | 80 | 75 | 70 | -6 | no | 801 | 53 | -57 |
| 2 | 32 | tt | 1.037 | -152 | 159 | 101 | 108 | 7 | no | 757 | 94 | -86 |
| 2 | 32 | ss_hot | 1.523 | -219 | 250 | 150 | 181 | 31 | no | 728 | 144 | -106 |
| 2 | 32 | ff_cold | 0.742 | -111 | 106 | 75 | 70 | -5 | no | 801 | 62 | -66 |

The 36 runs took 12 minutes on 3 workers, one core each.
