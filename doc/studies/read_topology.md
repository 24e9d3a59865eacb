# Read path topology on the mixed view

Written by `python3 doc/studies/read_topology.py --workers 6` at commit 0cf3cc6, 159 runs on 6 workers, one core each, in 47 minutes.
This report was written again from that run's record by `python3 doc/studies/read_topology.py --from-json` at commit 8d92f9e; no run was repeated.

The mixed view (ocaromsizer/rom/mixed.py) is the macro's schematic with the extracted netlist of
rom16x16_column, written by `signoff extract`, in place of the array, precharge, mux and sense slices.
Each candidate is a netlist change to a study copy of that view (doc/studies/topology/candidates.py).
Where a candidate changes the column block, the nets it changes carry wiring estimated from the
extracted capacitance, as the notes under the first table say. The decoder, control and header stay
schematics without wiring, as the mixed view defines them. The replica has no layout either, but in every
view except 'mixed' its bitline and any dummy wordline carry wiring estimated the same way, because
without it the replica fires SAE before the extracted mux outputs have fallen.

## Check of the mixed view

The energy bench at tt gives 2.654 pJ on the mixed view and 1.920 pJ on the macro's schematic. The column block's own energy bench (benches/column_energy.sp) at tt gives 0.953 pJ from VDDI on its schematic and 1.389 pJ on its extracted netlist, and its four driven lines add +0.044 pJ (wordline), +0.062 pJ (column select), +0.197 pJ (precharge gate line), +0.059 pJ (SAE), so extraction adds 0.799 pJ in all. The schematic's read with that increase is 2.719 pJ, and the mixed view's figure is -2.4% from it, within the 10% that the check allows.

The view 'own_slice' puts the design's own slice, flattened from its schematic, in place of the extracted slices with the same wiring estimate as the slice candidate. It reads at 2.752 pJ against 2.713 pJ for the view 'present' (+1.5%), which shows how far the estimate for a changed slice can be trusted.

## Read energy by part

The energy bench's read of word 0 after word 15 at tt, on the CI image, in pJ. The full row is the same view with every cell of row 0 programmed.

| Part | mixed | present | own_slice | divided | replica | slice | control | replica_slice_control | all | all_two_cells |
|---|---|---|---|---|---|---|---|---|---|---|
| Q drivers' own load and crossover | 0.104 | 0.104 | 0.121 | 0.104 | 0.105 | 0.122 | 0.104 | 0.123 | 0.123 | 0.123 |
| bitlines and sense inputs | 0.556 | 0.553 | 0.554 | 0.421 | 0.556 | 0.514 | 0.546 | 0.511 | 0.379 | 0.379 |
| wordline | 0.151 | 0.160 | 0.160 | 0.146 | 0.173 | 0.162 | 0.162 | 0.177 | 0.165 | 0.163 |
| precharge gate line | 0.351 | 0.350 | 0.350 | 0.324 | 0.350 | 0.352 | 0.365 | 0.364 | 0.337 | 0.337 |
| column select | 0.092 | 0.096 | 0.096 | 0.091 | 0.097 | 0.097 | 0.097 | 0.099 | 0.095 | 0.096 |
| SAE and latch clocks | 0.118 | 0.119 | 0.119 | 0.139 | 0.122 | 0.127 | 0.123 | 0.132 | 0.152 | 0.152 |
| sense amplifiers and latches | 0.667 | 0.647 | 0.669 | 0.667 | 0.650 | 0.473 | 0.654 | 0.488 | 0.493 | 0.493 |
| decoder, replica and control | 0.611 | 0.677 | 0.677 | 0.686 | 0.502 | 0.685 | 0.578 | 0.406 | 0.439 | 0.437 |
| read_pj (the specification's row) | 2.654 | 2.713 | 2.752 | 2.584 | 2.560 | 2.539 | 2.635 | 2.306 | 2.189 | 2.187 |
| read_total_pj (the loads included) | 3.691 | 3.750 | 3.789 | 3.620 | 3.597 | 3.576 | 3.671 | 3.343 | 3.226 | 3.223 |
| read_pj, row 0 fully programmed | 2.801 | 2.850 | 2.889 | 2.584 | 2.701 | 2.677 | 2.767 | 2.444 | 2.189 | 2.187 |

| View | What it is | Wiring estimates |
|---|---|---|
| mixed | The mixed view itself, without wiring on the replica | none, the mixed view itself |
| present | The present design, its replica wired | the replica bitline carries 8.9 fF (42.4 um at 0.209 fF/um), and the dummy wordline 14.2 fF, as an extracted wordline does |
| own_slice | The present slice, flattened from its schematic with estimated wiring | the study slice replaces 368 extracted devices; 0.0 fF of wiring on nodes it no longer has is dropped, and each of its 0 new nodes carries 0.76 fF, the mean of the extracted slice's inner nodes; the replica bitline carries 8.9 fF (42.4 um at 0.209 fF/um), and the dummy wordline 14.2 fF, as an extracted wordline does |
| divided | Divided wordlines, precharge split by column group | each local wordline carries the whole extracted wiring of its row's wordline, and each group's precharge line a third of PCHB's; the replica's dummy path copies the divided decoder's two levels, and its dummy local wordline carries 16 gates and 14.2 fF of estimated wiring; the replica bitline carries 8.9 fF (42.4 um at 0.209 fF/um) |
| replica | Replica cells on the real wordlines | each wordline that carries replica cells runs 8.28 um further over the replica column, at 0.285 fF/um; the replica bitline carries 8.9 fF (42.4 um at 0.209 fF/um) |
| slice | A slice with fewer switching nodes | the study slice replaces 368 extracted devices; 18.5 fF of wiring on nodes it no longer has is dropped, and each of its 0 new nodes carries 0.76 fF, the mean of the extracted slice's inner nodes; the replica bitline carries 8.9 fF (42.4 um at 0.209 fF/um), and the dummy wordline 14.2 fF, as an extracted wordline does |
| control | A control with fewer gates switching on every read | the study control replaces the design's; the replica bitline carries 8.9 fF (42.4 um at 0.209 fF/um), and the dummy wordline 14.2 fF, as an extracted wordline does |
| replica_slice_control | Replica cells on the wordlines, lean slice, lean control | each wordline that carries replica cells runs 8.28 um further over the replica column, at 0.285 fF/um; the study slice replaces 368 extracted devices; 18.5 fF of wiring on nodes it no longer has is dropped, and each of its 0 new nodes carries 0.76 fF, the mean of the extracted slice's inner nodes; the study control replaces the design's; the replica bitline carries 8.9 fF (42.4 um at 0.209 fF/um) |
| all | All four candidates | each local wordline carries the whole extracted wiring of its row's wordline, and each group's precharge line a third of PCHB's; each wordline that carries replica cells runs 8.28 um further over the replica column, at 0.285 fF/um; the study slice replaces 368 extracted devices; 19.9 fF of wiring on nodes it no longer has is dropped, and each of its 0 new nodes carries 0.76 fF, the mean of the extracted slice's inner nodes; the study control replaces the design's; the replica bitline carries 8.9 fF (42.4 um at 0.209 fF/um) |
| all_two_cells | All four candidates, two replica cells on each wordline | each local wordline carries the whole extracted wiring of its row's wordline, and each group's precharge line a third of PCHB's; each wordline that carries replica cells runs 8.28 um further over the replica column, at 0.285 fF/um; the study slice replaces 368 extracted devices; 19.9 fF of wiring on nodes it no longer has is dropped, and each of its 0 new nodes carries 0.76 fF, the mean of the extracted slice's inner nodes; the study control replaces the design's; the replica bitline carries 8.9 fF (42.4 um at 0.209 fF/um) |

## Other rows

Margins are over seeds 1 to 4 of the kit's mismatch models (mean, sigma, least), in mV. The margin bench runs with every cycle lengthened ({slow ? 6.5n : fast ? 3.5n : 4.5n} at ss, ff and tt) and the bottom of its bracket at 0.1 of the supply, because on these views a read takes longer and the thresholds lie lower than on the schematic. The limits are the specification's: access 4 ns, wake 10 ns, leakage 10 nA, pattern errors 0, and a mean margin of 50 mV. The view 'mixed' runs the energy bench only.

| View | Access at ss_hot (ns) | Pattern errors at tt | Wake at ss_hot (ns) | Leakage at tt (nA) | Margin at tt | Margin at ss_hot | Rows missed |
|---|---|---|---|---|---|---|---|
| present | 3.425 | 0 | 3.671 | 0.956 | 187.1, 324.3, -156.5 | -0.3, 375.2, -355.5 | margin mean at ss_hot |
| own_slice | 3.458 | 0 | 3.663 | 0.956 | 320.4, 162.0, 120.9 | 176.3, 175.6, -45.6 | none |
| divided | 3.379 | 0 | 3.584 | 0.956 | 44.1, 66.7, -46.6 | failed | margin mean at tt, margin mean at ss_hot (no figure) |
| replica | 3.438 | 0 | 3.696 | 0.956 | 469.1, 137.3, 271.3 | 290.7, 161.6, 54.8 | none |
| slice | 3.624 | 0 | 4.142 | 0.956 | 659.6, 94.2, 538.1 | 516.4, 107.8, 359.8 | none |
| control | 3.073 | 0 | 3.490 | 0.939 | 246.8, 303.1, -100.5 | 84.1, 344.7, -310.9 | none |
| replica_slice_control | 3.260 | 0 | 4.022 | 0.939 | 741.6, 8.9, 728.8 | 580.9, 21.7, 564.9 | none |
| all | 3.317 | 0 | 4.005 | 0.939 | 753.4, 61.5, 665.0 | 623.6, 170.1, 370.9 | none |
| all_two_cells | 3.383 | 0 | 4.067 | 0.939 | 806.5, 28.3, 771.9 | 714.9, 23.4, 694.9 | none |

## Replica timing

The margin bench's first read (word 0) without mismatch, on the view and on its quarter replica (a quarter of the replica bitline's drains, the same pull-down cells on the lines read). T_rbl runs from the wordline that carries the replica cells at 50% to the detector's 50% rise, the chain from there to SAE's 50% rise, and the data path from that wordline to the slowest mux output's crossing of its own threshold. Lead is that crossing less SAE, so a positive lead fires SAE before the slowest crossing. The architecture asks T_rbl of at least 4/3 of the lead that SAE needs and a chain lead over the data path of at least T_rbl/4, in ps.

| View | Corner | T_rbl | Chain | Data path | Chain lead | Lead | T_rbl at least 4/3 of the need | Chain lead at least T_rbl/4 | Quarter's T_rbl | Quarter's lead |
|---|---|---|---|---|---|---|---|---|---|---|
| present | tt | 211 | 143 | 248 | 105 | -106 | yes | yes | 115 | 2 |
| present | ss_hot | 351 | 202 | 416 | 215 | -136 | yes | yes | 211 | 27 |
| present | ff_cold | 123 | 106 | 155 | 49 | -74 | yes | yes | 54 | -1 |
| replica | tt | 243 | 144 | 254 | 110 | -133 | yes | yes | 127 | -3 |
| replica | ss_hot | 389 | 203 | 429 | 226 | -163 | yes | yes | 223 | 28 |
| replica | ff_cold | 129 | 107 | 138 | 31 | -98 | no | no | 46 | -7 |
| replica_slice_control | tt | 242 | 143 | 223 | 80 | -161 | yes | yes | 127 | -43 |
| replica_slice_control | ss_hot | 389 | 203 | 374 | 171 | -218 | yes | yes | 222 | -48 |
| replica_slice_control | ff_cold | 127 | 109 | 116 | 8 | -119 | no | no | 44 | -34 |
| all | tt | 203 | 157 | 204 | 47 | -156 | no | no | 110 | -59 |
| all | ss_hot | 324 | 220 | 341 | 122 | -203 | yes | yes | 188 | -64 |
| all | ff_cold | 123 | 121 | 126 | 5 | -118 | no | no | 58 | -52 |
| all_two_cells | tt | 249 | 157 | 203 | 46 | -203 | no | no | 137 | -89 |
| all_two_cells | ss_hot | 391 | 220 | 340 | 119 | -272 | yes | yes | 225 | -106 |
| all_two_cells | ff_cold | 156 | 119 | 125 | 6 | -150 | no | no | 76 | -72 |

## Ranking

Each view is ranked by the worse of its two reads, the CI image's row 0 and row 0 fully programmed, because the signed-off read energy is the worst over the row's contents.

Of the views that meet every other row run here, the three lowest are all_two_cells (2.187 pJ), all (2.189 pJ), replica_slice_control (2.444 pJ). None reaches the 1.75 pJ that the architecture holds the mixed view to.

Views that miss a row run here: divided (margin mean at tt, margin mean at ss_hot (no figure)); present (margin mean at ss_hot).
