# ocaromsizer

ocaromsizer compiles small precharged NOR mask ROMs for the SKY130 process. The ROMs serve duty-cycled sensor chips, which read their configuration once on wake and then power the ROM down. You give the compiler a word count, a word width and a ROM image. It draws the layout with klayout.db, writes a netlist from the same configuration, and a sizing engine will choose the device sizes from a yield target.

This release draws the whole 16x16 macro `rom16x16`: the array block (bitcells, the bitline precharge row, the 4:1 column mux, the mux output precharge row, substrate and well taps, and strap columns), the column block, which adds a sense slice under every four columns, the replica block at the array's right edge, the row decoder at its left, the control under the decoder and the power-down header under the replica, joined by the macro tiler into one top cell with its pins, straps and labels. The netlister writes the same macro as a schematic, and `signoff` runs the specification's benches on the macro's extracted netlist. The macro misses rows of the specification after extraction (its area, its read energy and its reads at the stated cycle at ss_hot, among others); signoff/pending lists them with their figures, and every other open item. The sizing engine samples and fits figures, and its later steps are not built yet.

## Tools you need

| Tool | Use |
|---|---|
| Python 3.11 | the compiler and its tests, in a virtual environment that `make` creates |
| SKY130 process kit (sky130A) | layer numbers and rules come from it; `PDK_ROOT` must point at the folder that holds sky130A |
| `signoff` | the project's sign-off command, which runs DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction and the specification's benches |
| ngspice | the project's own checks of the benches and the read path, one thread a run |

Only the last line of `signoff run`, when it reads SIGNOFF PASS, means that a design is signed off. SIGNOFF OPEN means that every failing item is on the open-items list.

## Getting started

Two commands do all the set-up on a fresh machine:

```
make          # creates .venv and writes the 16x16 views into build/
make test     # builds, runs pytest, runs signoff and prints the open items
```

`make` writes these files:

| File | Contents |
|---|---|
| build/gds/rom16x16_array.gds | layout of the array block, drawn by the tiler |
| build/gds/rom16x16_array.spice | hierarchical netlist of the array block, written by the netlister |
| build/gds/rom16x16_column.gds, build/gds/rom16x16_column.spice | the column block (array block and sixteen sense slices), drawn by the tiler and written by the netlister |
| build/gds/rom16x16_replica.gds, build/gds/rom16x16_replica.spice | the replica block, drawn and written by its generator (ocaromsizer/rom/cells/replica.py) |
| build/gds/rom_sense_min.gds, _mid, _max (and .spice) | the sense slice drawn at the lower bounds, the middle and the upper bounds of w_sense and w_q |
| build/gds/rom_header.gds, build/gds/rom_header.spice | the power-down header at the configuration's w_header and l_header |
| build/gds/rom_header_min.gds, _max (and .spice) | the header drawn at the lower and the upper bounds of w_header and l_header |
| build/gds/rom16x16_rowdec.gds, build/gds/rom16x16_rowdec.spice | the row decoder, drawn to sit left of the array block, and its subcircuit |
| build/gds/rom16x16_control.gds, build/gds/rom16x16_control.spice | the control, drawn as rows of gates by its generator (ocaromsizer/rom/cells/control.py and rows.py), and its subcircuit |
| build/gds/rom16x16.gds | the whole macro, drawn by the macro tiler (ocaromsizer/rom/macro.py) |
| build/spice/rom16x16.spice | the macro's schematic: the array block and the periphery, written by the netlister |
| build/cells/*.gds, build/cells/*.spice | each leaf cell as its generator writes it (the periphery cells have no GDS here; theirs are in build/gds) |

The tiler and the netlister both start from the configuration and share only the leaf cell generators. The tiler places and wires the cells, and the netlister connects the same cells by net name, so LVS compares two independent descriptions of the block's wiring.

## Configuration

A configuration is a TOML file such as designs/rom16x16.toml:

```
[rom]
name = "rom16x16"
words = 16
bits = 16
image = "../tests/cases/rom16x16_ci.hex"

[sizes]
w_precharge_out = 0.42
w_wordline = 1.26
replica_cells = 2
replica_loads = 16
w_sense = 0.42
w_q = 0.84
w_header = 30.0
l_header = 0.16
```

The image path is relative to the configuration file. Word counts of 8, 16, 32 and 64 and word widths of 8, 16 and 32 bits are supported. A macro named WxB holds W words of B bits, and its array has W/4 rows and 4B columns because the column mux is always 4:1.

The image file has the format that Verilog's `$readmemh` reads: one hexadecimal word per line, in word order, with as many digits as the word width needs, and `//` comments. A programmed bit reads as 1 on Q. Bit b of word w lies in row w div 4 and column 4b + (w mod 4).

Sizes are in um. The column pitch fixes the bitcell, the bitline precharge pfet and the mux pass gates at 0.42 um wide and 0.15 um long. The mux output precharge pfet is drawn as one to four 0.42 um fingers, so `w_precharge_out` can be 0.42, 0.84, 1.26 or 1.68. The periphery sizes (`w_wordline`, `w_sense`, `w_q`, `w_header`, `l_header`) must lie within the bounds that doc/read_path.md lists, on the 5 nm grid, and the replica's counts (`replica_cells`, its pull-down cells on each local wordline, and `replica_loads`, its load cells with their gates on VSS) within theirs; designs/rom16x16.toml holds first values, written directly, until the sizing engine writes them.

## The array block

Each column holds one bitline on metal1. A bitcell is one nfet_01v8 whose drain contact is the programming layer, so every bit position has its transistor and the bitline load does not depend on the image. Each cell is turned across its column and shares its source with the cell in the next column, and two adjacent rows share a source rail on local interconnect. Each row has four local wordlines, one for each column group (a cell in column c is on group c mod 4), on four metal2 tracks at a 340 nm pitch; each cell's gate is a poly stub of its own, contacted up to its group's track, so a read turns on only its word's sixteen cells. A row is 1675 nm high. A strap column every 16 columns holds the substrate and well taps, the VSS track on metal1 and the poly contacts of the column selects and the mux output precharge gate.

Below the array lie the bitline precharge row, the 4:1 mux and the mux output precharge row. Both precharge rows sit in their own nwell on VDDI, with well taps in the strap columns. The bitline precharge of each column group has its own gate line, so a read releases only its own group's bitlines.

| Port | Layer | Function |
|---|---|---|
| WL0_0 to WL(rows-1)_3 | metal2, left edge | local wordlines, WLr_g for row r and column group g |
| CS0 to CS3 | metal2, left edge | column selects |
| PCHB_0 to PCHB_3 | metal2, left edge | bitline precharge of each column group, active low |
| PCHB | metal1, left edge | mux output precharge, active low |
| MO0 to MO(bits-1) | metal1, bottom edge | mux outputs |
| VDDI | metal1, left edge | switched supply of the precharge rows |
| VSS | metal1, top edge | ground, sources and substrate |

## The column block

`rom16x16_column` is the array block with a sense slice under every four columns. Each slice holds the sense inverter on its mux output, a regenerative pair that decides at SAE's rising edge (SAE drives one tail nfet; the D side pulls down through the inverter's output, the DB side through one 1.5 um long nfet), the set-reset output latch that D and DB write, with its reset, the Q driver and the Q clamp. D and DB are precharged by PCHB, so the slice also takes PCHB. The slice is 2.76 um wide, the pitch of four columns, and carries its own well and substrate taps, so it passes drc and lvs on its own. Its devices are drawn with vertical poly in five rows (sense inverter, decision pair, long nfet, latch, Q driver), so w_sense and w_q change only the heights of the rows, and every size within the bounds is drawn with the same x positions. The Q driver's pfet is drawn as two fingers, which lvs merges with the single device of the schematic.

Inside a slice, local wiring is on li, the signals that pass between rows run on metal1, and the supplies and the controls run across the slice on metal2. The two VDDI regions and the three VSS regions of a slice are joined by metal3 straps. In the column block the metal2 rails continue across the strap columns, and each strap column joins them to the array's supplies: its VSS track runs down from the mux's taps, and a VDDI track runs down from the output precharge row's VDDI landing.

| Port | Layer | Function |
|---|---|---|
| WL0_0 to WL3_3, CS0 to CS3, PCHB_0 to PCHB_3, VDDI, VSS | as in the array block | |
| PCHB | metal1, left edge | mux output precharge, and the precharge of each slice's D and DB |
| MO0 to MO15 | metal1 | sense inputs, labelled so that a bench can probe them |
| SAE | metal2, left edge | sense enable, fires each slice's decision pair |
| RST | metal2, left edge | clears the output latches |
| CLAMP | metal2, left edge | holds every Q low |
| Q0 to Q15 | metal1, bottom edge | read data |

The block is 49.78 um by 25.96 um, 1292.3 um2 in the area figure of `signoff run signoff/rom16x16.toml` at commit 994f03d, against the 1700 um2 that the architecture's area budget gives the array (350), the precharge and mux (350) and the sense slices (1000); it was 1073.5 um2 before the array's rows took four local wordlines each. The slice row is 12.37 um high at the design's sizes, 615.8 um2, and 19.09 um at the upper bounds, 2.19 um more than the first slice, whose row was 10.18 um high; the 1.5 um nfet of the decision pair has a row of its own. The study Sense slice over its size bounds ran drc and lvs on the slice at 61 sizes.

## The header

`rom_header` is the power-down switch between VDD and VDDI: w_header of pfet_01v8, l_header long, in fingers of at most 2 um with PD on their gates, and a 0.42 um nfet that empties VDDI while PD is high. A width that does not split evenly into fingers gives fingers 5 nm apart, the wider first, so that each lies on the 5 nm grid; the netlist has the same fingers. The fingers stand in one row with vertical poly and share their nodes, which take turns between VDD and VDDI. One poly bar above the row joins the gates under an li strap, and the first gate line carries on past the VDDI rail to the nfet. The pfets sit in an nwell over the VDD rail and its n-tap, and the nfet under the VSS rail and its p-tap. The three supplies run across the cell as rails of metal1 under metal2, VDD and VDDI 1 um wide. The number of fingers and l_header set the cell's width, and the widest finger its height: it is 8 um by 6.135 um (49.08 um2) at the design's 30 um and 0.16 um, 1.13 um wide at the lower bounds and 17.25 um wide at the upper ones, both as high as the design's.

| Port | Layer | Function |
|---|---|---|
| PD | metal1, left end of the gate bar | power-down, high turns the header off |
| VDD | metal2, bottom rail | supply, and the pfets' well |
| VDDI | metal2, middle rail | switched supply of the read path |
| VSS | metal2, top rail | ground and substrate |

## The replica block

`rom16x16_replica` holds the replica bitline RBL with its cells, its precharge pfet and the detector. Design review R26 puts the replica cells at the far end of the local wordlines, so the block abuts the array block's right edge and is drawn in the array's frame: its local wordlines enter on metal2 at its left edge at the array's heights, and its PCHB and VDDI rails continue the array's output precharge rails, so all three join by abutment. The array's VSS bar stops 0.23 um short of its right edge, so the level above joins the two VSS bars.

Its columns continue the array's rows with the array's turned bitcells and gate wiring, every drain contacted to the column's metal1 track, and the tracks join on a metal1 bar under the rows. Column c of the first 4 x replica_cells columns takes local wordline c mod 4 of every row, as a column of the array does, so each local wordline carries replica_cells cells. The ceil(replica_loads / rows) load columns follow, filled from row 0 up, with each gate tied on li to the source that its pair shares; a cell whose pair has no other cell gets diffusion around that source contact. A tap strap follows every 16 columns. The precharge pfet (0.42 um, on PCHB) and the detector's pfet (1.68 um, four fingers that lvs merges) lie in an nwell on VDDI in line with the array's output precharge row, with its well tap, and the detector's nfet lies above them beside a substrate tap; RBL runs down to them on metal1.

At the design's counts (2 cells, 16 loads) the block is 8.92 um by 13.59 um, 121.22 um2 in the area figure of `signoff run`, and 70.08 um wide at the upper bounds (8 cells, 256 loads). Extraction gives RBL 15.5 fF of wiring, a little under half of it to VSS and most of the rest to the local wordlines it crosses, against the 8.9 fF that the study Read path topology on the mixed view estimated; each local wordline gains 1.9 to 2.6 fF over the replica columns, where the study estimated 2.4 fF.

| Port | Layer | Function |
|---|---|---|
| WL0_0 to WL(rows-1)_3 | metal2, left edge | local wordlines, at the array's heights |
| PCHB | metal2, left edge | precharge control, active low, on the array's output precharge gate rail |
| VDDI | metal2, left edge | switched supply, on the array's output precharge supply rail |
| RBL | metal1 | replica bitline |
| DET | metal1 | detector output |
| VSS | metal1, top edge | ground, sources, load gates and substrate |

## The row decoder

`rom16x16_rowdec` draws every device of the decoder's subcircuit (232 at 16x16) with the same sizes and nets. It shares the array block's y origin: each local wordline WL{r}_{g}, CS0 to CS3 and PCHB_0 to PCHB_3 leaves its right edge on met2 at the height of the array's label, so the macro joins them by abutment, and VDDI leaves it on the array's VDDI rail above the selects.

Every gate lies across a band one array row high, with horizontal poly, so device widths run along x. Two bands mirrored about their shared source row form a pair, as two rows of the array do. ocaromsizer/rom/cells/gates.py draws an inverter or a NAND of two or three inputs in a band from its list of devices; its strips have at most two gates, but for the row NAND of three inputs at 32 and 64 words. From left to right the block holds the predecode units (a bus of met1 lanes, the address inverters, and a NAND and inverter for each line), four lanes that bring the column lines PC0 to PC3 down to a channel, the row bus, the row gates (the NAND of the row's predecode lines and WLEN, and the inverter to WL{r}), a NAND block and an inverter block. In each row the row line WL{r} is the poly row of its four local NANDs, each NAND's output crosses to its inverter on the track its local wordline leaves by, and the inverter drives that track to the edge. The precharge line drivers and the column select drivers take the two bands below the rows in the same blocks. Each stripe of diffusion has a met1 rail with a tap on every pair's edge (only past its ends for the three-input NAND), and the rails meet the VSS and VDDI buses on met2 below the array's origin. A0 to A(n-1), WLEN and PCHB are met1 lanes labelled at the bottom edge.

The local inverter is drawn as two equal fingers, or as one where w_wordline is an odd count of 5 nm steps. At 16x16 the block is 47.785 um by 15.025 um (from -1.6 um in the array's y), 718.0 um2, at w_wordline 1.26 um; 46.945 um wide at 0.84 um and 58.705 um at 4.2 um. The predecode units sit in six bands at the left, beside the mux rows, and leave room under the drivers unused.

| Port | Layer | Function |
|---|---|---|
| A0 to A(n-1), WLEN, PCHB | metal1, bottom edge | address, wordline enable, precharge control |
| WL{r}_{g}, CS0 to CS3, PCHB_0 to PCHB_3 | metal2, right edge | outputs at the array block's heights |
| VDDI, VSS | metal2 buses, bottom | supplies; VDDI also at the right edge |

## The macro

ocaromsizer/rom/macro.py tiles the macro. The column block lies at the right with the array on top; the row decoder sits left of the array in the array's y frame, 0.28 um from the column block, and each output on its right edge crosses that gap on met2 at the array's height. The replica abuts the array's right edge. The control stands under the decoder, on the macro's bottom edge, with four address tracks between it and the decoder and a channel between it and the slices. The header sits under the replica, 1.27 um right of the column block (the nwell space between its well on VDD and the slices' wells on VDDI), mirrored so that its PD pad lies at the macro's right edge.

The blocks join as follows. The decoder's VDDI reaches the array on the array's VDDI rail above the selects, and its VSS bus meets the slices' top VSS rail in the gap. The array's VSS bar stops 0.23 um short of its right edge, so a met1 box joins it to the replica's. The header's VDDI and VSS rails meet the slices' rails of their nets across the nwell space on met2. VDD and VSS run as met3 straps 0.6 um wide along the bottom, under the control and the slices; VSS rises to the slices' lowest VSS rail in every strap column, and VDD to the header's VDD rail.

The control's ports leave its right edge on met2, each at its own height. In the channel each of VSS, VDD, RST, CLAMP, SAE, WLEN and PCHB has a met1 track, 0.5 um from the next, that runs from its port to the slices' rail of its net (RST, CLAMP, SAE and PCHB), to a strap (VSS and VDD), or up to the decoder's lane (WLEN, and PCHB, whose track also joins the decoder's PCHB to the slices' rail). The control's VDDI rail faces the slices' upper VDDI rail and joins it straight across. EN comes from the left edge on met3 over the control and down in the channel; PD comes down in the channel from its met3 track along the top, which runs from the left edge to the header's PD pad; DET rises from the replica's detector drains to met3, runs over the array, and comes down in the channel. Q runs down on met1 to the bottom edge, and the address lanes run down to their tracks and out to the left edge on met1.

| Port | Layer | Function |
|---|---|---|
| A[0] to A[n-1] | metal1, left edge | word address |
| EN | metal3, left edge | read strobe |
| PD | metal3, left edge | power-down, active high |
| Q[0] to Q[bits-1] | metal1, bottom edge | read data |
| VDD, VSS | metal3 straps, bottom | supply and ground |
| SAE, RST, VDDI, MO0 to MO(bits-1), RBL | labels | probes of the benches |

At 16x16 the macro is 107.115 um by 40.075 um, 4292.6 um2, against the specification's 3000 um2; the control alone is 39.29 um by 23.435 um. It passes drc (the kit's KLayout deck and Magic's full rules), lvs and pex in `signoff run signoff/rom16x16.toml`, and its extraction holds 1277 devices and 1160.9 fF of wiring, among it 18.1 fF on DET, 31.8 fF on PD, 52.7 fF on PCHB, 33.0 fF on SAE, 14.5 fF on WLEN and 16.2 fF on RBL (signoff run in the clean-clone CI of commit 4670f14).

## The sizing engine

The first three steps of the sizing engine are built: it samples a problem in ngspice, collects the printed figures into a table, and fits a monomial and a posynomial to each figure, by Algorithms 1 and 2 of "A New Framework for the Robust Design of Analog Blocks using Conic Uncertainty Budgeting", section II.B. The uncertainty, budget and GP steps are not built yet, and the engine does not size the ROM yet. The engine does not import the ROM code.

### Problems

A problem (`Problem` in ocaromsizer/sizing/problem.py) names its design variables with their bounds, its device groups with the sigma of each group's threshold offset in volts, the figures that its deck prints, the corner and a deck template. Declare a figure with a lower limit, such as a margin, a gain or a bandwidth, with `lower_limit=True`. The template is jinja2 text whose first line is the deck's title. It receives each variable by its name, `offsets` (each group's offset in volts, by group name) and `corner` (with `vdd` and `temp`), and the runner adds the corner's models. A name that the template uses and the values lack stops the sampler before any run.

To place a device with an offset, import "devices.sp.j2" in the template and use its `nfet` and `pfet` macros. Each puts a voltage source in series with the gate, so that a positive offset weakens either device. The kit's subcircuits set `delvto` from their own mismatch parameters, so the shift is not passed as an instance parameter. In a run of `pytest tests/test_inverter_chain.py` on the tree of the commit that added the sampler, +50 mV on the nfet of an inverter into 10 fF slowed its falling output from 63.23 ps to 66.77 ps at tt and left its rising output within 0.1 ps.

ocaromsizer/sizing/inverter_chain.py holds the proof problem: three inverters into 200 fF, whose variables are the nfet widths of the last two stages, w_2 from 0.5 um to 2 um and w_3 from 0.5 um to 4 um, with each pfet twice its nfet. Its groups are all nfets and all pfets, 10 mV each, and its figure, delay_ps, is the mean of the rising and the falling delay from the input to the output.

### Sampling

`sample(problem, points, perturbations, seed, folder, workers=2)` in ocaromsizer/sizing/sampler.py draws `points` design points as a Latin hypercube in the log of each variable within its bounds. At each point it simulates the nominal instance (instance 0, every offset zero) and `perturbations` perturbed instances. The offsets are normal with each group's sigma, drawn through a symmetric square root of their covariance; a problem may give a full covariance matrix over its groups in place of the sigmas. Every draw comes from one numpy Generator seeded with `seed`, so one seed gives the same table every time.

Each run has a folder of its own under `folder` (p003_i01 holds point 3, instance 1, with its run.sp and run.log) and runs ngspice with one thread. The runs go to a local process pool of `workers` processes, or to the concurrent.futures executor that you pass as `executor`, which the sampler leaves open. The sampler runs the first instance alone, prints the run count times its measured seconds, and then prints its progress while the rest run. A run that fails stays in the table with the status `failed`, the runner's message, its log and empty figures.

To sample the proof problem, run:

```
python -m ocaromsizer.sizing.inverter_chain --points 24 --perturbations 2 --seed 1 --workers 2 --out build/inverter_chain/samples.csv
```

On this machine, pinned to two cores, that command printed 72 runs x 3.54 s (measured on the first run) and took 2 minutes 13 s.

### Sample tables

`write_samples` in ocaromsizer/sizing/samples.py writes a table as CSV below a header of `#` lines: the problem, the command that made the table, the seed, the corner, the names of the variables, groups and figures, the figures with a lower limit, and the folder of the runs. The columns are:

| Column | Contents |
|---|---|
| point, instance | the design point, and the instance at that point (0 is nominal) |
| one per variable | the variable's value |
| dvt_GROUP | the group's threshold offset in V, positive weaker |
| status | ok or failed |
| error | the runner's message for a failed run, otherwise empty |
| log | the run's log, relative to the folder of the runs |
| one per figure | the printed figure, empty for a failed run |

`read_samples` reads a table back, and fails with the file's name and the line on a missing file, a file that is not text or not a sample table, a missing header line or column, a row of the wrong length, a stray quote, a value that is not a number and a status other than ok or failed.

### Fits

ocaromsizer/sizing/fits.py fits each figure against the design variables over every row of a table, so the perturbed instances show as scatter about the fit. The monomial is the least-squares fit of log c plus the sum of alpha_i log x_i to the logarithm of the figure. The posynomial has five terms, each with the coefficient c/5, whose exponents are the monomial's perturbed by a normal draw of standard deviation 0.2 |alpha_i|. Up to 500 trials run, from a Generator of seed 1 unless you give another; the search stops at the first trial at or under 0.9 times the monomial's RMSE, the trial with the least RMSE is kept, and the monomial stands when no trial has a smaller RMSE than it.

RMSE is the root mean square of the relative error, (fitted - sampled) / sampled, of the fitted quantity, for both fits. A relative error weighs the fast and the slow corners of the box alike, and it is close to what the least squares on the logarithms minimises, so both fits are judged on the same terms.

A figure with a lower limit is fitted as its reciprocal, so that its constraint stays a posynomial at most a constant. A figure that is missing, not finite, zero or negative in any row stops its fit with the count of such samples, and says how many of them come from failed runs. A variable that is not finite and positive, fewer samples than one more than the variables, and variables that move together over the samples stop the fit as well.

### ocaromsizer fit

`ocaromsizer fit SAMPLES.csv` prints the monomial and the posynomial of each figure with their RMSE; `--trials` and `--seed` set the posynomial search. A table that cannot be read, or a figure that cannot be fitted, prints its reason, and the command then exits with 1. On the table that the command above wrote, it printed, below three lines that name the table, its command and the search:

```
delay_ps: 72 samples, fitted as delay_ps
  monomial    RMSE 5.57%   delay_ps = 543.1 w_2^-0.06806 w_3^-0.761
  posynomial  RMSE 4.72%   delay_ps = sum of 5 terms, trial 383 after 383 of at most 500 trials:
    108.6 w_2^-0.06469 w_3^-0.3141
    108.6 w_2^-0.06791 w_3^-0.6746
    108.6 w_2^-0.05971 w_3^-0.9955
    108.6 w_2^-0.0727 w_3^-0.9309
    108.6 w_2^-0.07641 w_3^-1.016
```

### Tests of the engine

tests/test_sampler.py runs the sampler on a stand-in simulator of known behaviour (tests/stand_in_spice.py): the strata of the design points, the nominal and perturbed instances, the offsets' sigmas and covariance, bounds and counts just past their limits, equal tables from one seed and new draws from another, failed runs kept with their logs, the printed estimate and progress, a given executor, and damaged tables. tests/test_fits.py checks on synthetic samples that a known monomial comes back within 1% from small noise and not from large noise, that the posynomial's RMSE never exceeds the monomial's, whether a posynomial can help or not, that the better of two trials is kept in either order and the search stops at its target, the reciprocal fit, and that a negative value, a NaN, failed runs, a missing column and garbled CSV each stop `ocaromsizer fit` with a clear message. tests/test_runner.py also covers the deck templates.

tests/test_inverter_chain.py runs ngspice with the kit's models and is marked `spice`; CI runs it with the rest. It checks the offset macros on one run, then samples the proof problem through its command at 4 design points with one perturbed instance each at tt, fits the delay from the written table, and compares both fits with a fresh run at the middle of the box, which they must match within 10%. In a run of `pytest tests/test_inverter_chain.py` on the tree of the commit that added the sampler, the fresh run gave 391.9 ps against 412.4 ps from the monomial and 411.5 ps from the posynomial. The three engine test files took 24 s on two cores with `pytest -n 2 --dist loadfile`, most of it in the 10 ngspice runs of tests/test_inverter_chain.py, at about 3.5 s a run.

## Tests and sign-off

pytest builds the array block at all twelve supported sizes. For each it counts the gates in the drawn layout and the transistors in the netlist, compares the drain contacts found in the layout with the programmed bits of the image, compares the port labels with the netlist's ports, and checks the bounding box against the tiler's closed-form area. Other tests cover the kit description, the configuration and image readers, and the CI image, including the permutation test that must find errors for swapped Q bits, reversed bit order, swapped rows and swapped column selects.

For the column block, pytest draws the sense slice at its bounds and at odd sizes within them, and compares the total drawn gate width of each device kind, and the gate lengths, with the slice's netlist; it checks that the slice is exactly four columns wide, that its labels are its ports, and that a size off the 5 nm grid or past a bound is refused. It tiles the column block at 16x16 and three other sizes and checks the slices' places, the gate count and the labels against the netlist's ports. For the header, pytest draws it at its bounds, at the design's sizes and at odd sizes within the bounds, and compares every drawn finger and the nfet, width and length, with the header's netlist; it checks that the labels are the ports, that VDD and VDDI lie on rails 1 um wide, that every width on the grid splits into fingers of at most 2 um that add up to it, and that a size off the 5 nm grid or past a bound is refused. ocaromsizer/rom/extracted.py reads the wiring capacitance of an extracted netlist by net, and its tests cover a small netlist of known capacitance and garbled, missing and empty files. For the replica block, pytest draws it at the design's counts, at the bounds of replica_cells and replica_loads and at counts between them, follows each gate through its contacts and compares the cells on each local wordline and the load cells with the schematic; it checks that every drain lies on RBL, that the labels are the ports, and that every metal2 rail at its left edge continues one of the array block's at three sizes.

For the macro, pytest checks the ports and the named inner nets, the sizes that reach each device, one SAE gate in each slice, and the row decoder at every size by switch-level evaluation of its netlist. The benches are tested on stand-ins of known behaviour, and the macro's figures at tt are compared with a stage-delay sum, the header's off-current and a copy with two Q bits swapped. tests/test_margin_method.py checks the margin bench against a source in series with the worst bit's sense input, bisected until the bit reads wrong, at the design's SAE timing and with SAE forced 10 ps and 30 ps after the worst crossing; the cases that disagree are strict expected failures and listed misses. These tests run ngspice with the kit's models through the project's runner (ocaromsizer/spice/runner.py), one thread a run.

For the macro tiler, tests/test_macro_tiler.py builds `rom16x16` and checks that the top cell's labels are the ports and the probes, each on its metal, that Q reaches the bottom edge and A, EN and PD the left edge, that VDD and VSS are straps, that no two blocks overlap and each fills its planned box, that each of the control's ports runs on into the channel on met2, that the channel's tracks and drops stand their spaces apart, and the bounding box. Its area test, against the specification's 3000 um2, is a strict expected failure and a listed miss. It also checks that the column block's array offers the replica the same right edge as the bare array block, against which the replica was checked. For the control, tests/test_control_layout.py compares the drawn gates' widths, summed for each kind and length, with the macro schematic's control, checks that its ports leave its right edge on met2, and that rows which leave out or repeat a gate, or put a gate in a row of another supply, are refused.

For the row decoder, pytest compares the drawn gate width and length of each kind with its subcircuit at both bounds of w_wordline, at the design's value and at odd widths, checks the outputs on the right edge at the array's heights, that its labels are its ports at all four word counts, and that a size past a bound or off the grid is refused.

`signoff run signoff/rom16x16.toml` runs drc, lvs and pex on the whole macro `rom16x16` and on its blocks as cells of their own: `rom16x16_array`, `rom16x16_column`, `rom16x16_replica`, `rom16x16_rowdec`, `rom16x16_control`, the three slices `rom_sense_min`, `rom_sense_mid` and `rom_sense_max`, and the three headers `rom_header`, `rom_header_min` and `rom_header_max`. It runs the read, pattern, leak, wake, energy and margin benches (benches/) on the macro's extracted netlist at the corners of their rows, the margin bench with 16 mismatch samples at each corner. It also runs the architecture's three wake sequences at ss_hot, each against rows of the project's own in signoff/rom16x16.toml. benches/wake_idle.sp wakes the macro with EN low and compares the supply current 20 ns after RST falls (reset released, so VDDI is good) with the idle current after a read, and that ratio must stay at most 2, because a read or a Q driver fighting its clamp would draw hundreds of times more than leakage. benches/wake_short.sp requests word 0 with EN 20 ns into a 40 ns power-down that follows a read of word 15, and benches/wake_stale.sp cuts a read of word 15 off with PD 0.5 ns after EN and raises EN 0.7 ns after RST falls once A holds word 0. Each must put word 0 on Q within the specification's wake time of PD falling, and wake_stale counts the Q bits that rise before its EN or miss word 0, which must be none. wake_stale's EN time is fixed in the deck from RST's fall in the extracted macro at ss_hot, and the deck prints how far EN came after it (en_after_good_ns). It plants three faults, each a script under tests/faults/ that damages a copy of the built files: bl_wl_short draws metal1 from bitline 0 to the metal1 strip that takes the gate of row 0, column 0 down to its local wordline WL0_0, in the array cell of the macro's GDS, which lvs must catch; header_min draws the macro and writes its schematic again with the header at the least w_header, which the wake time row must catch; replica_quarter draws the macro and writes its schematic again with a quarter of the replica's drains contacted (the pull-down cells on WL0_0 and WL3_3, half the load cells), which the mean sense margin at ff_cold must catch. A fault that survives stays on signoff/pending with the figures it left. The column block's own benches, benches/column_margin.sp and benches/column_energy.sp, drive its extracted netlist from sources whose edges benches/column_edges.py measures on the macro's schematic (benches/column_edges.json), and benches/make_column_margin.py and benches/make_column_energy.py write them; they stood in for the macro's extraction and ran in sign-off as the project's own stretch rows until the macro was tiled, and now only the studies that name them run them (doc/studies/column_extraction.py and doc/studies/read_topology.py), so that CI stays within its hour. The array block's area figure from signoff (676.51 um2 for `rom16x16_array`) equals the tiler's closed-form area of 49.78 um by 13.59 um.

While you work on the read path, `signoff sim signoff/rom16x16.toml read pattern leak --corner ss_hot` prints every figure of the three benches at one corner on the extracted macro (with `--schematic`, on the schematic), and `signoff sim signoff/rom16x16.toml wake energy margin` runs the other three at the corners of their rows, with the margin's mismatch samples. doc/read_path.md describes the read cycle, the power-down logic, the benches and their figures at the three corners.

The benches are tested on stand-ins made of sources (tests/test_benches.py, tests/test_benches_more.py and tests/test_wake_sequences.py): each must report the worst or least case whichever read or bit it comes from, and must print no figure when a run is incomplete. tests/test_energy_checks.py compares each part of the read energy at tt with a hand count of C V squared from the netlist's capacitances. To see the parts, ocaromsizer/rom/energy.py writes a study view of the schematic in which a 0 V source meters each part's supply; that view is never signed off.

signoff/rom16x16.limits.toml is a copy of the locked specification and is never edited here.

## Figures record

`python3 -m ocaromsizer.record build/signoff/rom16x16/report.json doc/figures/rom16x16.json` reads the report of a `signoff run` and the per-corner values beside it (spec/values.csv), and writes the sign-off figures as a record: each row of the specification with its corners and values, the worst value, its status and whether it is open, each goal and each fault, with signoff's version, the verdict and the commit (`--commit`, or the work tree's HEAD). It fails on a missing or garbled report, a missing section, a verdict it does not know, a row that printed no figure, and a missing or garbled values file, and never leaves a partial record. doc/figures/rom16x16.json is the committed record, written from the report of the clean-clone CI run of commit 2d686cc. tests/test_record.py covers each failure and the record of a small report.

## CI

.ci/run installs what is missing (make, Python 3.11 with venv, and ngspice from Debian's packages), checks that `signoff` and the kit are installed, and calls `make test`. pytest runs on two workers (pytest-xdist), each test file whole on one worker, beside `signoff run` at the lowest priority (`nice -n 19`), so that it takes the core that the faults leave idle while their runs simulate one at a time. The whole run must end within 60 minutes on two cores. The stage times below were measured on a clean clone of commit 2d686cc with an empty HOME and the processes pinned to two cores (`taskset -c 0,1`), while studies ran on the machine's other cores.

| Stage | Runs | Measured |
|---|---|---|
| virtual environment, package install and build of the 16x16 views | 1 | the rest of the whole run, about 25 s |
| pytest, two workers at the lowest priority, beside signoff | 502 tests and 9 expected failures | 2963 s, most of it waiting for the cores |
| `signoff run signoff/rom16x16.toml` (drc, lvs, pex, spec, goals, three faults) | 1 | about 2930 s: it prints spec 1873 s, the faults 974 s, drc 10 s, lvs 12 s and pex 12 s |
| whole `.ci/run` | 1 | 2986 s, 49.8 minutes |

Before pytest ran at the lowest priority, the same CI took 3648 s (clean clone of commit 4670f14), over its hour: pytest and the spec check shared the cores, and the faults' runs, one at a time, left the second core idle for 16 minutes at the end.

The spec check runs 56 ngspice runs of the macro's extracted netlist, two at a time. The times below are each run's own, from the times of the files in its run folder in that `signoff run`, with pytest's processes taking what the runs left; the margin benches are most of it, since each run bisects all sixteen thresholds over about 16 reads.

| Bench | Runs in sign-off | Measured (each run) | Runs times seconds |
|---|---|---|---|
| read | 2 (ss_hot, tt) | 54 s and 42 s | 96 s |
| pattern | 3 (tt, ss_hot, ff_cold) | 76 s, 46 s and 68 s | 190 s |
| leak | 1 (tt) | 4 s | 4 s |
| wake | 1 (ss_hot) | 59 s | 59 s |
| energy | 1 (tt) | 95 s | 95 s |
| margin | 48 (16 mismatch samples at tt, ss_hot and ff_cold) | 57 to 74 s at tt, 66 to 86 s at ss_hot, 51 to 69 s at ff_cold | 1065 + 1196 + 968 = 3229 s |
| all | 56 | | 3673 s, 30.6 minutes on two cores |

The faults check then runs bl_wl_short's lvs, header_min's wake bench at ss_hot and replica_quarter's 16 margin runs at ff_cold, each fault's runs one at a time: 974 s. The run has about 10 minutes of room under its hour.

The heaviest pytest module is tests/test_margin_method.py, which runs the margin bench four times and the offset bisection six or seven times at tt on the schematic, two at a time; then tests/test_energy_checks.py and tests/test_read_checks.py, which run the macro's schematic at tt.

## Studies

doc/studies/crossings.py runs every bench once on the extracted macro at two crossings that the specification's corners leave out, ss, 1.62 V, -40 C and ff, 1.62 V, 125 C, with `signoff sim` on a scratch configuration under build/crossings, and runs the ss_hot and ff_cold runs again in ngspice with every extracted capacitor scaled by 0.85, 1 and 1.15. Its report, doc/studies/crossings.md, names the command and commit; the crossings that miss a row stand on signoff/pending. It took about 25 minutes on five cores.

doc/studies/sense_sizes.py draws the sense slice at 61 pairs of w_sense and w_q within their bounds and runs drc and lvs on each in a configuration of its own under build/sense_sizes. doc/studies/column_extraction.py runs the column block's benches on its schematic and on its extracted netlist at the three corners, and names the nets that carry the added capacitance. Both run outside CI and name the commit that made their reports.

doc/studies/array_sizes.py builds the array block at all twelve sizes, and the 16x16 block also with no bit and with every bit programmed, and runs the drc and lvs of `signoff` on them in a configuration of its own under build/sizes. Its report, doc/studies/array_sizes.md, names the commit that made it. The study runs outside CI and took about 30 s on two cores.

benches/column_edges.py measures the edges of the column benches' sources on the macro's schematic at the three corners and writes benches/column_edges.json; `python benches/make_column_margin.py` and `python benches/make_column_energy.py` then write benches/column_margin.sp and benches/column_energy.sp from that table. Run all three after a change to the periphery, since the column block's benches stand in for it. A test checks that the decks are the ones that the table gives.

doc/studies/replica_sizes.py draws the replica block at eight pairs of counts at 16x16 (the design's, the bounds and counts that leave the last load column part full) and at three other sizes, and joins five of them to their array block in one top cell, with its schematic holding both blocks. It runs the drc and lvs of `signoff` on all of them in a configuration of its own under build/replica_sizes, and its report, doc/studies/replica_sizes.md, names the commit that made it. It took about 15 s on two cores.

The studies below run the macro's schematic with the project's ngspice runner, outside CI. Each writes its report beside its script, naming the command and commit that made it, and takes `--workers` to spread its runs over cores, one thread a run.

| Script | What it shows |
|---|---|
| doc/studies/energy_parts.py | the read energy by part at tt against the architecture's allocation, with the design before the energy changes built from its commit (`--before`) |
| doc/studies/wake_timing.py | wake with EN 1 ns before, at and 1 ns after PD's release, words 0 and 15, at ss_hot and at ss, 1.62 V, -40 C, with 8 mismatch samples each |
| doc/studies/replica_sweep.py | run on the design before the built read path (a replica with a dummy decoder stage and wordline), whose replica its script rebuilds, so it no longer runs as it stands: SAE time against the replica column's cell count at the three corners, with T_rbl, the detector-to-SAE chain and its lead over the data path |
| doc/studies/replica_rule.py | the built replica's timing at one to four pull-down cells on each local wordline and 0, 16 and 32 load cells, at the three corners, against the replica rules, and the timing of a replica with a quarter of its drains |
| doc/studies/replica_attempts.py | run on the first slice and its bench, whose figures its script reads, so it no longer runs as it stands: three attempts, on the design with 8 pull-down cells, at a replica whose quarter fires SAE before the slowest mux output crosses its threshold, and the margin with mismatch of the first |
| doc/studies/decision_stage.py | the sense slice's decision threshold and margin against the length of its DB-side nfet, at tt, ss_hot, ff_cold and ss, 1.62 V, -40 C |
| doc/studies/margin_cold.py | the margin bench with 16 mismatch samples at ss, 1.62 V, -40 C, with a longer cycle, a later first read and a lower bracket |
| doc/studies/read_topology.py | run on the design before the built read path, whose wordlines and replica its candidates change, so it no longer runs as it stands on this tree: the read energy by part, access, pattern, wake, leakage and margin with 4 mismatch samples of candidate read paths, each a netlist change to the mixed view (the macro's schematic with the column block's extracted netlist, written by ocaromsizer/rom/mixed.py), and the replica timing of the candidate replicas; it runs `signoff extract` first |
| doc/studies/read_path_mixed.py | the built read path on the mixed view: read energy by part on the CI image and with row 0 fully programmed, access at the three corners, pattern, wake, leakage, margin with 4 mismatch samples and replica timing; with `--attempts`, three attempts at the read energy added to its last run's record; it runs `signoff extract` first |
