# SAE time against replica cell count

Written by doc/studies/replica_sweep.py at commit 1ed4d42, with `taskset -c 0 python3 doc/studies/replica_sweep.py --workers 1`.

Each run is the margin bench (benches/margin.sp, time step 20p) on the macro's schematic, without
mismatch, with the replica column drawn with the given number of contacted cells and the configured
pull-down cells on the replica wordline. The design has 48 contacted cells and the quarter replica
12. Every time comes from the bench's first read (word 0, every mux output falls), and SAE and
the slowest crossing are timed from EN at 50%. The slowest crossing is the last time that a mux
output falls through its own slice's threshold from the first read's state (threshold_a of the same
run). Lead is the slowest crossing less SAE, so a positive lead means that SAE fires before the slowest
crossing. T_rbl runs from the replica wordline's 50% rise to the detector output's 50% rise, the chain
from that detector edge to SAE's 50% rise, and the data path from the replica wordline's 50% rise to the
slowest crossing. Chain lead is the data path less the chain. The margin is the bench's sense_margin_mv.

| Corner | Replica cells | SAE (ns) | Slowest crossing (ns) | Lead (ps) | T_rbl (ps) | Chain (ps) | Data path (ps) | Chain lead (ps) | Margin (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 12 | 1.232 | 1.196 | -35 | 91 | 100 | 156 | 56 | 448 |
| tt | 24 | 1.257 | 1.195 | -63 | 115 | 101 | 154 | 53 | 599 |
| tt | 36 | 1.278 | 1.194 | -85 | 136 | 102 | 153 | 51 | 669 |
| tt | 48 | 1.297 | 1.193 | -104 | 154 | 103 | 152 | 50 | 712 |
| ss_hot | 12 | 1.738 | 1.698 | -40 | 167 | 145 | 272 | 127 | 331 |
| ss_hot | 24 | 1.778 | 1.696 | -81 | 204 | 147 | 270 | 123 | 515 |
| ss_hot | 36 | 1.809 | 1.694 | -115 | 234 | 149 | 268 | 119 | 608 |
| ss_hot | 48 | 1.837 | 1.693 | -144 | 261 | 149 | 266 | 117 | 663 |
| ff_cold | 12 | 0.912 | 0.885 | -27 | 43 | 74 | 90 | 16 | 505 |
| ff_cold | 24 | 0.929 | 0.884 | -45 | 60 | 75 | 90 | 15 | 647 |
| ff_cold | 36 | 0.943 | 0.884 | -60 | 74 | 75 | 89 | 14 | 724 |
| ff_cold | 48 | 0.957 | 0.883 | -73 | 87 | 76 | 89 | 13 | 769 |

## Review conditions

The design review asks, at every corner, that T_rbl be at least 4/3 of the lead that SAE needs after the slowest crossing, and that the chain lead the data path by at least T_rbl/4. The needed lead is taken here as the time by which the 48-cell design fires SAE after the slowest crossing (the negated lead). Note that the chain lead equals the lead plus T_rbl, so on one run the two conditions are the same inequality. At tt, T_rbl is 154 ps against 4/3 of the needed 104 ps (138 ps), so the first condition holds, and the chain leads the data path by 50 ps against T_rbl/4 of 38 ps, so the second holds. The quarter replica's T_rbl is 91 ps, 41% below the design's rather than the 75% that both conditions assume, and it fires SAE 35 ps after the slowest crossing. At ss_hot, T_rbl is 261 ps against 4/3 of the needed 144 ps (192 ps), so the first condition holds, and the chain leads the data path by 117 ps against T_rbl/4 of 65 ps, so the second holds. The quarter replica's T_rbl is 167 ps, 36% below the design's rather than the 75% that both conditions assume, and it fires SAE 40 ps after the slowest crossing. At ff_cold, T_rbl is 87 ps against 4/3 of the needed 73 ps (98 ps), so the first condition does not hold, and the chain leads the data path by 13 ps against T_rbl/4 of 22 ps, so the second does not hold. The quarter replica's T_rbl is 43 ps, 51% below the design's rather than the 75% that both conditions assume, and it fires SAE 27 ps after the slowest crossing. The quarter replica fires SAE after the slowest crossing at tt, ss_hot, ff_cold, so a fault test that relies on an early SAE would not catch it there.

The sweep of 12 runs took 18 minutes on 1 worker, one core each.
