# Column block after extraction

Written by `python doc/studies/column_extraction.py` at commit ad7be42, with signoff 1.6c.
The script runs `signoff sim signoff/rom16x16.toml column_margin column_energy` on the schematic (`--schematic`) and on the
extracted netlist of rom16x16_column, at the three corners, with 16 mismatch samples for the margin. The benches
drive the wordlines, column selects, precharge, SAE, RST and CLAMP from sources timed as the macro's
schematic times them at each corner, so the decoder, replica and control are not in these figures.

| Row | Corner | Schematic | Extracted | Change |
|---|---|---|---|---|
| column_sense_margin_mean_tt | tt | 737.5 | 668.1 | -9.4% |
| column_sense_margin_mean_ss_hot | ss_hot | 707.6 | 624.3 | -11.8% |
| column_sense_margin_mean_ff_cold | ff_cold | 767.9 | 528.8 | -31.1% |
| column_sense_margin_sigma_tt | tt | 21.58 | 25.93 | +20.1% |
| column_sense_margin_sigma_ss_hot | ss_hot | 20.55 | 28.92 | +40.7% |
| column_sense_margin_sigma_ff_cold | ff_cold | 22.3 | 88.73 | +297.9% |
| column_read_energy | tt | 0.9926 | 1.4 | +41.0% |
| column_read_energy | ss_hot | 0.8703 | 1.207 | +38.7% |
| column_read_energy | ff_cold | 1.119 | 1.61 | +43.9% |
| column_wordline_energy | tt | 0.1228 | 0.1673 | +36.2% |
| column_wordline_energy | ss_hot | 0.0955 | 0.1319 | +38.2% |
| column_wordline_energy | ff_cold | 0.1532 | 0.2087 | +36.3% |
| column_select_energy | tt | 0.0383 | 0.09992 | +160.9% |
| column_select_energy | ss_hot | 0.02977 | 0.07924 | +166.2% |
| column_select_energy | ff_cold | 0.0481 | 0.1228 | +155.2% |
| column_precharge_gate_energy | tt | 0.1202 | 0.2416 | +100.9% |
| column_precharge_gate_energy | ss_hot | 0.0976 | 0.1963 | +101.1% |
| column_precharge_gate_energy | ff_cold | 0.1486 | 0.2963 | +99.3% |
| column_sae_energy | tt | 0.05758 | 0.1176 | +104.2% |
| column_sae_energy | ss_hot | 0.04591 | 0.09355 | +103.8% |
| column_sae_energy | ff_cold | 0.0692 | 0.1432 | +106.9% |

| Corner | Mean less 4 sigma, schematic (mV) | Mean less 4 sigma, extracted (mV) |
|---|---|---|
| tt | 651.2 | 564.4 |
| ss_hot | 625.4 | 508.6 |
| ff_cold | 678.7 | 173.8 |

The margin bench fires SAE from a source at the time that the macro's schematic fires it, so the
replica, which in the macro would gain wiring too, does not track the slower extracted mux outputs here.

## Against the macro's schematic figures

The macro's figures below are from its schematic at commit 036e346 (Read path of the ROM macro, Figures
on the schematic, and the study Read energy by part). The macro's VDDI droops during a read and its
SAE comes from the replica, so the column block's own schematic figures differ from them too.

| Figure | Corner | Macro, schematic | Column block, schematic | Column block, extracted |
|---|---|---|---|---|
| margin mean (mV) | tt | 647.2 | 737.5 | 668.1 |
| margin sigma (mV) | tt | 60.5 | 21.6 | 25.9 |
| margin mean (mV) | ss_hot | 571.6 | 707.6 | 624.3 |
| margin sigma (mV) | ss_hot | 97.7 | 20.6 | 28.9 |
| margin mean (mV) | ff_cold | 680.0 | 767.9 | 528.8 |
| margin sigma (mV) | ff_cold | 73.1 | 22.3 | 88.7 |
| Q drivers, bitlines and sense inputs, sense amplifiers and latches (pJ) | tt | 0.911 | 0.993 | 1.400 |
| wordline (pJ) | tt | 0.116 | 0.123 | 0.167 |
| column select (pJ) | tt | 0.038 | 0.038 | 0.100 |
| precharge gate line (pJ) | tt | 0.131 | 0.120 | 0.242 |
| SAE and latch clocks (pJ) | tt | 0.094 | 0.058 | 0.118 |

The extracted netlist holds 382.0 fF of wiring capacitance, which equals signoff's figure
rom16x16_column.wiring_fF (382.0 fF). A capacitor between two nets counts on both in the table below,
so the groups add up to more than the total.

| Nets | Count | Wiring capacitance (fF) | Per net (fF) |
|---|---|---|---|
| VSS | 1 | 193.15 | 193.15 |
| VDDI | 1 | 136.61 | 136.61 |
| bitlines | 64 | 96.72 | 1.51 |
| column selects | 4 | 72.05 | 18.01 |
| wordlines | 4 | 56.66 | 14.16 |
| latch nodes | 48 | 46.90 | 0.98 |
| precharge gate line | 1 | 33.08 | 33.08 |
| mux outputs (sense inputs) | 16 | 31.12 | 1.95 |
| sense nodes | 32 | 23.92 | 0.75 |
| Q driver nodes and Q | 32 | 21.85 | 0.68 |
| SAE | 1 | 19.18 | 19.18 |
| latch reset | 1 | 17.94 | 17.94 |
| Q clamp gate | 1 | 13.45 | 13.45 |
| other nets | 128 | 1.45 | 0.01 |

## Figures moved by more than 10%

column_sense_margin_mean_ss_hot at ss_hot moved from 707.6 to 624.3 (-11.8%). The added capacitance is on the mux outputs (sense inputs) 31.1 fF, bitlines 96.7 fF, sense nodes 23.9 fF.

column_sense_margin_mean_ff_cold at ff_cold moved from 767.9 to 528.8 (-31.1%). The added capacitance is on the mux outputs (sense inputs) 31.1 fF, bitlines 96.7 fF, sense nodes 23.9 fF.

column_sense_margin_sigma_tt at tt moved from 21.58 to 25.93 (+20.1%). The added capacitance is on the mux outputs (sense inputs) 31.1 fF, bitlines 96.7 fF, sense nodes 23.9 fF.

column_sense_margin_sigma_ss_hot at ss_hot moved from 20.55 to 28.92 (+40.7%). The added capacitance is on the mux outputs (sense inputs) 31.1 fF, bitlines 96.7 fF, sense nodes 23.9 fF.

column_sense_margin_sigma_ff_cold at ff_cold moved from 22.3 to 88.73 (+297.9%). The added capacitance is on the mux outputs (sense inputs) 31.1 fF, bitlines 96.7 fF, sense nodes 23.9 fF.

column_read_energy at tt moved from 0.9926 to 1.4 (+41.0%). The added capacitance is on the bitlines 96.7 fF, mux outputs (sense inputs) 31.1 fF, sense nodes 23.9 fF, latch nodes 46.9 fF, Q driver nodes and Q 21.9 fF. If every one of these nets swung fully once, C V squared of their wiring would add 0.714 pJ, against +0.407 pJ simulated.

column_read_energy at ss_hot moved from 0.8703 to 1.207 (+38.7%). The added capacitance is on the bitlines 96.7 fF, mux outputs (sense inputs) 31.1 fF, sense nodes 23.9 fF, latch nodes 46.9 fF, Q driver nodes and Q 21.9 fF. If every one of these nets swung fully once, C V squared of their wiring would add 0.579 pJ, against +0.337 pJ simulated.

column_read_energy at ff_cold moved from 1.119 to 1.61 (+43.9%). The added capacitance is on the bitlines 96.7 fF, mux outputs (sense inputs) 31.1 fF, sense nodes 23.9 fF, latch nodes 46.9 fF, Q driver nodes and Q 21.9 fF. If every one of these nets swung fully once, C V squared of their wiring would add 0.864 pJ, against +0.491 pJ simulated.

column_wordline_energy at tt moved from 0.1228 to 0.1673 (+36.2%). The added capacitance is on the wordlines 56.7 fF. One of the 4 nets switches in a read, so C V squared of its wiring adds 0.0459 pJ, against +0.0445 pJ simulated.

column_wordline_energy at ss_hot moved from 0.0955 to 0.1319 (+38.2%). The added capacitance is on the wordlines 56.7 fF. One of the 4 nets switches in a read, so C V squared of its wiring adds 0.0372 pJ, against +0.0364 pJ simulated.

column_wordline_energy at ff_cold moved from 0.1532 to 0.2087 (+36.3%). The added capacitance is on the wordlines 56.7 fF. One of the 4 nets switches in a read, so C V squared of its wiring adds 0.0555 pJ, against +0.0555 pJ simulated.

column_select_energy at tt moved from 0.0383 to 0.09992 (+160.9%). The added capacitance is on the column selects 72.0 fF. One of the 4 nets switches in a read, so C V squared of its wiring adds 0.0584 pJ, against +0.0616 pJ simulated.

column_select_energy at ss_hot moved from 0.02977 to 0.07924 (+166.2%). The added capacitance is on the column selects 72.0 fF. One of the 4 nets switches in a read, so C V squared of its wiring adds 0.0473 pJ, against +0.0495 pJ simulated.

column_select_energy at ff_cold moved from 0.0481 to 0.1228 (+155.2%). The added capacitance is on the column selects 72.0 fF. One of the 4 nets switches in a read, so C V squared of its wiring adds 0.0706 pJ, against +0.0747 pJ simulated.

column_precharge_gate_energy at tt moved from 0.1202 to 0.2416 (+100.9%). The added capacitance is on the precharge gate line 33.1 fF. The line switches in a read, so C V squared of its wiring adds 0.1072 pJ, against +0.1213 pJ simulated.

column_precharge_gate_energy at ss_hot moved from 0.0976 to 0.1963 (+101.1%). The added capacitance is on the precharge gate line 33.1 fF. The line switches in a read, so C V squared of its wiring adds 0.0868 pJ, against +0.0987 pJ simulated.

column_precharge_gate_energy at ff_cold moved from 0.1486 to 0.2963 (+99.3%). The added capacitance is on the precharge gate line 33.1 fF. The line switches in a read, so C V squared of its wiring adds 0.1297 pJ, against +0.1477 pJ simulated.

column_sae_energy at tt moved from 0.05758 to 0.1176 (+104.2%). The added capacitance is on the SAE 19.2 fF. The line switches in a read, so C V squared of its wiring adds 0.0621 pJ, against +0.0600 pJ simulated.

column_sae_energy at ss_hot moved from 0.04591 to 0.09355 (+103.8%). The added capacitance is on the SAE 19.2 fF. The line switches in a read, so C V squared of its wiring adds 0.0503 pJ, against +0.0476 pJ simulated.

column_sae_energy at ff_cold moved from 0.0692 to 0.1432 (+106.9%). The added capacitance is on the SAE 19.2 fF. The line switches in a read, so C V squared of its wiring adds 0.0752 pJ, against +0.0740 pJ simulated.
