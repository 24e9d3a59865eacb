Design review
=============

Before any design work, three reviewers who had no part in the architecture, and who got only the requirements and the architecture, worked failing cases through it. Findings R1 to R11 come from them, and R12 was found while the architecture was being changed to fix those findings. R17, R18, R19 and R21 come from the second review of the Design review of the architecture, which took the read path on its schematic and the column block after extraction. The table keeps each finding with its fix and the test or run that covers it. Where the last column says Planned, the architecture names a test or run that is not built yet.

Findings
--------

The numbers in the failing cases come from the probes and counts of the review. They were not run again for this table.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 34 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1 Read energy
     - Word 0 read after word 15 at tt, 1.8 V drew 2.30 and 2.84 pJ in two device-level probes with the 20 fF loads included, against a 2 pJ limit. The allocation had left out the precharge gate line, the column select and the load of the Q drivers themselves.
     - high
     - The row counts energy as Liberty counts internal energy, less C V squared of the loads that the read charges, and the total is printed as a stretch row. The allocation is rebuilt from the probed parts, the wordline falls at SAE and one SAE gate drives each slice.
     - ``test_one_sae_gate_drives_each_slice`` in ``tests/test_macro.py`` holds the sense slice to one SAE-gated device. The energy bench (``read_pj``, ``read_total_pj``) runs in sign-off on the schematic. The study Read energy by part prints each part by supply group against the allocation. The first periphery drew 2.47 pJ in that study and the narrowed design draws 1.90 pJ at commit 036e346, under the specification's 2 pJ, with the sense slices and the control still over their own allocations. ``tests/test_energy_checks.py`` compares the parts with a hand count of C V squared.
   * - R2 Wake
     - At ss_hot, PD falls and EN rises together while VDDI is at 0.05 V. The control has no supply at the edge and its reset is released as VDDI ramps, so no read starts, or the latches power up at 1 and Q rises with VDDI.
     - high
     - An always-on request latch, VDDI-good detector and reset are placed on VDD. The read starts from the latched request once VDDI is good, and the Q clamps hold Q low until the first capture.
     - The wake bench (``wake_ns``) runs in sign-off on the schematic at ss_hot. The study Wake timing with EN before, at and after PD's release runs EN 1 ns before, at and 1 ns after the release of PD, words 0 and 15, at ss_hot and at ss, 1.62 V, -40 C, with 8 mismatch samples each. In all 96 runs word 0 and word 15 read right with no second read, the worst wake was 4.410 ns (ss, 1.62 V, -40 C, EN 1 ns after the release) and the worst capture 3.194 ns, at commit 036e346. The three wake sequence runs (no EN, an EN inside a short power-down, a read cut off by PD) are not built and stand in the reason of the open row ``rom16x16:spec:wake_time``.
   * - R3 Replica fault
     - Four-cell bitlines discharge in 56 to 150 ps and a replica with the same load fires SAE on its delay chain, so a quarter replica moved SAE by 3 to 22 ps and left the margin at 0.4 to 0.8 V. The margin bench also could not reach SAE or the sense inputs, because sign-off probes only labelled nets of a layout under a planted fault.
     - high
     - The replica wordline is driven through a dummy decoder stage and dummy wordline, the replica bitline is loaded mainly by cell drains, and its detector fires SAE just after the slowest mux output crosses. SAE, the sense inputs, the replica bitline and VDDI are labelled in the top cell, and the fault is entered at the tightest corner.
     - Built in the macro's schematic (``rom_replica``): a 48-cell replica bitline with 3 cells on the replica wordline (8 until commit 036e346), a copy of the last decoder stage and a full row of gate load. ``tests/test_macro.py`` checks the cell counts and that SAE, the mux outputs, RBL and VDDI are named at the top level. The study SAE time against replica cell count shows that a quarter replica still fires SAE 43 to 67 ps after the slowest mux output crosses its threshold at commit 036e346, and the study of attempts at a quarter-sensitive replica, run on the earlier design with 8 pull-down cells, shows that the one attempt that moved it ahead of the crossing made the design's own mean margin miss its rows. Both stand on ``signoff/pending`` as a listed miss, and the ``replica_quarter`` fault is not planted yet.
   * - R4 Budget scale
     - The budget was the inverse normal CDF of eta times s_max, with s_max at 3 to 4 for 4 to 8 parameters, so eta = 0.99 protected 7 to 10 sigma. The ``cdf_for_inverse`` fault (0.84 s_max, still near 3 sigma) would then pass all 40 runs.
     - high
     - The budget is the inverse normal CDF of the per-row target in whitened sigma units. The largest sampled excursion only sets a ceiling above which a budget is refused, and eta must lie between 0.5 and 1.
     - ``tests/test_budget.py`` (the mapping at 0.5 and 1, refused, 0.9, 0.99 and 0.9999, and budgets just under and over s_max) and the 40-run yield of the proof problem at 0.9 and 0.99 in ``tests/test_proof.py``. The ``cdf_for_inverse`` fault (a budget of 0.84 instead of 2.33 at eta = 0.99) is caught in sign-off: 35 of 40 runs met the delay row where at least 37 must (a run of the patched copy on the tree of the change that added the budget).
   * - R5 GP form
     - A lower limit such as a margin of at least 50 mV gives a constraint that is not convex in log space, and a zero or negative sample has no finite logarithm. A flipped budget sign makes a negative coefficient, so the ``budget_sign`` fault would crash the solver instead of failing the yield check.
     - medium
     - Figures with a lower limit are fitted as reciprocals, and a non-positive or missing sample stops the fit with a count. Posynomial-at-most-posynomial constraints are solved by sequential condensation, so the flipped budget is solved and under-protects.
     - The negative-sample, NaN and missing-column tests of ``tests/test_fits.py`` and ``tests/test_budget.py``, the two problems solved with scipy and with cvxpy in ``tests/test_gp.py`` (within 0.1%), and the ``budget_sign`` fault, whose patched engine solves the flipped row by condensation and then fails the yield check (0 of 40 runs).
   * - R6 CI image
     - With bit b of word w at row w div 4 and column 4b + (w mod 4), a physical checkerboard makes every word 0xFFFF or 0x0000. Reversed Q order and swapped slices, rows or column selects then read zero errors, and LVS cannot tell two identical rows apart.
     - medium
     - Words 6 to 9 (0x00FF, 0x0F0F, 0x3333, 0x5555) give every bit a code of its own, words 0 and 15 are the corner words, and the rest are a checkerboard on word and bit. A test applies each permutation to the expected data and must find errors.
     - ``tests/test_permutations.py`` (two Q bits swapped, bit order reversed, two rows swapped, two column selects swapped, each of which must give errors). The pattern bench reads every word with no error on the schematic at the three corners, and ``test_pattern_finds_two_swapped_q_bits`` in ``tests/test_read_checks.py`` counts 22 errors on a copy of the macro with Q[0] and Q[1] exchanged, twice the 11 words whose bits 0 and 1 differ.
   * - R7 Uncertainty size
     - Whitening one threshold per transistor (about 1,000) needs more than 1,000 runs per design point and corner for the gradients. That comes to about 470 core-hours for the sizing at eta = 0.99.
     - high
     - A few device-group threshold offsets are fit variables, and their gradients come from the fitted posynomial. The engine prints the run count times the measured seconds of one run before it samples.
     - ``tests/test_proof.py`` compares the proof problem's six group gradients with finite differences in ngspice. The last stage's, which set most of the budget, agree within 7%; the first two stages' small gradients miss by 24% to 146%, a strict expected failure listed as ``miss:proof_small_gradients``.
   * - R8 CI time
     - One read of a 917-transistor stand-in took 31 s on one core, and the planned benches came to 93 core-minutes of ngspice. With DRC, LVS, PEX, rebuilds and pytest added, CI would run past 60 minutes on two cores.
     - high
     - Each bench reads only what its figure needs (two reads for the margin, one sweep for all thresholds, each word once for the pattern), and the replica fault runs at one corner. The CI budget is kept in the README as runs times measured seconds.
     - The margin bench reads two words and takes all sixteen thresholds from one sweep in the same run. The README's CI budget gives each bench's runs times its seconds measured on one core, 2783 s for the whole spec check with 16 margin samples at each corner (23 minutes on two cores), and the stage times of a clean-clone run on two cores. pytest runs on two workers to stay within its five minutes. Planned: the timed whole run on the first extracted macro.
   * - R9 Acceptance odds
     - With each of m rows sized to 99%, all 40 runs at both ss and ff pass with probability 0.99 to the power 40m. For m = 2 that is 0.45.
     - medium
     - Eta is the joint target, split as (1 - eta)/m per row. The yield check prints the expected probability of zero failures, and a failing run is listed as a miss and not drawn again with another seed.
     - The yield check of the proof problem in ``tests/test_proof.py`` and ``ocaromsizer size``, held within the binomial bounds of eta at 0.9 and 0.99 (each tail at most 0.5%). It prints eta to the 40th beside the count and lists each failing run.
   * - R10 Datasheet source
     - The datasheet was to be made from the report.json of the same run. Sign-off empties that report when the run starts, so the datasheet would read an empty report.
     - low
     - The datasheet reads a committed record of the sign-off figures, written from report.json after a run.
     - Planned: the ``[[rebuilt]]`` check in sign-off, which compares the committed datasheet with the rebuilt one.
   * - R11 Covariance factor
     - A Cholesky factor of the spatial covariance fails when two devices share a coordinate (for example every device of a standard cell placed at the cell origin).
     - low
     - Devices take the coordinates of their gate centres, and offsets are drawn through a symmetric square root from an eigendecomposition.
     - ``tests/test_spatial.py``: two devices at one place draw the same offset through the eigendecomposition's root, rho at lambda and at twice lambda against hand values, and a copy with the distance and lambda swapped fails that hand test.
   * - R12 Shared drain
     - The first bitcell let two rows share a drain contact, so one contact programmed both bits of the pair. A bit of word w could then not differ from the same bit of word w + 4.
     - high
     - Two adjacent rows share a source line, and every cell has a drain and a contact site of its own.
     - The drain-contact count against programmed bits for every supported size in ``tests/test_array.py``, the LVS of the array block in sign-off, and the pattern bench on the macro's schematic.
   * - R17 Margin instant
     - With SAE forced early at tt, the first slice's latch stayed open through the SAE pulse and the mux output kept falling until the column select closed, so a bit first read right where the bench's margin at the SAE edge was -1065.7 mV (study Margin method against advancing SAE at commit 036e346, on the first slice). The margin was taken at an instant that did not decide the read.
     - high
     - The slice decides at SAE's rising edge in a regenerative pair, and the side that falls first cuts the other's pull-down off, so SN no longer moves the result once the pair has decided. The method is checked with a source in series with the worst bit's sense input, bisected until the bit reads wrong. At the design's own timing word 0 agrees: the bench gives 716.2 mV and the offset 707.5 mV. Word 15 does not: 1067.2 mV against 1017.5 mV (commit ebe9f7c). On the built read path the two are 753.9 against 747.5 mV and 1127.9 against 1067.5 mV (tree of commit 994f03d), and the check no longer catches the copy of the bench with its planted bug (``miss:margin_method_late_bench``).
     - ``tests/test_margin_method.py``; the cases that disagree are strict expected failures and listed misses (``miss:margin_method_*`` on ``signoff/pending``).
   * - R18 Decision threshold
     - With the input cut off at SAE, the first slice decided by a ratioed write of its latch against the holding pfets, and its held-input trip lay 26 mV below the sense inverter's switching point at tt and 168 mV below it at ss, 1.62 V, -40 C, so a bench that used the inverter's switching point overstated word 0's margin.
     - high
     - The pair writes against no holding pfet: D and DB are precharged by PCHB and only the pair's own cross-coupled pfets pull up. The margin benches bisect each slice's held-input decision threshold through its own SAE pulse from the read's prior state, in the same run and mismatch sample. The length of the DB-side nfet, 1.5 um, was chosen from the study Decision stage of the sense slice: at 1.0 um the threshold falls below the bench's bracket at ss, 1.62 V, -40 C, and at 2.0 um it rises above it at tt and ss_hot. Without mismatch the threshold is 747, 710 and 790 mV at tt, ss_hot and ff_cold but only 381 mV at ss, 1.62 V, -40 C. With mismatch at that corner (study Sense margin at ss, 1.62 V, -40 C, commit ebe9f7c) the thresholds fall to 0.14 to 0.34 V, the mean margin is 106.2 mV with a sigma of 252.5 mV, and 3 of 16 samples read a bit wrong at the SAE edge. On the built read path the same study (commit 994f03d) gives a mean margin of 387.5 mV with a sigma of 18.3 mV, a least sample of 330.5 mV and no bit read wrong, so the listed miss is closed; the threshold itself is still lower there than the first slice's held-input trip of 0.581 V.
     - The study Decision stage of the sense slice (thresholds at tt, ss_hot, ff_cold and ss, 1.62 V, -40 C against the nfet's length), the margin bench with 16 samples a corner in ``signoff run``, and the study Sense margin at ss, 1.62 V, -40 C, rerun at commit 994f03d.
   * - R19 Replica quarter
     - A quarter replica fired SAE 43 to 67 ps after the slowest crossing on the first slice: T_rbl was 55 to 128 ps and the detector-to-SAE chain lagged the data path by 29 to 35 ps. Cutting the input off at SAE changes none of this.
     - high
     - Not made in this change; the sweep was rerun on the new slice to measure the terms, and no design value was changed. With the design's 48 replica cells, T_rbl is 154, 261 and 87 ps and the detector-to-SAE chain leads the data path by 50, 117 and 13 ps at tt, ss_hot and ff_cold, so both conditions hold at tt and ss_hot and neither holds at ff_cold. A quarter replica shortens T_rbl by only 36% to 51%, not the 75% that both conditions assume, and still fires SAE 35, 40 and 27 ps after the slowest crossing, with margins of 448, 331 and 505 mV without mismatch. The case stays a listed miss.
     - The study SAE time against replica cell count, rerun on the new slice; the ``replica_quarter`` fault waits on the replica's layout.
   * - R21 Method check sensitivity
     - At the design's own timing the falling input moves slowly at SAE and word 15's input is steady, so a bench instant 20 ps late would still agree with the series source within 20 mV.
     - medium
     - The check also runs with SAE forced 10 ps and 30 ps after the worst bit's crossing, and a copy of the bench that takes the input 100 ps after the SAE edge must fail it. It does: that copy gives 742.3 mV against the offset's 707.5 mV at the design's timing. With SAE forced, word 0 disagrees widely: 109.3 mV against an offset of 577.5 mV at 10 ps and 379.2 mV against 617.5 mV at 30 ps, because the input keeps falling fast while the pair regenerates, and the held-input threshold does not see that.
     - ``tests/test_margin_method.py`` (the planted copy is ``tests/cases/margin_late.patch``); the forced cases are listed misses.


Cases from a second reading of the architecture
-----------------------------------------------

The four cases below were found by reading the architecture and the specification only, so each severity is a judgement from that reading. The control and the sense slice now keep each rule in the macro's schematic, and the three wake sequence runs are sign-off benches.

.. list-table::
   :header-rows: 1
   :widths: 12 34 8 26 20

   * - Case
     - Failing case
     - Severity
     - Rule the design must keep
     - Status
   * - Output latches after wake
     - PD falls after a long power-down and no EN follows. The output latches settle at random as VDDI ramps, because the reset covers only the control, and every latch at 1 turns on the pfet of its Q driver while the clamp holds Q low. A driver that moves 20 fF by 0.81 V in 0.4 ns supplies at least 40 uA, so sixteen can draw 0.65 mA or more until a read comes.
     - high
     - The always-on reset must also clear the output latches, or the Q drivers must stay off until the first capture. A bench checks the supply current after a wake with no EN.
     - Built in schematic: the reset (RST) clears each output latch through an nfet on its latch node in ``rom_sense``. The run with no EN after a wake waits on the wake bench, and the rule stands in the reason of the open row ``rom16x16:spec:wake_time``.
   * - Request during power-down
     - EN rises 20 ns after PD rises, while VDDI still holds its stored charge (with Q at 0x0000 no driver drains it through a clamp). The read runs on that charge with the header off and its capture clears the request, so no request is left when PD falls.
     - high
     - The control reset must be held while PD is high as well as until VDDI is good, and the request must not clear during reset. A wake run with a short power-down and EN inside it checks this.
     - Built in schematic: the VDDI-good latch in ``rom_control`` is cleared while PD is high, reset holds until it is set again, and the done signal clears the request only out of reset. The wake run waits on the wake bench, and the rule stands in the reason of the open row ``rom16x16:spec:wake_time``.
   * - Stale request
     - A read interrupted by PD leaves the always-on request set. At the next wake the stale request starts a read of the old address before the EN edge of the host, and that edge then adds nothing. Nothing puts the request latch in a known state at VDD power-up either.
     - high
     - The request latch must be cleared at VDD power-up and on the rising edge of PD, and later EN edges must still be accepted. Both sequences are simulated with EN after VDDI is good.
     - Built in schematic: a power-on reset and a pulse on PD's rising edge clear the request flip-flop, which takes EN edges after the pulse. The sequences wait on the wake bench, and the rule stands in the reason of the open row ``rom16x16:spec:wake_time``.
   * - Cycle time
     - The datasheet states the least time between EN edges, but no bench measures it or reads at it, and sizing for least energy can shrink the precharge. Word 0 is read and then, one cycle later at ss, 1.62 V, -40 C, a word whose unprogrammed bits lie on bitlines that the read of word 0 discharged.
     - medium
     - Cycle time must be measured at every corner and at ss, 1.62 V, -40 C, and sizing must hold a cycle-time constraint. The pattern bench reads at that cycle, with a word read right after word 0 for which every bitline it leaves high must have been restored.
     - Partly built: the pattern bench reads at the stated 5 ns cycle with word 12 right after word 0, with no error at the three corners on the schematic. The cycle bench and the sizing constraint are not built, and the rule stands in the reason of the open row ``rom16x16:spec:read_pattern``.

Cases found while building the benches
--------------------------------------

The wake, energy and margin benches and their studies turned up the cases below. Each was simulated on the macro's schematic, and each study names the command and commit that made it.

.. list-table::
   :header-rows: 1
   :widths: 12 34 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Array without junctions
     - The netlister wrote the bitcells, the precharge pfets and the mux devices with width and length only, so the kit's models gave the bitlines and mux outputs no junction capacitance. The schematic's read energy came out low and its bitlines fell faster than a drawn array's will.
     - medium
     - The array's devices carry the same drain and source areas as the periphery's. The read energy rose over the limit with them, and the control and the output latch were narrowed again to bring it back under.
     - The hand count of the bitlines' energy in ``tests/test_energy_checks.py`` (now within 6%), and the LVS of the array block in sign-off.
   * - Margin taken at the wrong instant
     - The specification takes the sense margin at the SAE edge, but the output latch stays open for the whole SAE pulse and the mux output keeps falling until the column select closes, several gate delays later. With SAE forced early, word 0 still reads right with the margin at the SAE edge near -1 V, so the margin method's zero is not where a bit flips.
     - medium
     - The slice now decides at SAE's rising edge (R17 above). The study Margin method against advancing SAE was run on the first slice and has not been run again; the method check that replaces it is ``tests/test_margin_method.py``.
     - ``tests/test_margin_method.py`` and its listed misses ``miss:margin_method_*`` on ``signoff/pending``.
   * - Quarter replica against the margin rows
     - A quarter replica (12 cells, with the design's pull-down cells on the replica wordline) still fires SAE after the slowest mux output crosses its threshold at every corner, so the planned ``replica_quarter`` fault would leave the mean margin above 50 mV: 509 to 679 mV with 3 pull-down cells. Three attempts, on the design with 8 pull-down cells, sped up the SAE path. The one that moved the quarter replica ahead of the crossing at all three corners also moved the design's own SAE so close to the crossing that the mismatch samples put the mean margin below 50 mV at every corner.
     - high
     - None found. With 8 pull-down cells the replica's share of the SAE time (30 to 63 ps between a quarter and a whole replica) was about the spread that mismatch puts between the replica and the slowest bitline; with 3 it is 41 to 96 ps. Taking the replica bitline's fall as linear in its cell count, the sweep puts the rest of the SAE path (replica wordline, detector and SAE driver) after the slowest crossing on its own at tt, so no cell count lets a quarter replica fire first; only a faster fixed path would, and on the earlier design that cost the margin rows. This is read from the sweep and not simulated apart. The case stays a listed miss, and the fault is planted with the replica's layout.
     - The studies SAE time against replica cell count and Attempts at a replica whose quarter fires SAE before the slowest crossing, and ``miss:replica_quarter_schematic`` on ``signoff/pending``.
   * - Margin goals with eight pull-down cells
     - With 8 replica cells on the replica wordline, SAE fired 44 to 73 ps after the slowest mux output crossed its threshold without mismatch. With the kit's mismatch (16 samples a corner) the mean less four sigma came to -432, -550 and -516 mV at tt, ss_hot and ff_cold, and samples at every corner read a bit wrong at the SAE edge.
     - high
     - The replica bitline is pulled down by 3 cells (commit 036e346), so SAE fires 85 to 165 ps after the slowest crossing. The access time at ss_hot rose by about 40 ps and the read energy at tt by about 20 fJ.
     - The margin bench with 16 samples a corner in ``signoff run`` (Read path of the ROM macro, Figures on the schematic), and the study SAE time against replica cell count.

Review of the read path topology
--------------------------------

Extraction of the column block put the read past its limit, so the read path's topology was changed on the mixed view (Read path of the ROM macro, Read path to build). One reviewer, who got only the requirements, the architecture and a description of the proposed change, worked failing cases through it. Each severity is a judgement from that reading, and the reviewer ran no simulation. The proposal described the four candidates together; the findings below are the reviewer's cases, with what the study Read path topology on the mixed view (commit 0cf3cc6) showed where it bears on them.

.. list-table::
   :header-rows: 1
   :widths: 12 34 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R23 Precharge held off after a wake
     - With precharge released by START and DONEB or SAE, a VDDI ramp with the replica bitline at 0 V would raise SAE through the detector, hold every precharge off, and leave the bitlines and the replica unrestored for the first read.
     - high
     - None needed: SAE is the detector gated by ARM, which START drives, and reset holds START clear, so SAE cannot rise outside a read. The proposal's text left ARM out.
     - The wake bench at ss_hot ran on every view of the study but the bare mixed view (3.49 to 4.14 ns, the read of word 0 right), and on the same views the pattern bench at tt read every word of the image with no error. The three wake sequence runs (``benches/wake_idle.sp``, ``benches/wake_short.sp`` and ``benches/wake_stale.sp``) run in sign-off at ss_hot on the extracted macro, against rows of the project's own.
   * - R24 Replica load and pull-down alike
     - With three cells on each of sixteen local wordlines, the replica bitline's 48 drains are all pull-down cells, so every cell count gives about 16 drains a pulling cell, and a replica drawn with a quarter of its cells either leaves words without a replica cell or keeps the same ratio, so ``replica_quarter`` cannot be planted as the table words it.
     - high
     - Load cells with their gates on VSS stand beside the pull-down cells, and their count is a size of its own (``replica_loads``) beside the pull-down count (``replica_cells``). The built replica has two pull-down cells on each local wordline and 16 load cells, 48 drains. No count of either meets the replica rules: on the built schematic the chain leads the data path by 6 to 9 ps at tt and trails it by 4 to 6 ps at ff_cold, so the rule's T_rbl/4 is out of reach, and a quarter replica fires SAE after the slowest crossing at every corner.
     - The study Replica cell counts against the replica rules on the built schematic, and ``miss:replica_rule_built_read_path`` on ``signoff/pending``. The ``replica_quarter`` fault waits on the replica's layout.
   * - R25 Sense input on the pair after SAE's edge
     - Without the sense inverter, MO gates the pair's D-side nfet while SAE is high, and the pair kicks MO down by up to 0.38 V, which a held-input threshold never sees. The margin rows would then stop measuring the read.
     - high
     - The build keeps the slice with its sense inverter, which stands between MO and the pair, and the slice without it is not built. It would save about 0.17 pJ on the mixed view, and it stays open until a slice without the inverter brings the margin method check within its 20 mV or has an input stage that SAE cuts off.
     - A run of the margin method check's functions on the new slice at tt (commit 3cd7fa5's tree with the study slice in place) gave 827.5 mV at the flip against the bench's 864.0 mV for word 0, outside 20 mV, and 737.5 against 901.5 mV for word 15. Listed as ``miss:lean_slice_margin_method`` on ``signoff/pending``.
   * - R26 Replica at the near end
     - Replica cells beside the decoder see a local wordline's rise before its far end does, and the margin bench reads only word 0 as a falling read, so a word of another group with its replica cells strong in a mismatch sample can fire SAE early at its far bit without the bench seeing it.
     - medium
     - The replica cells sit at the far end of the local wordlines: the replica block abuts the array's right edge, and the decoder drives the wordlines from the left (commit c0eaead), so the signed-off figures of the extracted macro include each wordline's run to the replica. Reading a falling word of each column group in the margin bench is a change to the architecture's bench table, not made yet.
     - The replica's layout at the far end, and the macro's extracted benches (clean-clone CI of commit 4670f14); the corner crossings study ran the wiring at 0.85 and 1.15 times its extracted value (study Corner crossings of the extracted macro, commit 4670f14). Planned: the margin bench with a falling read in each column group.
   * - R27 Done latch reset and the request clear
     - If the done latch's reset were not tied to START, the request clear could hold every later EN off, clear a request made in power-down, or let a request set again while EN is held high.
     - medium
     - None needed: the done latch clears when START falls (DONEB is NAND of START and DONE), so the clear is a pulse that ends with the read, and reset blocks the clear.
     - The pattern bench's sixteen reads at the stated cycle and the wake bench, on every view of the study with the new control. The three wake sequence runs, each requesting word 0, in sign-off at ss_hot on the extracted macro.
   * - R28 Q clamp cleared from the VDDI side
     - A clamp latch written through a pass nfet from SAE could be cleared by a glitch while VDDI ramps, or fail to clear at ss, 1.62 V, -40 C and hold Q against its driver.
     - medium
     - None needed: SAE reaches the clamp latch through a full-swing NAND on VDD that reset and the clamp's own state qualify, not through a pass device. The proposal's text did not say so.
     - The wake bench at ss_hot on the study's views. Planned: the study Wake timing with EN before, at and after PD's release on the new control.
   * - R29 Capture window
     - SAE's width now comes from a few control gates while a programmed bit resolves through the 1.5 um nfet, so at ss, 1.62 V, -40 C a bit just past its threshold might not write the latch before D and DB are precharged again.
     - medium
     - The new control's SAE pulse is longer than the present one's, because the done latch waits for WLEN's fall. Whether it is long enough at the cold slow corner is not shown.
     - Planned: the margin bench at ss, 1.62 V, -40 C on the built slice and control.
   * - R30 Four local wordlines per row
     - With the default column map each local wordline runs the full width, so each row needs four tracks, which may grow the row by about 1.1 to 1.5 um and press the area row, and the wordline saves only its gate share.
     - medium
     - The array block is drawn with four local wordlines a row. Each cell is turned so that its gate is a poly stub of its own, contacted up to one of four metal2 tracks a row at a 340 nm pitch, and the row grows from 710 to 1675 nm. The 16x16 array block is 676.5 um2 (457.7 before) and the column block 1292.3 um2 (1073.5 before), under the 1700 um2 that the architecture gives them, so the fallback to two local wordlines was not needed. Each local wordline carries 17.4 to 21.9 fF of wiring against 13.9 to 14.7 fF for a whole wordline before, most of it coupling to the neighbouring local lines, so the study's estimate was low. The whole block was drawn and extracted at once, not one row first.
     - drc, lvs and pex of ``rom16x16_array`` and ``rom16x16_column`` in ``signoff run``, ``bl_wl_short`` (now a short from bitline 0 to the local wordline WL0_0), the study Array block at every supported size (all twelve sizes clean in drc and lvs), and the built read path on the mixed view.
   * - R31 Figures for each candidate
     - The proposal gave no figure for each candidate, so a smaller set might reach the target or the set might miss it.
     - medium
     - Each candidate was simulated alone and in combination on the mixed view. None reaches 1.75 pJ, and the best, 2.187 pJ, needs all four.
     - The study Read path topology on the mixed view.
