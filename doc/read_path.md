# Read path of the ROM macro

The macro `rom16x16` joins the array block to a row decoder, a replica column, the control, sixteen sense slices and a power-down header. This release writes the whole macro as a schematic from the netlister (build/spice/rom16x16.spice). The periphery has no layout yet, so signoff holds the macro's benches on this schematic, and the rows stay open until the macro is tiled and extracted.

## Ports

| Port | Direction | Function |
|---|---|---|
| A[3:0] | input | Word address. A[1:0] select the column group, A[3:2] the row. |
| EN | input | Read strobe. A rising edge requests one self-timed read. |
| PD | input | Power-down, active high. The header turns off and Q is held low. |
| Q[15:0] | output | Read data, held from the end of one read until the next read's data is latched. |
| VDD, VSS | supply | 1.8 V nominal, 1.62 V to 1.98 V. |

The benches also probe these inner nets, which the tiler will label in the top cell:

| Net | Meaning |
|---|---|
| SAE | sense enable, one gate in each slice |
| MO0 to MO15 | mux outputs, the sense inputs |
| RBL | replica bitline |
| VDDI | supply behind the header |

## Read cycle

Each row of the array has four local wordlines, one for each column group (a cell in column c is on group c mod 4), and the bitline precharge of each group has its own line, PCHB_0 to PCHB_3. A word's sixteen cells are the cells of one row on one local wordline, so a read turns on only those cells and releases only their bitlines' precharge. In idle, PCHB and every group's precharge line are low, so the bitlines, the mux outputs and the replica bitline are precharged to VDDI, and every local wordline and column select is low.

1. A rising EN sets the request latch on VDD.
2. Once reset is released and the replica bitline is restored, the request sets the start latch. PCHB rises with it, and the decoder takes the addressed group's precharge line high while the other three groups stay in precharge. WLEN raises the addressed row line, and the local driver of the addressed group raises that row's local wordline, together with the column select.
3. The word's programmed cells pull their bitlines and mux outputs down. The two replica cells on the same local wordline pull down the replica bitline, which carries 48 drains: two pull-down cells on each of the sixteen local wordlines and 16 load cells with their gates on VSS.
4. The detector, a high-threshold inverter on the replica bitline, fires SAE. Each slice decides at SAE's rising edge: SAE turns on the tail of a regenerative pair, whose D side pulls down through the sense inverter's output SN and whose DB side pulls down through one long nfet. The side that falls first turns the other side's pull-down off and its pfet on, so from then on SN can no longer change the result, and D or DB sets or clears the output latch. WLEN falls with the SAE predriver, and the local wordline follows four gate delays later.
5. The done latch sets once SAE is high and WLEN is falling, and ends the SAE pulse. Precharge starts again when SAE has fallen after the done latch has set, and the done signal clears the request.
6. Clearing the request resets the start latch, and the done latch clears when the start latch does. The next request waits until the replica bitline is restored.

A programmed bit pulls its mux output low, SN rises, D falls at SAE, and the latch and the Q driver drive Q high. Q changes only when the pair decides the other way from the latch's state. D and DB are precharged high with the bitlines, so no pfet holds either of them against SAE. In the read of a 1 after a 0, the nodes of a slice that swing fully are SN, T, X, D, L, QB and Q; the latch's stack node L_n0 also charges to a threshold below VDDI when the precharge raises D, and DB dips while the pair decides. A read that leaves the latch as it was switches only T and X, D and SN for a 1, or T and DB for a 0.

Because a read turns on only its word's cells and releases only its word's bitlines, its energy does not depend on the other words of its row. A test of the netlist (tests/test_macro.py) checks that every cell's gate is on its own group's local wordline and every bitline precharge on its own group's line, and that the decoder raises exactly one local wordline, one column select and one group's precharge line for each address.

## Power-down and wake

PD drives the gates of the header fingers (pfet_01v8 from VDD to VDDI) and of a 0.42 um nfet that empties VDDI while PD is high, so a wake always starts from a discharged domain and never runs on stored charge.

The always-on part on VDD holds the request latch, a power-on reset, a pulse on PD's rising edge, the VDDI-good latch, the reset of the VDDI side and the Q clamp latch. Its pfets are 0.25 um long, because a 0.15 um pfet leaks about 0.3 nA per um at 27 C.

| Function | How it is built |
|---|---|
| Request | A latch of NOR gates, armed while EN is low and set while EN is high and armed, so one rising EN requests one read. Only a clear disarms it while EN is high. EN edges count while PD is high or VDDI is ramping. |
| Request clear | The power-on reset, a pulse of about four slow inverter delays on PD's rising edge, and the done signal of a capture made out of reset. |
| VDDI good | A latch set when a high-threshold inverter sees VDDI rise, and cleared while PD is high or at power-on. Supply droop during a read cannot reset the control. |
| Reset | Held while the VDDI-good latch is clear. It holds the start latch clear and clears the sixteen output latches. |
| Q clamp | A latch of NAND gates set by reset and cleared by the first SAE after it. SAE reaches only an nfet in series with the latch's set state, so once the clamp is clear no net of the latch moves with SAE. It drives an nfet on each Q. |

## Sizes

The first sizes are written directly in designs/rom16x16.toml. The sizing engine will replace them within these bounds:

| Size | Meaning | First value | Bounds |
|---|---|---|---|
| w_wordline | local wordline driver width, pfet and nfet alike | 1.26 um | 0.84 to 4.2 um |
| replica_cells | replica pull-down cells on each local wordline | 2 | 1 to 8 |
| replica_loads | replica load cells, gates on VSS | 16 | 0 to 256 |
| w_sense | sense inverter width, nfet and pfet alike | 0.42 um | 0.42 to 2.1 um |
| w_q | Q driver pfet width (its nfet is half as wide, at least 0.42 um) | 0.84 um | 0.84 to 4.2 um |
| w_header | header width, in fingers of at most 2 um | 30 um | 2 to 40 um |
| l_header | header length | 0.16 um | 0.15 to 0.5 um |
| w_precharge_out | mux output precharge, one to four 0.42 um fingers | 0.42 um | 0.42, 0.84, 1.26, 1.68 |

The replica's detector is a 0.42 um nfet under a 1.68 um pfet. The row line of the decoder and the group precharge drivers have fixed sizes, as does the sense slice's decision pair, drawn at 0.42 um throughout with its DB-side nfet 1.5 um long. Widths lie on the 5 nm grid. The first values of w_sense, w_q and w_precharge_out were halved, and the gates that switch on every read were narrowed, to bring the read energy under its limit (the study Read energy by part lists each change). The checks below put the off-current of the 30 um header at 0.85 nA at tt, within the header's 2 nA allocation.

## Benches

Every bench instantiates `rom16x16` with 20 fF on each Q and feeds it from {vdd}. Each bench ramps VDD from 0 to {vdd} in 1 ns, so the power-on reset clears the request, and the first read comes at 20 ns, except in the margin bench, which starts as soon as the reset has fallen in every mismatch sample.

| Bench | Figure | What it does |
|---|---|---|
| benches/read.sp | access_ns | Reads word 15, then word 0 at 30 ns (every Q rises) and word 15 at 40 ns (every Q falls). The figure is the worst over the sixteen bits and both reads of EN at 50% to Q at 50% of VDD. |
| benches/pattern.sp | errors | Reads the sixteen words of the CI image once each at the stated 5 ns cycle, word 12 right after word 0, samples Q 0.5 ns before the next EN and counts the bits that differ from the image. benches/make_pattern.py writes the deck from tests/cases/rom16x16_ci.hex. |
| benches/leak.sp | pd_na | The current into VDD at DC with PD high and EN and A low. |
| benches/wake.sp | wake_ns | Reads word 15, holds PD high from 25 ns to 45 ns, and releases PD with EN rising at the same time and the address of word 0. The figure is PD at 50% to the last rise of the last Q through 50% of VDD. The run prints no figure unless VDDI is below 0.1 V at the release and every Q ends high. |
| benches/energy.sp | read_pj, read_total_pj, address_pj | Reads word 15, then word 0 at 30 ns (every Q rises) and word 15 at 40 ns. For each read, the charge drawn from VDD from EN rising until the next address change 9 ns later, less the idle current measured from 26 ns to 28.9 ns, times VDD. read_total_pj is the worst of the two, and read_pj the worst after taking off C V squared of each 20 fF load that rose. address_pj is the energy of the address change in the nanosecond before EN, which the specification's read cycle leaves out. The run prints no figure unless every mux output and the replica bitline are above 98% of VDD at the end of each window. |
| benches/margin.sp | sense_margin_mv | Reads word 0 once the power-on reset has fallen in every one of the sixteen mismatch samples (10.0, 16.0 and 6.5 ns at tt, ss and ff) and word 15 one cycle later, and takes each mux output at each read's SAE edge (SAE at 50%). Later reads in the same run find each slice's decision threshold: the held input level at which the slice, fired by its own SAE pulse, changes its result, bisected in 6 steps between 20% and 70% of VDD, so each threshold lies within 7 mV at tt, once from the state before word 0 and once from the state before word 15. The figure is the least over the sixteen bits of the threshold less the input for word 0 and the input less the threshold for word 15. benches/make_margin.py writes the deck. |

The margin bench reaches each mux output by its hierarchical name (xdut.mo0) through a resistor of 1e15 ohm that it sets to 1 ohm from the third read on, so a level source holds the input there. For a trial from word 0's state the input is held at VDD through the precharge and stepped to its level at the time, after EN, at which word 0's last input crossed half the supply; for a trial from word 15's state the level is held through the precharge. A read that leaves a slice in the wrong state for its next trial is spent restoring it. Every trial is in the same run, so the kit's mismatch sample is the same for the inputs and the thresholds. The run prints no figure when a search does not end or a threshold lies outside the bracket. It steps at 25 ps at most and uses the KLU solver. The read cycle is 3.0, 4.5 and 2.5 ns at tt, ss and ff.

ocaromsizer/rom/energy.py writes a study view of the schematic in which a 0 V source meters the supply of each part of the read energy, and adds lines to the energy bench that print each part for the read of word 0. The view is never signed off.

## Figures on the schematic

The figures below are from `signoff run signoff/rom16x16.toml` at commit ebe9f7c, on four cores. Each row is taken at the corner that the specification gives it.

| Figure | Row's corner | Value | The specification's limit | First slice, commit 036e346 |
|---|---|---|---|---|
| access_ns | ss_hot | 2.996 ns | at most 4 ns | 2.459 ns |
| access_ns (stretch row) | tt | 2.012 ns | at most 2 ns, missed | 1.738 ns |
| wake_ns | ss_hot | 3.088 ns | at most 10 ns | 3.119 ns |
| read_pj | tt | 1.920 pJ | at most 2 pJ | 1.899 pJ |
| read_total_pj (stretch row) | tt | 2.957 pJ | at most 2 pJ, missed | 2.936 pJ |
| pd_na | tt | 0.956 nA | at most 10 nA | 0.956 nA |
| errors | tt, ss_hot, ff_cold | 0 at each | at most 0 | 0 |

The regenerative slice made the read slower: at tt, Q of bit 0 rises 1.791 ns after EN in the read of word 0 and falls 2.012 ns after EN in the read of word 15, because the read of a 0 waits for DB to fall through the 1.5 um nfet before the latch and the Q driver's 0.42 um nfet pull Q down (a run of the read bench at tt with probes on Q0, D and DB, on the tree of commit 3af8879). The access row at ss_hot still has 1 ns of room; the stretch row at tt is missed by 12 ps.

The margin bench ran with the kit's mismatch models, 16 samples (seeds 1 to 16) at each corner. The goal is the mean less four sigma, at least 50 mV.

| Corner | Mean (mV) | Sigma (mV) | Least sample (mV) | Greatest sample (mV) | Mean row (at least 50 mV) | Mean less 4 sigma (goal) |
|---|---|---|---|---|---|---|
| tt | 556.7 | 128.1 | 194 | 690 | met | 44.3 mV, missed |
| ss_hot | 458.7 | 146.0 | 75 | 614 | met | -125.2 mV, missed |
| ff_cold | 592.5 | 134.0 | 230 | 741 | met | 56.6 mV, met |

Every sample's least margin is a bit of word 0, and samples 9 and 15 set the spread at every corner: in sample 15, bit 0's mux output is still at 496, 610 and 576 mV at tt, ss_hot and ff_cold when SAE rises, against its thresholds of 690, 685 and 806 mV. The sixteen thresholds of one run spread over 51 to 155 mV, while the input at SAE of a slow bit is 400 to 600 mV, where most inputs have fallen below 100 mV, so it is mostly the slow bitline of a sample, not the slice, that costs the margin: SAE fires 73 to 144 ps after the slowest crossing without mismatch (study SAE time against replica cell count), and a weak bitcell delays its bitline by more than that. The two missed goals stay pending until the replica and its chain track a slow bitline better (design review R19). With the first slice, the same run at commit 036e346 gave means of 647.2, 571.6 and 680.0 mV and sigmas of 60.5, 97.7 and 73.1 mV. At commit 3af8879, with the bench stepping at 20 ps, the goals came to 55.5, -129.2 and 31.0 mV, so with 16 samples the tt and ff_cold goals move across 50 mV with the time step alone.

At ss, 1.62 V, -40 C, which the specification does not hold, the decision pair's threshold drops: 381 mV without mismatch (study Decision stage of the sense slice) and 0.14 to 0.34 V with it. The study Sense margin at ss, 1.62 V, -40 C ran the margin bench there with 16 mismatch samples at commit ebe9f7c, with a longer cycle, a later first read and a lower bracket: the mean is 106.2 mV and the sigma 252.5 mV, and samples 4, 9 and 15 read a bit wrong at the SAE edge. The case is on signoff/pending as a listed miss.

The wake study (Wake timing with EN before, at and after PD's release) ran 96 wakes at commit 036e346, at ss_hot and at ss, 1.62 V, -40 C, with EN 1 ns before, at and 1 ns after the release, words 0 and 15 and 8 mismatch samples each: no bit read wrong, no read ran twice, and the worst wake was 4.410 ns, at ss, 1.62 V, -40 C with EN 1 ns after the release.

The first periphery, before the energy changes, was run at commit 5502611 with `signoff sim signoff/rom16x16.toml read pattern leak --schematic --corner CORNER`: access 1.499 ns at tt, 2.144 ns at ss_hot and 1.097 ns at ff_cold, no pattern error, and leakage 0.938 nA at tt.

## Checks of the figures

tests/test_read_checks.py and tests/test_energy_checks.py run the macro at tt with the project's own ngspice runner and the kit's typical models. The results below are from `python -m pytest -s tests/test_read_checks.py tests/test_energy_checks.py` at commit 3af8879.

| Check | Result at commit 3af8879 |
|---|---|
| Access time against a sum of stage delays | The read bench gives 2.012 ns and the stage sum 1.758 ns, 14.4% apart (allowed 30%). The sum follows the read of a 1, and the bench's worst is the read of a 0 (Figures on the schematic). |
| Leakage against the header's off-current | The leak bench gives 0.956 nA. One header finger simulated alone, times fifteen fingers, gives 0.847 nA, 12.8% lower (allowed 30%). The rest is the always-on part. |
| Two Q bits swapped | In a copy of the netlist with Q[0] and Q[1] exchanged, the pattern bench counts 22 errors, twice the 11 words of the image whose bits 0 and 1 differ. |
| Energy parts against a hand count of C V squared | Five of the eight parts lie within the allowed 25%, and three do not (below). |
| Margin method check | Word 0 agrees at the design's own timing; word 15, and both words with SAE forced, do not (below). |

The stage sum (ocaromsizer/rom/estimate.py) follows the read of word 0 from EN through the request flip-flop, the start latch and WLEN, then along the replica path to SAE and along the data path of bit 0 to its sense inverter, and from SAE through the latch and the Q driver into 20 fF. Each stage's time constant is the Elmore sum of its weakest conducting chain, with an effective resistance of 0.75 VDD over the saturation current, and a load of gate capacitance, drain junction capacitance and the drain overlap capacitance counted twice for the Miller effect. A stage's delay is its step delay (ln 2 times the time constant) and half its input's 10 to 90% time (2.2 time constants of the stage before) added in quadrature. A one-device deck measures the currents and capacitances per um at the same corner. The first form of the sum left out the overlap capacitance. On the netlist of commit f71e0ee it came to 1.112 ns against the bench's 1.461 ns, 31% apart, so the Miller term was added before the check was committed.

### Energy parts against a hand count

ocaromsizer/rom/handcount.py lists, for each part of the read of word 0 after word 15, the nets that the part charges from the supply and how often each rises, and sums C V squared with each net's capacitance taken from the netlist's devices (gate, junction and overlap capacitance per um from a one-device deck at tt). The simulated part is the split view's meter for that part over the bench's first read window.

| Part | Simulated (pJ) | Hand count (pJ) | Difference |
|---|---|---|---|
| Q drivers (without the 20 fF loads) | 0.0958 | 0.0803 | +19.3% |
| bitlines and sense inputs | 0.3356 | 0.3647 | -8.0% |
| wordline | 0.1197 | 0.0741 | +61.6%, a miss |
| precharge gate line | 0.1791 | 0.1590 | +12.6% |
| column select | 0.0397 | 0.0205 | +93.6%, a miss |
| SAE | 0.0712 | 0.0569 | +25.2%, a miss |
| sense slices | 0.4662 | 0.4419 | +5.5% |
| decoder, replica and control | 0.6127 | 0.5321 | +15.2% |

The three misses are each a net driven by one inverter from a NAND output (WL0, CS0 and SAE). The count leaves out the current that flows through both devices of a gate while its input crosses, which would add to these parts most; no run has isolated that current, so the cause is not shown. The misses stay in the tests as expected failures (xfail, strict) and on signoff/pending as listed misses. The sense slices draw 0.466 pJ, against the first slice's 0.497 pJ at commit 036e346; the precharge gate line gained the sixteen slices' PCHB pfets.

### Margin method check

tests/test_margin_method.py checks the margin bench against a second measurement at tt without mismatch. A voltage source in series with the worst bit's sense input is raised by bisection (8 steps between -100 and 1180 mV) until that bit reads wrong: for word 0 the source raises the falling input, for word 15 it lowers the steady one. The offset at the flip must agree with the bench's margin for that read within 20 mV. The check runs at the design's own SAE timing and with SAE driven by a source whose 50% edge comes 10 ps and 30 ps after the worst falling bit's crossing of its threshold, with the design's own SAE ramps and fall. A copy of the bench with a planted bug (tests/cases/margin_late.patch, which takes word 0's inputs 100 ps after the SAE edge) must fail the check at the design's timing.

The figures below are from `python -m pytest -rxX -s tests/test_margin_method.py` at commit ebe9f7c, at tt without mismatch; times are after the first EN edge, and the worst falling bit's crossing is of its own threshold in that run.

| Case | SAE edge (ps) | Worst crossing (ps) | Bench margin (mV) | Offset at the flip (mV) | Within 20 mV |
|---|---|---|---|---|---|
| word 0, design's timing | 1324.1 | 1219.0 | 716.2 | 707.5 | yes |
| word 15, design's timing | 1324.1 | 1219.0 | 1067.2 | 1017.5 | no, a listed miss |
| word 0, SAE 10 ps after the crossing | 1229.0 | 1222.4 | 109.3 | 577.5 | no, a listed miss |
| word 15, SAE 10 ps after the crossing | 1229.0 | 1222.4 | 1070.1 | 1017.5 | no, a listed miss |
| word 0, SAE 30 ps after the crossing | 1249.0 | 1221.1 | 379.2 | 617.5 | no, a listed miss |
| word 15, SAE 30 ps after the crossing | 1249.0 | 1221.1 | 1069.9 | 1017.5 | no, a listed miss |
| word 0, design's timing, bench with the planted bug | 1324.1 | 1219.0 | 742.3 | 707.5 | no, as it must |

Word 0 agrees at the design's own timing, where the falling input moves slowly at the SAE edge, and the late copy of the bench is caught there. The other five cases disagree and stay in the test as strict expected failures, each a listed miss on signoff/pending. With SAE forced close to the crossing, the input is still falling fast while the pair regenerates, so the bit stands a larger offset than the threshold of a held input gives: the bench's figure is the safe one there. Word 15's offset is 50 to 53 mV below the bench's figure at every timing, so the bench overstates word 15's margin by that much; word 15's margin is about 1 V in these runs, and the row's figure comes from word 0. In the offset run the source shifts the input through the precharge as well, so the input reaches its level from below, where the bench holds a level through the precharge; no run has isolated which of the two the slice follows.

The study Margin method against advancing SAE, which showed the first slice's latch deciding after the SAE edge, was run at commit 036e346 and is replaced by this check.

### The benches on stand-ins

tests/test_benches.py and tests/test_benches_more.py check what each bench measures on stand-ins of known behaviour made of sources. The read bench must report the slowest bit whether it is on the rising or the falling read, and fail when a bit never switches. The pattern bench must count no error on the image and exactly the expected count with two bits exchanged. The leak bench must read a 1.8 GOhm load as 1.0 nA. The wake bench must report the last Q to rise, time a Q that glitches low from its last rise, and print nothing when VDDI is not below 0.1 V at the release, when a Q ends low or never rises. The energy bench must read a known charge above the idle current times the supply, take the worse read whichever of the two it is, take off C V squared only for the loads that rise, and print nothing when a mux output or the replica bitline is not restored. The margin bench runs on a stand-in whose slices switch a Q at a set threshold, which differs with the state before the read. It must take the least bit whether it lies in the read of word 0 or of word 15, in either order of two unequal bits, use the threshold of word 15's prior state for word 15, find thresholds just inside the bracket at either end, and fail when a slice reads one result over the whole bracket or the second SAE edge is missing.

## The column block after extraction

The column block `rom16x16_column` (the array block and the sixteen sense slices) is laid out and extracted, and its own benches (benches/column_margin.sp and benches/column_energy.sp) drive its wordlines, column selects, precharge, SAE, RST and CLAMP from sources timed as the macro's schematic times them at each corner. The study Column block after extraction ran both benches on the block's schematic and on its extracted netlist at commit ad7be42. Its figures are the column's part of the read only, with no decoder, replica or control.

| Figure | tt, schematic | tt, extracted | ss_hot, extracted | ff_cold, extracted |
|---|---|---|---|---|
| margin mean of 16 samples (mV) | 737.5 | 668.1 | 624.3 | 528.8 |
| margin sigma (mV) | 21.6 | 25.9 | 28.9 | 88.7 |
| margin mean less 4 sigma (mV) | 651.2 | 564.4 | 508.6 | 173.8 |
| energy from VDDI, less the loads (pJ) | 0.993 | 1.400 | 1.207 | 1.610 |
| wordline, charge delivered times VDD (pJ) | 0.123 | 0.167 | 0.132 | 0.209 |
| column select (pJ) | 0.038 | 0.100 | 0.079 | 0.123 |
| precharge gate line (pJ) | 0.120 | 0.242 | 0.196 | 0.296 |
| SAE (pJ) | 0.058 | 0.118 | 0.094 | 0.143 |

Extraction adds 0.407 pJ from VDDI at tt and 0.287 pJ on the four driven lines, 0.694 pJ in all. The macro's read_pj on the schematic is 1.899 pJ, and the two add up to 2.59 pJ before the periphery's own wiring is counted, past the specification's 2 pJ. For each driven line, C V squared of the extracted wiring of the line that switches agrees with the simulated rise to within 15%. The margin stays far above 50 mV, but at ff_cold its sigma grows fourfold. In this bench SAE fires at the schematic's time while each extracted mux output carries 1.95 fF of wiring, and in the macro the replica would gain wiring too; the runs did not separate the causes of the spread.

With the regenerative slice, `signoff run` at commit ebe9f7c ran the column block's benches on its extracted netlist at the three corners. The margin bench now bisects each slice's decision threshold as the macro's does, with 4 mismatch samples a corner; the edges of its sources are still the first slice's schematic times.

| Figure, extracted | tt | ss_hot | ff_cold |
|---|---|---|---|
| margin mean of 4 samples (mV) | 605.6 | 568.4 | 469.4 |
| margin sigma (mV) | 13.0 | 5.4 | 58.4 |
| energy from VDDI, less the loads (pJ) | 1.389 | 1.170 | 1.623 |
| wordline, charge delivered times VDD (pJ) | 0.167 | 0.132 | 0.209 |
| column select (pJ) | 0.100 | 0.079 | 0.123 |
| precharge gate line (pJ) | 0.365 | 0.297 | 0.444 |
| SAE (pJ) | 0.091 | 0.073 | 0.108 |

The precharge gate line draws 0.123 pJ more at tt than with the first slice, since PCHB now also precharges each slice's D and DB; the energy from VDDI is about the same (1.389 against 1.400 pJ). The schematic's figure of the column block was not run again, so extraction's share of this slice's read is not shown.

## Read path to build

The study Read path topology on the mixed view (run at commit 0cf3cc6) ran the macro with the column block's extracted netlist in place of the array, precharge, mux and slices, and the decoder, replica, control and header as schematics. On that view the present design reads at 2.654 pJ at tt. The schematic's 1.920 pJ plus the 0.799 pJ that extraction adds to the column block's own energy bench comes to 2.719 pJ, 2.4% from the mixed view's figure. With the replica's bitline and dummy wordline given wiring estimated from the extraction, the present design reads at 2.713 pJ, and at 2.850 pJ with every cell of row 0 programmed, against the 1.75 pJ that the architecture holds the mixed view to.

Each candidate of the architecture's Budgets section was written as a netlist change to a study copy of that view, with the wiring of the nets it changes estimated from the extracted capacitance per um. The figures below are at tt for the read energy, at ss_hot for access, and over 4 mismatch samples for the margin; the margin bench ran with longer cycles and a lower bracket than the signed-off bench, as the study says.

| View | read_pj (pJ) | Row 0 fully programmed (pJ) | Access at ss_hot (ns) | Mean margin at tt / ss_hot (mV) |
|---|---|---|---|---|
| present design | 2.713 | 2.850 | 3.425 | 187.1 / -0.3, missed |
| divided wordlines, precharge split by column group | 2.584 | 2.584 | 3.379 | 44.1, missed / no figure |
| replica cells on the real wordlines | 2.560 | 2.701 | 3.438 | 469.1 / 290.7 |
| slice without the sense inverter | 2.539 | 2.677 | 3.624 | 659.6 / 516.4 |
| control with fewer gates switching | 2.635 | 2.767 | 3.073 | 246.8 / 84.1 |
| replica, slice and control | 2.306 | 2.444 | 3.260 | 741.6 / 580.9 |
| all four | 2.189 | 2.189 | 3.317 | 753.4 / 623.6 |
| all four, two replica cells on each wordline | 2.187 | 2.187 | 3.383 | 806.5 / 714.9 |

No combination reaches 1.75 pJ. The three best attempts are all four candidates with two replica cells on each local wordline (2.187 pJ), all four with three (2.189 pJ), and the replica, slice and control without divided wordlines (2.444 pJ on the fully programmed row). The read energy row stays open with 2.187 pJ as its best figure on the mixed view. The periphery's wiring will add to it, and the 2 pJ of the specification is not met by any view of this study.

Divided wordlines save less than the architecture expected, because with the default column map a local wordline and a group's precharge line still run the full width of the array. They save 0.129 pJ on the CI image and 0.266 pJ on a fully programmed row, since the read then no longer depends on the other words of its row. On its own the divided decoder's two levels left the replica's dummy path ahead of the data path, and the margin mean at tt came to 44.1 mV. The present design misses the mean margin at ss_hot on the mixed view as well (a listed miss), because the replica on its schematic timing fires SAE before a weak cell's extracted bitline has fallen.

The design to build is the best attempt:

- Each row has four local wordlines, one for each column group, and the decoder gates a short global row line with the group's predecode into sixteen local drivers. The bitline precharge of each group has its own line, held low for the groups not read, and the mux output and slice precharge stay on PCHB.
- The replica has two pull-down cells on each local wordline and load cells with their gates on VSS, 48 drains in all. The dummy decoder stage and dummy wordline go. The cells sit at the far end of the local wordlines (design review R26), a placement that the study's views do not model.
- The slice drops its sense inverter: MO gates the D-side nfet of the regenerative pair, and the latch takes its inputs the other way round, 20 devices in place of 22.
- The control releases precharge from SAE's fall and sets the done latch from WLEN's fall, with a request latch clocked by EN's inverse alone and a Q clamp latch that SAE reaches only while the clamp is set.

The design review of this change (Design review, Review of the read path topology) raised nine findings, and the review table says how each is met. Two are not met by this design as simulated. The slice without an inverter leaves MO on the pair after SAE's edge, which kicks MO down by up to 0.38 V, and in a run of the margin method check's functions (tests/margin_method.py) at tt, on the tree of commit 3cd7fa5 with that slice in place, the series offset that flips word 0's worst bit was 827.5 mV against the bench's 864.0 mV, outside the check's 20 mV. The build must show the check within 20 mV or keep an input stage that SAE cuts off, and the present slice costs about 0.17 pJ more. The replica rules also fail: with two cells the rule of T_rbl and the chain's lead hold at ss_hot and not at tt or ff_cold, and a quarter replica fires SAE 89, 106 and 72 ps after the slowest crossing at tt, ss_hot and ff_cold.

## Not yet shown

- The three wake sequence runs: a wake with no EN (supply current must fall to leakage), an EN inside a short power-down, and a read cut off by PD.
- The cycle bench, which must find the least cycle at every corner and at ss, 1.62 V, -40 C.
- A margin method that agrees with a series source when SAE comes close to the crossing, and for word 15 (Margin method check).
- A replica whose quarter fires SAE before the slowest mux output crosses its threshold without costing the design's own margin; the studies SAE time against replica cell count and Attempts at a replica whose quarter fires SAE before the slowest crossing show three attempts, none of which does both.
- The read path chosen on the mixed view (Read path to build) is not built: its generators, layout and figures.
- The decoder, replica, control and header have no layout, so no figure of the macro includes wiring capacitance; only the column block's figures above do.
