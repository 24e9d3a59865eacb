# Read path of the ROM macro

The macro `rom16x16` joins the array block to a row decoder, a replica column, the control, sixteen sense slices and a power-down header. The netlister writes the whole macro as a schematic (build/spice/rom16x16.spice), and the macro tiler draws it (build/gds/rom16x16.gds); signoff runs the benches on the macro's extracted netlist.

## Ports

| Port | Direction | Function |
|---|---|---|
| A[3:0] | input | Word address. A[1:0] select the column group, A[3:2] the row. The address is not latched: the row decoder, the column selects and the group precharge lines follow A[3:0] while WLEN or PCHB is high, so set A before EN rises and hold it until the read's data is on Q. An address that changes during a read can put another word on Q. The read, pattern, energy and margin benches change A only 1 ns before an EN rises, and the wake benches change it while PD is high. |
| EN | input | Read strobe. A rising edge requests one self-timed read. |
| PD | input | Power-down, active high. The header turns off and Q is held low. |
| Q[15:0] | output | Read data, held from the end of one read until the next read's data is latched. |
| VDD, VSS | supply | 1.8 V nominal, 1.62 V to 1.98 V. |

The benches also probe these inner nets, which the macro tiler labels in the top cell:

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

PD drives the gates of the header fingers (pfet_01v8 from VDD to VDDI) and of a 0.42 um nfet that discharges VDDI while PD is high. The wake bench checks that VDDI is below 0.1 V after its 20 ns of power-down at ss_hot; a shorter power-down can leave VDDI partly charged. Reset is held while PD is high, so no read runs on VDDI's stored charge.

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

The replica's detector is a 0.42 um nfet under a 1.68 um pfet. The row line of the decoder and the group precharge drivers have fixed sizes, as does the sense slice's decision pair, drawn at 0.42 um throughout with its DB-side nfet 1.5 um long. Widths lie on the 5 nm grid. The first values of w_sense, w_q and w_precharge_out were halved, and the gates that switch on every read were narrowed, to bring the read energy under its limit on the schematic (the study Read energy by part lists each change). When the macro was tiled, the control's wiring slowed each of its stages about twofold at ss_hot, and the read path's gates in the control were widened again (ocaromsizer/rom/cells/control.py): the sequencer's pfets to 1.26 um and nfets to 0.84 to 1.68 um, the request NORs' pfets to 1.26 um, the SAE and PCHB drivers to 2.52 um nfets under 5.04 um pfets, and the WLEN driver to 1.68 and 2.52 um (Figures after extraction). The checks below put the off-current of the 30 um header at 0.85 nA at tt, within the header's 2 nA allocation.

## Benches

Every bench instantiates `rom16x16` with 20 fF on each Q and feeds it from {vdd}. Each bench ramps VDD from 0 to {vdd} in 1 ns, so the power-on reset clears the request, and the first read comes at 20 ns, except in the margin bench, which starts as soon as the reset has fallen in every mismatch sample.

| Bench | Figure | What it does |
|---|---|---|
| benches/read.sp | access_ns | Reads word 15, then word 0 at 30 ns (every Q rises) and word 15 at 40 ns (every Q falls). The figure is the worst over the sixteen bits and both reads of EN at 50% to Q at 50% of VDD. |
| benches/pattern.sp | errors | Reads the sixteen words of the CI image once each at the stated 5 ns cycle, word 12 right after word 0, samples Q 0.5 ns before the next EN and counts the bits that differ from the image. benches/make_pattern.py writes the deck from tests/cases/rom16x16_ci.hex. |
| benches/leak.sp | pd_na | The current into VDD at DC with PD high and EN and A low. |
| benches/wake.sp | wake_ns | Reads word 15, holds PD high from 25 ns to 45 ns, and releases PD with EN rising at the same time and the address of word 0. The figure is PD at 50% to the last rise of the last Q through 50% of VDD. The run prints no figure unless VDDI is below 0.1 V at the release and every Q ends high. |
| benches/wake_idle.sp | idle_after_wake_ratio | Reads word 0, holds PD high from 45 ns to 65 ns and releases it with EN low. The figure is the supply current averaged over 5 ns from 20 ns after RST falls (reset released once VDDI is good) over that from 38 ns to 43 ns, after the read. The run prints no figure unless RST falls in time and every Q is still low. |
| benches/wake_short.sp | wake_short_pd_ns | Reads word 15, holds PD high from 30 ns to 70 ns and raises EN at 50 ns with the address of word 0. The figure is PD at 50% to the last rise of the last Q, and the run prints none unless every Q ends high. |
| benches/wake_stale.sp | wake_stale_ns, wake_stale_errors | Raises EN for word 15 at 20 ns and PD 0.5 ns later, sets the address of word 0 while PD is high, releases PD at 45 ns and raises EN at 48.05 ns, 0.7 ns after RST fell in the extracted macro at ss_hot. wake_stale_errors counts the Q bits high before that EN or low at the end, and wake_stale_ns, printed only when every Q ends high, is PD at 50% to the last Q's rise. |
| benches/energy.sp | read_pj, read_total_pj, address_pj | Reads word 15, then word 0 at 30 ns (every Q rises) and word 15 at 40 ns. For each read, the charge drawn from VDD from EN rising until the next address change 9 ns later, less the idle current measured from 26 ns to 28.9 ns, times VDD. read_total_pj is the worst of the two, and read_pj the worst after taking off C V squared of each 20 fF load that rose. address_pj is the energy of the address change in the nanosecond before EN, which the specification's read cycle leaves out. The run prints no figure unless every mux output and the replica bitline are above 98% of VDD at the end of each window. |
| benches/margin.sp | sense_margin_mv | Reads word 0 once the power-on reset has fallen in every one of the sixteen mismatch samples (10.0, 16.0 and 6.5 ns at tt, ss and ff) and word 15 one cycle later, and takes each mux output at each read's SAE edge (SAE at 50%). Later reads in the same run find each slice's decision threshold: the held input level at which the slice, fired by its own SAE pulse, changes its result, bisected in 6 steps between 20% and 70% of VDD, so each threshold lies within 7 mV at tt, once from the state before word 0 and once from the state before word 15. The figure is the least over the sixteen bits of the threshold less the input for word 0 and the input less the threshold for word 15. benches/make_margin.py writes the deck. |

The margin bench reaches each mux output by its hierarchical name (xdut.mo0) through a resistor of 1e15 ohm that it sets to 1 ohm from the third read on, so a level source holds the input there. For a trial from word 0's state the input is held at VDD through the precharge and stepped to its level at the time, after EN, at which word 0's last input crossed half the supply; for a trial from word 15's state the level is held through the precharge. A read that leaves a slice in the wrong state for its next trial is spent restoring it. Every trial is in the same run, so the kit's mismatch sample is the same for the inputs and the thresholds. The run prints no figure when a search does not end or a threshold lies outside the bracket. It steps at 25 ps at most and uses the KLU solver. The read cycle is 3.0, 4.5 and 2.5 ns at tt, ss and ff.

ocaromsizer/rom/energy.py writes a study view of the schematic in which a 0 V source meters the supply of each part of the read energy, and adds lines to the energy bench that print each part for the read of word 0. The view is never signed off.

## Figures after extraction

The figures below are from `signoff run signoff/rom16x16.toml` in the clean-clone CI run of commit 4670f14, on the macro's extracted netlist (wiring capacitance, no wire resistance), each at the corner that the specification gives its row. The schematic's figures, from the clean-clone CI run of commit 994f03d, are beside them; the control's read path was widened between the two (Sizes).

| Figure | Row's corner | Extracted | The specification's limit | Schematic, commit 994f03d |
|---|---|---|---|---|
| access_ns | ss_hot | 3.726 ns | at most 4 ns, met | 2.597 ns |
| access_ns (stretch row) | tt | 2.484 ns | at most 2 ns, missed | 1.701 ns |
| wake_ns | ss_hot | 5.492 ns | at most 10 ns, met | 2.815 ns |
| read_pj | tt | 3.259 pJ | at most 2 pJ, missed | 1.512 pJ |
| read_total_pj (stretch row) | tt | 4.296 pJ | at most 2 pJ, missed | 2.549 pJ |
| pd_na | tt | 0.928 nA | at most 10 nA, met | 0.939 nA |
| errors | tt, ss_hot, ff_cold | 0, 56 and 0 | at most 0, missed at ss_hot | 0 at each |
| area_um2 | | 4292.6 um2 | at most 3000 um2, missed | no layout |

| Corner | Mean (mV) | Sigma (mV) | Mean row (at least 50 mV) | Mean less 4 sigma (goal, at least 50 mV) |
|---|---|---|---|---|
| tt | 697.0 | 21.5 | met | 611.2 mV, met |
| ss_hot | 672.3 | 21.0 | met | 588.5 mV, met |
| ff_cold | 735.6 | 24.8 | met | 636.4 mV, met |

The margin bench ran with 16 mismatch samples (seeds 1 to 16) at each corner, at a longer cycle and a later first read than on the schematic, since the extracted macro reads and restores more slowly (benches/make_margin.py gives the times it was set from).

The wiring slows every stage. A probe deck run with `signoff sim` at ss_hot, before the control was widened, put WLEN's rise 1.82 ns after EN on the extracted macro against 0.85 ns on the schematic, and SAE's at 3.18 against 1.49 ns; each of the control's stages took about twice its schematic time, since its nets carry 5 to 12 fF of wiring against gates of 0.42 um. Widening the control's read path brought the access at ss_hot from 4.496 ns (the read bench in a signoff run of the same tree before the widening) to 3.726 ns and cost 0.345 pJ of read energy (2.914 pJ before, in a signoff run of the same tree). At ss_hot the replica bitline is restored, and the detector lets the next read start, 5.57 ns after EN, past the stated 5 ns cycle, and a read that starts late lets the next request be lost while the clear of the read before still holds the request latch: 56 bits of the pattern read wrong. The read energy on the extracted macro is 3.259 pJ against 2.400 pJ on the mixed view, which had only the column block's wiring. signoff/pending gives each missed row with what is planned.

The three wake sequences ran in sign-off at ss_hot on the extracted macro for the first time in the clean-clone CI run of commit 469a013, which gave the same figures for every row above. A wake with no EN drew 337.8 nA from VDD 20 ns after RST fell (2.353 ns after PD's release), 0.473 times the 714.4 nA that the macro idled at after a read, so no read started and no Q driver fought its clamp. A read requested 20 ns into a 40 ns power-down put word 0 on Q 5.496 ns after PD fell. After a read of word 15 cut off by PD, no Q rose before the wake's EN, which came 0.698 ns after RST fell, and word 0 was on Q 6.542 ns after PD fell. Each is within the rows that signoff/rom16x16.toml gives them.

The same signoff run plants three faults. bl_wl_short, a bitline shorted to a local wordline in the macro's GDS, fails lvs. header_min, the macro drawn with the header at the least w_header (2 um), wakes in 11.666 ns at ss_hot against the row's 10 ns, so the wake time row catches it. replica_quarter, the macro drawn with a quarter of the replica's drains contacted (the pull-down cells on WL0_0 and WL3_3 and half the load cells), survives: the mean sense margin at ff_cold is 722.4 mV over the 16 samples, the least 665.3 mV, against 735.6 mV as built, since the weaker replica fires SAE later.

## Figures on the schematic

The figures below are from `signoff run signoff/rom16x16.toml` in the clean-clone CI run of commit 994f03d, on two cores. Each row is taken at the corner that the specification gives it. The last column is the design before the read path was built, from the signoff run at commit ebe9f7c.

| Figure | Row's corner | Value | The specification's limit | Before, commit ebe9f7c |
|---|---|---|---|---|
| access_ns | ss_hot | 2.597 ns | at most 4 ns | 2.996 ns |
| access_ns (stretch row) | tt | 1.701 ns | at most 2 ns, met | 2.012 ns |
| wake_ns | ss_hot | 2.815 ns | at most 10 ns | 3.088 ns |
| read_pj | tt | 1.512 pJ | at most 2 pJ | 1.920 pJ |
| read_total_pj (stretch row) | tt | 2.549 pJ | at most 2 pJ, missed | 2.957 pJ |
| pd_na | tt | 0.939 nA | at most 10 nA | 0.956 nA |
| errors | tt, ss_hot, ff_cold | 0 at each | at most 0 | 0 |

The built read path reads faster and with less energy on the schematic. The energy parts (Energy parts against a hand count) show where the read saves against the design of commit 3af8879: the bitlines' part fell from 0.336 to 0.218 pJ and the wordline's from 0.120 to 0.058 pJ, since a read charges only its own column group's bitlines and local wordline, and the decoder, replica and control fell from 0.613 to 0.412 pJ. No run has split the access time's gain by stage. The stretch access row at tt, missed by 12 ps before, is met with 299 ps to spare. These are schematic figures; the column block's extraction and the mixed view below show what the wiring adds.

The margin bench ran with the kit's mismatch models, 16 samples (seeds 1 to 16) at each corner. The goal is the mean less four sigma, at least 50 mV.

| Corner | Mean (mV) | Sigma (mV) | Least sample (mV) | Greatest sample (mV) | Mean row (at least 50 mV) | Mean less 4 sigma (goal) |
|---|---|---|---|---|---|---|
| tt | 698.8 | 21.2 | 670.6 (seed 15) | 749.3 (seed 8) | met | 613.8 mV, met |
| ss_hot | 664.5 | 18.6 | 634.2 (seed 15) | 692.2 (seed 8) | met | 590.2 mV, met |
| ff_cold | 737.1 | 21.9 | 693.7 (seed 1) | 786.7 (seed 8) | met | 649.5 mV, met |

Before the read path was built, the same run at commit ebe9f7c gave means of 556.7, 458.7 and 592.5 mV with sigmas of 128.1, 146.0 and 134.0 mV, and the goal was missed at tt and ss_hot, because SAE fired before a weak cell's bitline had fallen in samples 9 and 15. The built replica sits on the local wordlines and fires SAE 133.5 ps after the slowest crossing at tt without mismatch, where the design before fired it 105.1 ps after (Margin method check), and the spread fell to about 20 mV. No run has separated the later SAE from the replica cells' sharing of the read's own wordline as the cause. The least sample of each corner was taken from each run's printed margin; which bit and word set it was not read out. signoff judges the goals on the extracted macro only; there they are met (Figures after extraction).

At ss, 1.62 V, -40 C, which the specification does not hold, the decision pair's threshold drops: 381 mV without mismatch (study Decision stage of the sense slice). The study Sense margin at ss, 1.62 V, -40 C ran the margin bench there with 16 mismatch samples at commit 994f03d, with a longer cycle, a later first read and a lower bracket: the mean is 387.5 mV, the sigma 18.3 mV and the least sample 330.5 mV, so the mean less four sigma is 314.3 mV, and every sample reads every bit right. On the design before the read path was built (commit ebe9f7c) the same study gave a mean of 106.2 mV with a sigma of 252.5 mV, and samples 4, 9 and 15 read a bit wrong at the SAE edge.

The wake study (Wake timing with EN before, at and after PD's release) ran 96 wakes at commit 036e346, at ss_hot and at ss, 1.62 V, -40 C, with EN 1 ns before, at and 1 ns after the release, words 0 and 15 and 8 mismatch samples each: no bit read wrong, no read ran twice, and the worst wake was 4.410 ns, at ss, 1.62 V, -40 C with EN 1 ns after the release.

The first periphery, before the energy changes, was run at commit 5502611 with `signoff sim signoff/rom16x16.toml read pattern leak --schematic --corner CORNER`: access 1.499 ns at tt, 2.144 ns at ss_hot and 1.097 ns at ff_cold, no pattern error, and leakage 0.938 nA at tt.

## Checks of the figures

tests/test_read_checks.py and tests/test_energy_checks.py run the macro at tt with the project's own ngspice runner and the kit's typical models. The results below are from `python -m pytest -p no:xdist -rxX -s tests/test_read_checks.py` and the same for tests/test_energy_checks.py, each on one core, on the tree of commit 994f03d.

| Check | Result at commit 994f03d |
|---|---|
| Access time against a sum of stage delays | The read bench gives 1.701 ns and the stage sum 1.423 ns, 19.6% apart (allowed 30%). The sum follows the read of a 1, and the bench's figure is the worst of both reads. |
| Leakage against the header's off-current | The leak bench gives 0.939 nA. One header finger simulated alone, times fifteen fingers, gives 0.847 nA, 10.8% lower (allowed 30%). The rest is the always-on part. |
| Two Q bits swapped | In a copy of the netlist with Q[0] and Q[1] exchanged, the pattern bench counts 22 errors, twice the 11 words of the image whose bits 0 and 1 differ. |
| Energy parts against a hand count of C V squared | Six of the eight parts lie within the allowed 25%, and two do not (below). |
| Margin method check | Word 0 agrees at the design's own timing; word 15, and both words with SAE forced, do not, and the copy of the bench with the planted bug is no longer caught (below). |

The stage sum (ocaromsizer/rom/estimate.py) follows the read of word 0 from EN through the request latch, the start latch and WLEN, then through the decoder's row line WL0 and the local driver to WL0_0, along the replica path to SAE and along the data path of bit 0 to its sense inverter, and from SAE through the latch and the Q driver into 20 fF. Each stage's time constant is the Elmore sum of its weakest conducting chain, with an effective resistance of 0.75 VDD over the saturation current, and a load of gate capacitance, drain junction capacitance and the drain overlap capacitance counted twice for the Miller effect. A stage's delay is its step delay (ln 2 times the time constant) and half its input's 10 to 90% time (2.2 time constants of the stage before) added in quadrature. A one-device deck measures the currents and capacitances per um at the same corner. The first form of the sum left out the overlap capacitance. On the netlist of commit f71e0ee it came to 1.112 ns against the bench's 1.461 ns, 31% apart, so the Miller term was added before the check was committed. On the built read path the sum puts WL0_0's rise at 0.851 ns, RBL's fall at 0.920 ns, SAE's rise at 1.085 ns and Q[0]'s rise at 1.423 ns after EN.

### Energy parts against a hand count

ocaromsizer/rom/handcount.py lists, for each part of the read of word 0 after word 15, the nets that the part charges from the supply and how often each rises, and sums C V squared with each net's capacitance taken from the netlist's devices (gate, junction and overlap capacitance per um from a one-device deck at tt). The simulated part is the split view's meter for that part over the bench's first read window.

| Part | Simulated (pJ) | Hand count (pJ) | Difference |
|---|---|---|---|
| Q drivers (without the 20 fF loads) | 0.0963 | 0.0803 | +20.0% |
| bitlines and sense inputs | 0.2183 | 0.2205 | -1.0% |
| wordline | 0.0578 | 0.0436 | +32.6%, a miss |
| precharge gate line | 0.1340 | 0.1176 | +13.9% |
| column select | 0.0400 | 0.0205 | +95.1%, a miss |
| SAE | 0.0751 | 0.0605 | +24.1% |
| sense slices | 0.4781 | 0.4419 | +8.2% |
| decoder, replica and control | 0.4123 | 0.3877 | +6.4% |

The two misses are each a net driven by one inverter from a NAND output (the local wordline WL0_0 and CS0). The count leaves out the current that flows through both devices of a gate while its input crosses, which would add to these parts most; no run has isolated that current, so the cause is not shown. The misses stay in the tests as expected failures (xfail, strict) and on signoff/pending as listed misses. SAE, a miss at +25.2% before the read path was built, now lies within the check at +24.1%, by a small step, so it may cross the line again with a small change. With divided wordlines the bitline part fell from 0.3356 to 0.2183 pJ and the wordline part from 0.1197 to 0.0578 pJ against the design before (commit 3af8879), since a read now releases and pulls down only its own column group's sixteen bitlines and turns on only its word's sixteen cells.

### Margin method check

tests/test_margin_method.py checks the margin bench against a second measurement at tt without mismatch. A voltage source in series with the worst bit's sense input is raised by bisection (8 steps between -100 and 1180 mV) until that bit reads wrong: for word 0 the source raises the falling input, for word 15 it lowers the steady one. The offset at the flip must agree with the bench's margin for that read within 20 mV. The check runs at the design's own SAE timing and with SAE driven by a source whose 50% edge comes 10 ps and 30 ps after the worst falling bit's crossing of its threshold, with the design's own SAE ramps and fall. A copy of the bench with a planted bug (tests/cases/margin_late.patch, which takes word 0's inputs 100 ps after the SAE edge) must fail the check at the design's timing.

The figures below are from `python -m pytest -p no:xdist -rxX -s tests/test_margin_method.py` on one core, on the tree of commit 994f03d, at tt without mismatch; times are after the first EN edge, and the worst falling bit's crossing is of its own threshold in that run.

| Case | SAE edge (ps) | Worst crossing (ps) | Bench margin (mV) | Offset at the flip (mV) | Within 20 mV |
|---|---|---|---|---|---|
| word 0, design's timing | 1043.4 | 909.9 | 753.9 | 747.5 | yes |
| word 15, design's timing | 1043.4 | 909.9 | 1127.9 | 1067.5 | no, a listed miss |
| word 0, SAE 10 ps after the crossing | 919.9 | 913.4 | 130.2 | 617.5 | no, a listed miss |
| word 15, SAE 10 ps after the crossing | 919.9 | 913.4 | 1131.5 | 1067.5 | no, a listed miss |
| word 0, SAE 30 ps after the crossing | 939.9 | 912.1 | 445.1 | 652.5 | no, a listed miss |
| word 15, SAE 30 ps after the crossing | 939.9 | 912.1 | 1131.2 | 1067.5 | no, a listed miss |
| word 0, design's timing, bench with the planted bug | 1043.4 | 909.9 | 759.0 | 752.5 | yes, so the bug is not caught, a listed miss |

Word 0 agrees at the design's own timing. The other five cases disagree and stay in the test as strict expected failures, each a listed miss on signoff/pending. With SAE forced close to the crossing, the input is still falling fast while the pair regenerates, so the bit stands a larger offset than the threshold of a held input gives: the bench's figure is the safe one there. Word 15's offset is 60 to 64 mV below the bench's figure at every timing, so the bench overstates word 15's margin by that much; word 15's margin is above 1 V in these runs, and the row's figure comes from word 0. In the offset run the source shifts the input through the precharge as well, so the input reaches its level from below, where the bench holds a level through the precharge; no run has isolated which of the two the slice follows.

The built read path fires SAE 133.5 ps after the worst crossing at tt, where the design before fired it 105.1 ps after (commit ebe9f7c). By then the falling inputs have nearly settled, so taking word 0's inputs 100 ps after the SAE edge, as the planted bug does, moves the bench's margin by only 5.1 mV, and the check no longer catches the copy of the bench with the bug. Its test stays in as a strict expected failure and a listed miss; no planted bug that the check catches at the design's timing has been found yet.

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

On the built read path, `signoff run` in the clean-clone CI run of commit 994f03d ran the column block's benches on its extracted netlist at the three corners. The margin bench bisects each slice's decision threshold as the macro's does, with 4 mismatch samples a corner. Its sources drive the local wordline WL0_0 (or WL3_3), the column selects, PCHB, each group's precharge line and SAE, with the edges that benches/column_edges.py measured on the built macro's schematic at commit 297751b (benches/column_edges.json). The column before, with the whole wordlines and the first slice's edges, is the last column, from the signoff run at commit ebe9f7c.

| Figure, extracted | tt | ss_hot | ff_cold | tt before, commit ebe9f7c |
|---|---|---|---|---|
| margin mean of 4 samples (mV) | 631.7 | 532.7 | 698.1 | 605.6 |
| margin sigma (mV) | 26.1 | 52.2 | 19.4 | 13.0 |
| energy from VDDI, less the loads (pJ) | 1.298 | 1.082 | 1.532 | 1.389 |
| local wordline, charge delivered times VDD (pJ) | 0.098 | 0.079 | 0.119 | 0.167 |
| column select (pJ) | 0.096 | 0.076 | 0.118 | 0.100 |
| precharge gate line, PCHB and the group's line (pJ) | 0.333 | 0.270 | 0.404 | 0.365 |
| SAE (pJ) | 0.090 | 0.071 | 0.111 | 0.091 |

The local wordline draws 0.069 pJ less than the whole wordline at tt, though it carries more wiring a line (17.4 to 21.9 fF, design review R30), because it drives 16 gates in place of 64. The energy from VDDI fell by 0.091 pJ, since only one group's bitlines swing. At ss_hot the sigma of the margin doubled against tt over 4 samples; the runs did not separate its cause.

## The built read path on the mixed view

The study Read path topology on the mixed view (run at commit 0cf3cc6) wrote each candidate of the architecture's Budgets section as a netlist change to a study copy of the mixed view: the macro run with the column block's extracted netlist in place of the array, precharge, mux and slices, and the decoder, replica, control and header as schematics. No combination reached the 1.75 pJ that the architecture holds that view to. Its best attempt, all four candidates with two replica cells on each local wordline, read at 2.187 pJ; all four with three cells read at 2.189 pJ, and the replica, slice and control changes without divided wordlines at 2.444 pJ on a fully programmed row.

This release builds that design with one change: the slice keeps its sense inverter, because the slice without it fails the margin method check (design review R25). The build has

- four local wordlines in each row, one for each column group, each driven by a local driver that gates the decoder's row line with the group's predecode, and the bitline precharge of each group on a line of its own, held low for the groups not read, while the mux output and slice precharge stay on PCHB;
- a replica with two pull-down cells on each local wordline and 16 load cells with their gates on VSS, 48 drains in all, with no dummy decoder stage or dummy wordline;
- the control that releases precharge from SAE's fall and sets the done latch from WLEN's fall, with a request latch clocked by EN's inverse alone and a Q clamp latch that SAE reaches only while the clamp is set.

The study The built read path on the mixed view (doc/studies/read_path_mixed.py, run at commit 994f03d with `taskset -c 5,6,7 python3 doc/studies/read_path_mixed.py --workers 3`) writes the mixed view of the built macro from `signoff extract` of rom16x16_column and gives the replica's bitline and each local wordline's run over the replica's columns wiring estimated from that extraction, since the replica has no layout.

| Figure on the mixed view | tt | ss_hot | ff_cold |
|---|---|---|---|
| read_pj, CI image (pJ) | 2.400 | | |
| read_pj, every cell of row 0 programmed (pJ) | 2.400 | | |
| read_total_pj (pJ) | 3.437 | | |
| access (ns) | 2.079 | 3.156 | 1.439 |
| margin over 4 mismatch samples: mean, sigma, least (mV) | 679.9, 11.3, 671.1 | 623.9, 12.8, 611.9 | 717.2, 17.1, 703.3 |

**read_pj on the mixed view at tt is 2.400 pJ**, 0.650 pJ past the 1.75 pJ that the architecture holds the mixed view to, and past the specification's 2 pJ. A read releases only its own group's bitlines and turns on only its word's cells, so programming every cell of row 0 leaves the figure at 2.400 pJ: the worst row's contents cost no more than the CI image's. The pattern bench read no error at tt, the wake at ss_hot took 3.694 ns and the leakage at tt is 0.939 nA. The margin bench ran there with longer cycles and a lower bracket than the signed-off bench, as the study says.

The read is 0.213 pJ above the topology study's best attempt. The sense inverter costs 0.184 pJ of it on this view (the attempts below), and the local wordlines carry more wiring than the study estimated: the extracted column block gives each one 17.4 to 21.9 fF, against the 13.9 to 14.7 fF of a whole wordline before, from which the study had scaled them (design review R30). By part, on the CI image: sense slices 0.662 pJ, decoder, replica and control 0.481 pJ, bitlines and sense inputs 0.449 pJ, precharge gate line 0.338 pJ, wordline 0.132 pJ, SAE and latch clocks 0.131 pJ, Q drivers 0.106 pJ and column select 0.096 pJ.

Three attempts on the built view were run with `taskset -c 5,6,7 python3 doc/studies/read_path_mixed.py --workers 3 --attempts` at commit 994f03d, on the tree with the attempts added to the study's script:

| Attempt | read_pj at tt (pJ) | Access at ss_hot (ns) |
|---|---|---|
| the periphery's read sizes at their lower bounds: w_wordline 0.84 um, one replica cell on each local wordline, no load cell | 2.295 | 3.174 |
| the slice without its sense inverter | 2.216 | 3.366 |
| both | 2.112 | 3.398 |

None reaches 1.75 pJ; the best, 2.112 pJ, misses it by 0.362 pJ. The slice without its inverter is also the one that the margin method check does not hold (design review R25), so its margins in the study are not a measure of its read. w_sense, w_q and w_precharge_out are at their lower bounds in the design already. What is left is in the architecture: the precharge gate line and the sense slices together draw 1.0 pJ of the read, and the read energy row stays open with the built design's 2.400 pJ and the best attempt's 2.112 pJ.

The replica on the mixed view, from the margin bench's first read without mismatch (times in ps, from WL0_0's rise):

| Corner | T_rbl | Chain | Data path | Chain lead | SAE after the slowest crossing | Chain lead at least T_rbl/4 | Quarter replica's SAE after the slowest crossing |
|---|---|---|---|---|---|---|---|
| tt | 297 | 150 | 225 | 75 | 222 | yes | 67 |
| ss_hot | 452 | 213 | 370 | 157 | 295 | yes | 63 |
| ff_cold | 198 | 114 | 145 | 31 | 167 | no | 58 |

On the schematic no count of replica cells or load cells meets the replica rules (study Replica cell counts against the replica rules, run at commit 994f03d over one to four cells and 0, 16 and 32 load cells): the chain leads the data path by 6 to 9 ps at tt and 28 to 36 ps at ss_hot, and trails it by 4 to 6 ps at ff_cold, against a T_rbl/4 of 20 to 65 ps. On the mixed view the bitlines' wiring slows the data path more than the chain, so the rule holds at tt and ss_hot and fails at ff_cold by 19 ps. At every corner of both views a replica with a quarter of its drains fires SAE 54 to 127 ps after the slowest mux output crosses its slice's threshold, so the fault ``replica_quarter`` as the architecture words it would not be caught by the mean margin row. Planted in the macro's layout, it survives on the extracted macro too (Figures after extraction). The design is not weakened to catch it.

## Not yet shown

- The cycle bench, which must find the least cycle at every corner and at ss, 1.62 V, -40 C.
- A margin method that agrees with a series source when SAE comes close to the crossing, and for word 15, and that catches the copy of the bench with the planted bug (Margin method check).
- A replica that meets the replica rules at every corner and whose quarter fires SAE before the slowest mux output crosses its threshold; no count of cells or load cells does either on the built schematic (The built read path on the mixed view), and the earlier studies SAE time against replica cell count and Attempts at a replica whose quarter fires SAE before the slowest crossing found none on the design before.
- A read at 1.75 pJ on the mixed view; the built read path reads at 2.400 pJ there, and the best of three attempts at 2.112 pJ.
- The slice without its sense inverter, which would save 0.184 pJ on the mixed view, is not built (design review R25).
- Reads at the stated 5 ns cycle at ss_hot on the extracted macro, a read energy under 2 pJ after extraction, and a macro within 3000 um2 (Figures after extraction).
- Wire resistance: the extraction gives wiring capacitance only.
