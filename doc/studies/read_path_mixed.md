# The built read path on the mixed view

Written by `taskset -c 5,6,7 python3 doc/studies/read_path_mixed.py --workers 3` at commit 994f03d, 26 runs on 3 workers, one core each, in 13 minutes.

The mixed view (ocaromsizer/rom/mixed.py) is the macro's schematic with the extracted netlist of
rom16x16_column, written by `signoff extract`, in place of the array, precharge, mux and sense slices.
The decoder, control and header are schematics without wiring. The replica has no layout, so its
bitline and the local wordlines' run over its columns carry wiring estimated from the extraction:
the replica bitline carries 22.1 fF (88.7 um at 0.249 fF/um); each local wordline runs 8.28 um further over the replica's columns at 0.380 fF/um.

## Read energy by part

The energy bench's read of word 0 after word 15 at tt, in pJ, on the CI image and with every cell of
row 0 programmed.

| Part | CI image | Row 0 fully programmed |
|---|---|---|
| Q drivers' own load and crossover | 0.106 | 0.106 |
| bitlines and sense inputs | 0.449 | 0.449 |
| wordline | 0.132 | 0.132 |
| precharge gate line | 0.338 | 0.338 |
| column select | 0.096 | 0.096 |
| SAE and latch clocks | 0.131 | 0.131 |
| sense amplifiers and latches | 0.662 | 0.662 |
| decoder, replica and control | 0.481 | 0.481 |
| read_pj (the specification's row) | 2.400 | 2.400 |
| read_total_pj (the loads included) | 3.437 | 3.437 |

The read on the mixed view misses the 1.75 pJ that the architecture holds this view to, by 0.650 pJ.

## Other rows

Margins are over seeds 1 to 4 of the kit's mismatch models (mean, sigma, least), in mV. As in the study Read path topology on the mixed view, the margin bench runs with every cycle lengthened ({slow ? 6.5n : fast ? 3.5n : 4.5n} at ss, ff and tt) and the bottom of its bracket at 0.1 of the supply.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Access (ns) | 2.079 | 3.156 | 1.439 |
| Margin (mV) | 679.9, 11.3, 671.1 | 623.9, 12.8, 611.9 | 717.2, 17.1, 703.3 |

Pattern errors at tt: 0. Wake at ss_hot: 3.694 ns. Leakage at tt: 0.939 nA.

## Replica timing

The margin bench's first read (word 0) without mismatch, on the view and with a quarter replica (a quarter of the replica bitline's drains, the pull-down cells kept on WL0_0 and WL3_3). Times in ps, defined as in the study Replica cell counts against the replica rules.

| Corner | T_rbl | Chain | Data path | Chain lead | Lead | Chain lead at least T_rbl/4 | Quarter's T_rbl | Quarter's lead |
|---|---|---|---|---|---|---|---|---|
| tt | 297 | 150 | 225 | 75 | -222 | yes | 156 | -67 |
| ss_hot | 452 | 213 | 370 | 157 | -295 | yes | 246 | -63 |
| ff_cold | 198 | 114 | 145 | 31 | -167 | no | 98 | -58 |

## Attempts at the read energy

Written by `taskset -c 5,6,7 python3 doc/studies/read_path_mixed.py --workers 3 --attempts` at commit 994f03d, 15 runs on 3 workers, one core each, in 7 minutes. Each attempt is the view above with one change: the periphery's sizes are written into the macro's netlist by the netlister, and the slice without its sense inverter (doc/studies/topology/lean_sense.py) is flattened into the extracted column block, keeping the wiring of the nodes that it shares with the extracted slice. read_pj is at tt; the margin and the lead come from the margin bench's first read without mismatch.

| Attempt | Change | read_pj (pJ) | Saved (pJ) | Access at ss_hot (ns) | Margin tt / ss_hot / ff_cold (mV) | Lead tt / ss_hot / ff_cold (ps) | Chain lead at least T_rbl/4 |
|---|---|---|---|---|---|---|---|
| lower sizes | w_wordline 0.84 um, one replica cell on each local wordline, no load cell | 2.295 | 0.105 | 3.174 | 696.2 / 632.2 / 754.1 | -190 / -239 / -145 | tt, ss_hot |
| lean slice | the slice without its sense inverter, flattened into the extracted column block | 2.216 | 0.184 | 3.366 | 910.7 / 835.3 / 948.1 | -237 / -326 / -175 | ss_hot |
| both | the lower sizes and the slice without its sense inverter | 2.112 | 0.288 | 3.398 | 908.1 / 835.1 / 946.7 | -209 / -280 / -156 | tt, ss_hot |

The best attempt, both, reads at 2.112 pJ and misses the 1.75 pJ of this view by 0.362 pJ.

The view of the attempt lower sizes: the replica bitline carries 7.4 fF (29.6 um at 0.249 fF/um); each local wordline runs 2.76 um further over the replica's columns at 0.380 fF/um.

The view of the attempt lean slice: the study slice replaces 368 extracted devices; 18.5 fF of wiring on nodes it no longer has is dropped, and each of its 0 new nodes carries 0.76 fF, the mean of the extracted slice's inner nodes; the replica bitline carries 22.1 fF (88.7 um at 0.249 fF/um); each local wordline runs 8.28 um further over the replica's columns at 0.380 fF/um.

The view of the attempt both: the study slice replaces 368 extracted devices; 18.5 fF of wiring on nodes it no longer has is dropped, and each of its 0 new nodes carries 0.76 fF, the mean of the extracted slice's inner nodes; the replica bitline carries 7.4 fF (29.6 um at 0.249 fF/um); each local wordline runs 2.76 um further over the replica's columns at 0.380 fF/um.
