# Read energy by part

Written by doc/studies/energy_parts.py at commit 036e346, with `python3 doc/studies/energy_parts.py --before 18e66da`.

The energy bench (benches/energy.sp) runs at tt on a study view of the schematic in which a 0 V source
meters the supply of each part (ocaromsizer/rom/energy.py). The figures are for the bench's first read,
word 0 right after word 15, in which every Q rises, from EN rising until the next address change 9 ns later,
with the idle current taken off. The Q drivers' part leaves out C V squared of the sixteen 20 fF loads.

| Part | Allocation (pJ) | At 18e66da (pJ) | Now (pJ) | Now against allocation |
|---|---|---|---|---|
| Q drivers' own load and crossover | 0.10 | 0.127 | 0.070 | -0.030 |
| bitlines and sense inputs | 0.25 | 0.266 | 0.344 | +0.094 |
| wordline | 0.12 | 0.107 | 0.116 | -0.004 |
| precharge gate line | 0.12 | 0.157 | 0.131 | +0.011 |
| column select | 0.06 | 0.037 | 0.038 | -0.022 |
| SAE and latch clocks | 0.15 | 0.130 | 0.094 | -0.056 |
| sense amplifiers and latches | 0.18 | 0.828 | 0.497 | +0.317 |
| decoder, replica and control | 0.20 | 0.813 | 0.609 | +0.409 |
| held back | 0.82 | | | |
| sum of the parts | 2.00 | 2.466 | 1.899 | |
| read_pj (the specification's row, at most 2 pJ) | | 2.466 | 1.899 | |
| read_total_pj (the loads included, stretch row) | | 3.503 | 2.936 | |
| address change, 1 ns before EN (address_pj) | | 0.161 | 0.135 | |

The sum of the parts differs from read_pj by the charge that the header's own junctions and the VDDI
node take, which the meters do not see.

## What the design changed

The column headed with the earlier commit is the first periphery, which the energy bench held over the
2 pJ limit. Two parts were far over their allocation there: the sense slices and the decoder, replica and
control. Both hold many wide gates that every read toggles twice, so the design narrowed the devices that
switch on every read where timing allows it. The column headed "now" is the result.

| Where | Change |
|---|---|
| sense slice | sense inverter 0.84 to 0.42 um (w_sense), SNB inverter pfet 0.84 to 0.42 um, latch write nfets 1.26 to 0.42 um, latch pfets 0.84 to 0.42 um |
| Q driver | w_q 1.68 to 0.84 um |
| mux output precharge | w_precharge_out 0.84 to 0.42 um |
| sense latch | LB's pfet drawn 0.3 um long, so a write of a 1 fights it for less time |
| sequencer | NAND pfets 0.84 to 0.42 um, NAND nfets off the request path 0.84 to 0.42 um, inverter pfets 0.84 to 0.42 um, SAE predriver 1.68/1.68 to 0.84/0.42 um, SAE driver 2.52/5.04 to 1.26/2.52 um, WLEN driver 1.68/2.52 to 1.26/1.68 um |
| always-on part | pfets of the EN buffers, the request flip-flop and the clear logic 0.84 to 0.42 um, their NOR pfets 1.26 to 0.42 um |
| decoder | address buffer and predecode inverter pfets 0.84 to 0.42 um, wordline and column select NAND pfets 0.84 to 0.42 um |

The netlist of the earlier commit gave the array's devices no drain and source areas, so its bitlines
carried no junction capacitance. The array's devices now carry the same areas as the periphery's, which
adds to the bitlines' part, and the earlier commit's column is without them.

The bench starts each window at EN rising, as the specification's bench table defines the read cycle, and
prints the energy that the address change draws in the nanosecond before EN on its own (address_pj), so
both readings are visible. The narrower devices make the read slower, and doc/read_path.md gives the
access time and the other figures of the changed design.

The sense slices and the control remain over their allocations. The rest of the allocation's held-back
0.82 pJ covers them on the schematic, but the extracted wiring of the layout will add to every part.

