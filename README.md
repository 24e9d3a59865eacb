# ocaromsizer

ocaromsizer compiles small precharged NOR mask ROMs for the SKY130 process. The ROMs serve duty-cycled sensor chips, which read their configuration once on wake and then power the ROM down. You give the compiler a word count, a word width and a ROM image. It draws the layout with klayout.db, writes a netlist from the same configuration, and a sizing engine will choose the device sizes from a yield target.

This release draws the whole 16x16 macro `rom16x16`: the array block (bitcells, the bitline precharge row, the 4:1 column mux, the mux output precharge row, substrate and well taps, and strap columns), the column block, which adds a sense slice under every four columns, the replica block at the array's right edge, the row decoder at its left, the control under the decoder and the power-down header under the replica, joined by the macro tiler into one top cell with its pins, straps and labels. The netlister writes the same macro as a schematic, and `signoff` runs the specification's benches on the macro's extracted netlist. The macro misses rows of the specification after extraction (its area, its read energy and its reads at the stated cycle at ss_hot, among others); signoff/pending lists them with their figures, and every other open item. The sizing engine samples, fits and sizes a problem at a joint yield target, and is proved on a small inverter chain of its own; it does not size the ROM yet.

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

The sizing engine follows the six steps of "A New Framework for the Robust Design of Analog Blocks using Conic Uncertainty Budgeting", section II.B. It samples a problem in ngspice, collects the printed figures into a table, fits a monomial and a posynomial to each figure by the paper's Algorithms 1 and 2, models the uncertainty as device-group threshold offsets, budgets each row from a joint yield target, and solves the robust geometric program. A Monte Carlo in ngspice then checks the sized design. The engine is proved on a small circuit of its own and does not size the ROM yet, and it does not import the ROM code.

### Problems

A problem (`Problem` in ocaromsizer/sizing/problem.py) names its design variables with their bounds, its device groups with the sigma of each group's threshold offset in volts, the figures that its deck prints, the corner and a deck template. Declare a figure with a lower limit, such as a margin, a gain or a bandwidth, with `lower_limit=True`. The template is jinja2 text whose first line is the deck's title. It receives each variable by its name, `offsets` (each group's offset in volts, by group name) and `corner` (with `vdd` and `temp`), and the runner adds the corner's models. A name that the template uses and the values lack stops the sampler before any run.

To place a device with an offset, import "devices.sp.j2" in the template and use its `nfet` and `pfet` macros. Each puts a voltage source in series with the gate, so that a positive offset weakens either device. The kit's subcircuits set `delvto` from their own mismatch parameters, so the shift is not passed as an instance parameter. In a run of `pytest tests/test_inverter_chain.py` on the tree of the commit that added the sampler, +50 mV on the nfet of an inverter into 10 fF slowed its falling output from 63.23 ps to 66.77 ps at tt and left its rising output within 0.1 ps.

ocaromsizer/sizing/inverter_chain.py holds the sampler's example problem at tt: three inverters into 200 fF, whose variables are the nfet widths of the last two stages, w_2 from 0.5 um to 2 um and w_3 from 0.5 um to 4 um, with each pfet twice its nfet. Its groups are all nfets and all pfets, 10 mV each, and its figure, delay_ps, is the mean of the rising and the falling delay from the input to the output.

### Sampling

`sample(problem, points, perturbations, seed, folder, workers=2)` in ocaromsizer/sizing/sampler.py draws `points` design points as a Latin hypercube in the log of each variable within its bounds. At each point it simulates the nominal instance (instance 0, every offset zero) and `perturbations` perturbed instances. The offsets are normal with each group's sigma, drawn through a symmetric square root of their covariance; a problem may give a full covariance matrix over its groups in place of the sigmas. Every draw comes from one numpy Generator seeded with `seed`, so one seed gives the same table every time.

Each run has a folder of its own under `folder` (p003_i01 holds point 3, instance 1, with its run.sp and run.log) and runs ngspice with one thread. The runs go to a local process pool of `workers` processes, or to the concurrent.futures executor that you pass as `executor`, which the sampler leaves open. The sampler runs the first instance alone, prints the run count times its measured seconds, and then prints its progress while the rest run. A run that fails stays in the table with the status `failed`, the runner's message, its log and empty figures.

To sample it, run:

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

### Threshold mismatch and the yield budget

The engine treats a few device groups as its uncertain parameters, and each group's threshold offset has a sigma that follows Pelgrom's law, sigma_Vt = A_vt / sqrt(W L). The coefficient A_vt of each fet comes from the kit's own mismatch models and lives in ocaromsizer/sizing/pelgrom.toml. You write that file with `python -m ocaromsizer.sizing.uncertainty --workers 2 --out ocaromsizer/sizing/pelgrom.toml`, which takes about 3.5 minutes on one core. It runs four ngspice decks at tt with the tt_mm models, each drawn from its own seed, and each deck holds 200 copies of sky130_fd_pr__nfet_01v8 and of sky130_fd_pr__pfet_01v8 at W/L of 0.42/0.15, 1/0.15, 2/0.5 and 4/1 um. Every copy gets its own mismatch draw, and the same seed gives the same draws again. Each copy's threshold is the |Vgs| at which |Id| reaches 100 nA times W/L with |Vds| at 0.1 V, read from one DC sweep in 1 mV steps. The fit is a least-squares line through the origin of the sample sigma against 1/sqrt(W L), over the four sizes.

The committed file gives A_vt = 11.57 mV um for the nfet and 5.36 mV um for the pfet, each from 800 samples at each size. The pfet follows the law closely, and its fitted sigma lies within 1% of the sample sigma at L = 0.15 um and 9 to 13% under it at the two longer sizes. The nfet does not, because the kit multiplies the nfet's mismatch term by a size factor of its own. Its sigma times sqrt(W L) falls from 13.6 mV um at 0.42/0.15 to 3.6 mV um at 4/1. The single coefficient therefore gives 15% less than the kit at 0.42/0.15 and 1.4 to 3.2 times more at the larger sizes. The file lists the sample and the fitted sigma at every size, so you can see the gap for the sizes that you use. `load_pelgrom()` reads the file and stops on a missing file, invalid TOML or a missing key.

You describe each group as `DeviceGroup(name, kind, area)`, with kind "nfet" or "pfet" and area the group's gate area in um^2 as a monomial of the design variables. For example, an nfet of width w_3 and length 0.15 um has the area `(0.15, {"w_3": 1})`, and a fixed area is a plain number. `group_sigma(group, pelgrom)` returns the group's sigma in volts as a one-term posynomial of the sizes, so the budget stays a posynomial. `covariance(groups, pelgrom, point, spatial)` gives the covariance of the offsets at one design point. It holds the groups' variances on its diagonal, plus a spatial term that you pass as a matrix in V^2 or as a function of the point. `whitening(covariance)` returns the symmetric square root S, which stays valid for a singular covariance. `whiten(offsets, S)` and `unwhiten(whitened, S)` convert between offsets in volts and whitened offsets in sigma units, with offsets = S w. When S is singular, `whiten` refuses offsets that lie outside its range, because no whitened vector gives them.

The budget maps a yield target to whitened sigma units, as the fifth step of "A New Framework for the Robust Design of Analog Blocks using Conic Uncertainty Budgeting", section II.B, does. The engine reads eta as the joint target of all the active rows. For m rows, each row must meet 1 - (1 - eta)/m, and `budget(eta, m)` returns its budget s = Phi^-1(1 - (1 - eta)/m). At eta = 0.99 this is 2.326 for one row and 2.576 for two. The engine accepts eta only strictly between 0.5 and 1.

`largest_excursion(table, groups, pelgrom, spatial)` whitens each perturbed instance of a sample table with the covariance at its own design point. It returns s_max, the largest 2-norm over the table, and the largest at each design point. `check_budget(s, s_max)` refuses a budget above s_max, because the samples do not reach it. `fit_largest_excursion(points, s_max_per_point)` fits each point's s_max to the quadratic of the same paper's section II.A, equation (10), by least squares, and reports the coefficients and the RMSE in sigma units. The fit leaves out the equation's process cross terms, because whitening at each design point leaves no process parameter for the sizes to cross with. It needs at least 2n + 1 design points for n design variables.

### The geometric-programming solver

The last step of the sizing engine solves the robust geometric program. You build its posynomials with `ocaromsizer.sizing.posy`, which adds, scales, multiplies, squares and simplifies the `Posynomial` of the fits. It also condenses a posynomial to the monomial that touches it at a point, and gives its gradient in log space. Each of these refuses a negative or non-finite coefficient with a `PosynomialError`.

You call `solve(objective, constraints, bounds, start=None)` from `ocaromsizer.sizing.gp`. The objective is a posynomial, and each `Constraint(name, lhs, rhs)` means lhs at most rhs, where lhs is a posynomial and rhs is a positive number or a posynomial. The bounds map every variable to a lower and an upper bound, and the lower bound must be positive. The solver works on the logarithms of the variables with SciPy's SLSQP and analytic gradients of the log-sum-exp forms. It starts from the geometric middle of the box unless you give a start point. The `Solution` holds the values, the objective, and each constraint's lhs, rhs, ratio and multiplier. It also names the constraints that bind (ratio within 1e-6 of 1) and the variables that sit on a bound. `solution.report()` prints all of it.

A constraint whose right side has more than one term is a signomial constraint, as a flipped budget gives. The solver replaces that right side by its condensed monomial at the current point, solves, and repeats from the new point until the objective and the point move by less than 1e-7 in log space. It stops with a `GPError` if that takes more than a fixed count of rounds (100 unless you pass `rounds`). The result is a local optimum, so a second start point can find a lower objective. In the tests, minimising x^2 + 3y^2 with x + y at least 4 reaches x = 3 and y = 1 in 18 rounds from each of three start points, and a fine grid finds no lower point.

Before it optimises, the solver runs a phase one that minimises the worst ratio lhs/rhs over the box. When that least worst ratio stays above 1 + 1e-6, it raises `Infeasible`. The error lists the violated constraints worst first, marks those that reach the least worst ratio as binding, and names the variables at a bound. The error's attributes hold the same facts. For x at least 2 and y at least 3 in a box that ends at 1, it prints this.

```
no point in the box meets every constraint: the least worst ratio lhs/rhs is 3 (phase one, 1 round)
  y_floor: ratio 3, binds
  x_floor: ratio 2, violated
  x at its upper bound 1
  y at its upper bound 1
```

After the last round, a KKT check confirms that every ratio is at most 1 + 1e-6. It also balances the objective's log gradient against the binding constraints and the active bounds by non-negative least squares, and it raises a `GPError` rather than return a point that fails. An SLSQP run that does not converge raises a `GPError` too. The only exception is a stalled line search, which the solver repeats from the same start at tolerances of 1e-9 and then 1e-8.

The tests in tests/test_gp.py solve two problems a second way with cvxpy's geometric programming mode (`solve(gp=True)`). One is a box design whose optimum has a closed form, and the other is a delay budgeted as f + s(r1 + r2) with its two cone constraints. Both agree with this solver within 0.1% in the objective and in every variable, so cvxpy is a test dependency.

### Robust constraints

ocaromsizer/sizing/robust.py turns each row of a sizing problem into the constraints of the method's section II.B. `fit_with_offsets` fits a figure against the design variables and, for each group, z = exp(dvt) with dvt the group's offset in volts, so that the exponent of z is the figure's logarithmic sensitivity to the offset, in 1/V, and z stays positive for an offset of either sign. At zero offset, the derivative of the fitted posynomial with respect to dvt is a sum of signed monomials of the sizes, one a term, and times the group's sigma (itself a monomial of the sizes) each stays a signed monomial. The positive terms of every group form phi+ and the negative ones phi-, and the row becomes f(x) + (r1 + r2) s <= limit with phi+^T phi+ r1^-2 <= 1 and phi-^T phi- r2^-2 <= 1, where f is the fit at zero offset and r1 and r2 are variables of the GP, bounded between 1e-6 and 1e3 times the row's limit. A row with a lower limit is fitted as its reciprocal and held to the reciprocal of its limit. A sign that has no term leaves its r variable out.

`size(sizing, eta)` in ocaromsizer/sizing/size.py reads the sample table, computes the budget for the sizing's rows at the joint target eta, refuses it when it exceeds the samples' s_max, fits s_max against the sizes, fits the objective and every row, builds the robust constraints and solves the GP. Its report gives the budget, s_max and the coefficients and RMSE of its quadratic fit, the design, the objective and each row's nominal value and budget term s (r1 + r2) at the optimum. On the committed samples the largest excursion is 8.929 sigma, and the quadratic fits the 24 points' largest excursions to an RMSE of 1.17 sigma (a run of `ocaromsizer size --eta 0.99` on the tree of the change that printed the fit).

### Yield check

`check` in ocaromsizer/sizing/yieldcheck.py runs 40 copies of the sized design in one ngspice deck with the kit's mismatch models under one fixed seed (40), so that every copy draws its own mismatch, and counts the copies that meet every row. The group offsets that the Monte Carlo adds on top are those of the spatial term of the groups' covariance, zero until the spatial model lands, because the kit's models already hold the mismatch that the groups' Pelgrom term stands for. The check passes when the count lies within the binomial bounds of eta, the counts that a true yield of eta gives with each tail at most 0.5% (37 to 40 at 0.99 and 30 to 40 at 0.9 for 40 runs). It prints the count, the bounds and the probability that no run fails at the target (eta to the 40th), and lists every failing run with its figures. A failing run is kept as it is and never drawn again with another seed.

### The proof problem

ocaromsizer/sizing/proof.py holds the problem that the engine is proved on: three inverters into 200 fF at ss, 1.62 V, 125 C, the nfet widths w_2 (0.5 to 0.8 um) and w_3 (1.2 to 2.4 um) of the last two stages as the design variables (each pfet twice its nfet, every length 0.15 um), one threshold group for each of the six devices, energy_fj (the energy drawn from VDD over one input cycle, less C V squared of the load) as the objective and delay_ps at most 500 ps as its one row. The box is narrow around the least-energy design, because over a box four times as wide the delay's monomial missed by 6.8% RMSE, more than any budget. Its samples, tests/cases/proof_samples.csv, were written by `python -m ocaromsizer.sizing.proof --points 24 --perturbations 8 --seed 9 --workers 4` (216 runs, offsets drawn at 20 mV for every group); the delay fits to 1.14% RMSE and the energy to 0.51%.

`ocaromsizer size --eta 0.99` sizes the proof problem from the committed samples and runs the yield check, and exits with 1 when the count lies outside its bounds. In a run on the tree of the commit that added it, it gave a budget of s = 2.3263 (s_max 8.929), w_2 = 0.5 and w_3 = 1.685 um, a fitted nominal delay of 485.5 ps and a budget term of 14.5 ps, and 39 of 40 runs met the row, whose Monte Carlo delays had a mean of 485.1 ps and a sigma of 5.74 ps, against the 6.23 ps that the budget term implies. At eta = 0.9 it gave 36 of 40.

signoff/rom16x16.toml plants two faults in a copy of the engine, each as a patch under tests/faults/ whose command is `python3 -m ocaromsizer.cli size --eta 0.99`: budget_sign turns the budget term's sign, so that the row becomes f(x) at most the limit plus (r1 + r2) s, which the solver still solves by condensing its right side, and cdf_for_inverse takes Phi where Phi^-1 belongs, a budget of 0.84 instead of 2.33. Each must size the problem and then print "yield check failed". In runs of the patched copies on the same tree, budget_sign drove w_3 to its lower bound and 0 of 40 runs met the row, and cdf_for_inverse sized a nominal delay of 494.6 ps and 35 of 40 met it.

### Ellipsoidal baseline

`size(sizing, eta, method="ellipsoid")` sizes the same problem on the same fits and gradients with ellipsoidal uncertainty, as in the method's section III. Every row is held over the ellipsoid that holds a fraction eta of the whitened offsets, of radius psi, with psi squared the eta quantile of the chi-squared distribution with one degree of freedom a device group (ocaromsizer/sizing/ellipsoid.py). The row becomes f(x) + psi r <= limit with (phi+^T phi+ + phi-^T phi-) r^-2 <= 1, so that r bounds the norm of the whole whitened gradient. Each component of the gradient is phi+ less phi-, whose square is at most the sum of their squares, so r equals the norm where no group's gradient has terms of both signs, as in the proof problem's committed delay fit, whose offset exponents are all positive. psi refuses an eta outside (0.5, 1), and a row without a fit stops the sizing.

`ocaromsizer compare` sizes the proof problem by both methods over a sweep of yield targets (0.8, 0.9, 0.95 and 0.99 unless you give `--etas`) and delay limits (`--limits`), checks every feasible design with the 40-run yield check on `--workers` cores, and prints, for each method, how many problems are feasible and how many of those meet their target, a count at or above the target's lower binomial bound. The counts are printed, not gated. doc/studies/conic_vs_ellipsoid.py runs the sweep at five limits from 380 to 500 ps and writes the report doc/studies/conic_vs_ellipsoid.md, with every design and count, and the plot doc/studies/conic_vs_ellipsoid.png of the energy against the target at 500 ps. In its run at commit 0c2806f the conic method found all 20 problems feasible, 9 of them meeting their target, and the ellipsoidal baseline 19, 15 of them meeting it, at 0.6 to 1.2 fJ more energy at the 500 ps limit (40.17 to 40.69 fJ against 39.23 to 39.90 fJ). Below 470 ps the designs move toward the upper end of w_3's box, where the Monte Carlo counts show the delay's fit reading low: at 440 ps no conic design met its target, and at 400 ps no design of either method did (0 to 22 of 40 runs passed); the ellipsoid's larger radius (psi from 2.93 to 4.10 against s from 0.84 to 2.33) covers more of that error, so the conic method's lead in feasible designs does not carry over to the designs that meet their target on this problem.

### Spatial variability

ocaromsizer/sizing/spatial.py holds the within-die spatial model of threshold voltage: offsets at two places i and j have the covariance sigma_i sigma_j rho(d_ij), with rho(d) = exp(-d / lambda) and d the distance between them in um. sigma (10 mV unless you give another) and lambda (50 um) are settings of `Spatial`, and `Spatial().settings()` gives the line that every study using the model prints. `draw(points, count, generator)` draws offsets from a numpy Generator that you build from a seed, through the symmetric square root of the covariance from an eigendecomposition, which stays valid where two devices share a place; such devices then draw the same offset.

The macro tiler reports the gate centre of every transistor of the macro in um (`MacroTiler.device_centres()`), keyed by the netlister's instance path, such as Xarray/Xr0c0/X0 or Xsense3/X5, and `ocaromsizer build` writes them to build/gds/rom16x16_centres.csv. Each block reports its own transistors in the frame of the cell it draws, from the numbers its drawing code places them by, and the tiler moves them as it places the block. A transistor drawn as several fingers that the netlist holds as one takes the mean of its fingers' centres. ocaromsizer/rom/coordinates.py reads and writes the file and checks a list of centres against the netlist and the drawn gates.

`python -m ocaromsizer.rom.spatial_view --seed N --out FILE` writes a study view of the macro's netlist with one draw of the spatial offsets: the netlist flattened into one subcircuit, every transistor's gate behind a voltage source of its own offset (positive weakens either kind), on top of the kit's mismatch models when you run it with them. The macro's own nets keep their names, so the benches probe the view as they probe the macro. The view is for studies only. signoff reads build/spice/rom16x16.spice, which holds no such source.

The engine takes the spatial term of its group offsets' covariance as `size(..., spatial=...)`: `group_centres` places each group at the mean of its devices' centres, and `group_covariance` gives the model's covariance between those centres, which the engine adds to the groups' Pelgrom variances. With a spatial term the groups are correlated, so the engine whitens the gradient with the square root of the whole covariance held at a design point, solves, and whitens again at the new optimum until the design moves by less than 1e-4 in log (at most 20 rounds). With a zero spatial term this gives the design and the budget of the independent groups to within 1e-5.

### Tests of the engine

tests/test_sampler.py runs the sampler on a stand-in simulator of known behaviour (tests/stand_in_spice.py): the strata of the design points, the nominal and perturbed instances, the offsets' sigmas and covariance, bounds and counts just past their limits, equal tables from one seed and new draws from another, failed runs kept with their logs, the printed estimate and progress, a given executor, and damaged tables. tests/test_fits.py checks on synthetic samples that a known monomial comes back within 1% from small noise and not from large noise, that the posynomial's RMSE never exceeds the monomial's, whether a posynomial can help or not, that the better of two trials is kept in either order and the search stops at its target, the reciprocal fit, and that a negative value, a NaN, failed runs, a missing column and garbled CSV each stop `ocaromsizer fit` with a clear message. tests/test_runner.py also covers the deck templates.

tests/test_inverter_chain.py runs ngspice with the kit's models and is marked `spice`; CI runs it with the rest. It checks the offset macros on one run, then samples the example problem through its command at 4 design points with one perturbed instance each at tt, fits the delay from the written table, and compares both fits with a fresh run at the middle of the box, which they must match within 10%. In a run of `pytest tests/test_inverter_chain.py` on the tree of the commit that added the sampler, the fresh run gave 391.9 ps against 412.4 ps from the monomial and 411.5 ps from the posynomial. The three engine test files took 24 s on two cores with `pytest -n 2 --dist loadfile`, most of it in the 10 ngspice runs of tests/test_inverter_chain.py, at about 3.5 s a run.

tests/test_spatial.py checks rho at lambda and at twice lambda by hand, and that a copy of the model with the distance and lambda swapped (tests/cases/spatial_swap.patch, a deliberate test bug) fails that hand test; the sample covariance of 4000 draws of three devices against the model within four standard errors; two devices at one place drawing the same offset; bad settings and garbled, missing or repeated rows of a coordinate file; the study view's sources, their sense and its equality with the schematic in a read at tt in ngspice; that the signed-off netlist holds no source; and the engine's spatial term, whose zero gives the sizing of independent groups and whose term from group centres 4 um apart widens the budget. tests/test_macro_centres.py checks that every one of the macro's 1197 transistors has exactly one centre within 0.5 um of a gate of its kind, that each block's transistors lie in the box it was placed in, that the header is turned with its block, and that a moved block is reported. tests/test_column_centres.py, tests/test_gate_centres.py and tests/test_edge_centres.py check each block's centres more strictly: every single-finger centre inside its own gate, whose width and length are its device's, every fingered one within its fingers' span, and lists with a device moved, swapped, dropped or repeated reported. tests/test_ellipsoid.py checks psi against chi-squared table values, the ellipsoidal and the conic row against each other by hand for one group with a gradient of one sign, the bound of a gradient of both signs, a missing fit and an eta outside its range, and runs a short sweep in ngspice (eta 0.99 at 380 ps, where only the conic design is feasible). tests/test_posy.py and tests/test_gp.py check the algebra and the solver by hand numbers, problems with a closed-form optimum, a signomial problem against a grid, infeasible and barely feasible problems, and garbled inputs, and solve two problems also with cvxpy. tests/test_uncertainty.py and tests/test_budget.py check the whitening against its inverse and against hand cases, the budget mapping at 0.5 and 1 (refused), 0.9, 0.99 and 0.9999 and for two rows, budgets just under and over s_max, the quadratic fit of s_max, and damaged tables and coefficient files, and run a short Monte Carlo of each fet against the committed coefficient. Its nfet cases are strict expected failures, listed as a miss, because the kit's nfet mismatch does not follow one coefficient over size. tests/test_robust.py checks the gradient split and the robust constraints by hand, including the case of one group whose gradient has one sign, where the budget term is s sigma |df/ddvt|, and the fit with offsets on synthetic samples. tests/test_yieldcheck.py checks the binomial bounds, each row's sense, a missing figure and the report. tests/test_proof.py, marked `spice`, compares the fitted delay gradients of the proof problem with finite differences of 10 mV in ngspice (the last stage's within 15%, a strict expected failure for the small ones of the first two stages, listed as a miss), sizes the problem at 0.9 and 0.99 and holds each 40-run yield within its binomial bounds, refuses a delay limit of 150 ps as infeasible, and runs `ocaromsizer size`.

## Tests and sign-off

pytest builds the array block at all twelve supported sizes. For each it counts the gates in the drawn layout and the transistors in the netlist, compares the drain contacts found in the layout with the programmed bits of the image, compares the port labels with the netlist's ports, and checks the bounding box against the tiler's closed-form area. Other tests cover the kit description, the configuration and image readers, and the CI image, including the permutation test that must find errors for swapped Q bits, reversed bit order, swapped rows and swapped column selects.

For the column block, pytest draws the sense slice at its bounds and at odd sizes within them, and compares the total drawn gate width of each device kind, and the gate lengths, with the slice's netlist; it checks that the slice is exactly four columns wide, that its labels are its ports, and that a size off the 5 nm grid or past a bound is refused. It tiles the column block at 16x16 and three other sizes and checks the slices' places, the gate count and the labels against the netlist's ports. For the header, pytest draws it at its bounds, at the design's sizes and at odd sizes within the bounds, and compares every drawn finger and the nfet, width and length, with the header's netlist; it checks that the labels are the ports, that VDD and VDDI lie on rails 1 um wide, that every width on the grid splits into fingers of at most 2 um that add up to it, and that a size off the 5 nm grid or past a bound is refused. ocaromsizer/rom/extracted.py reads the wiring capacitance of an extracted netlist by net, and its tests cover a small netlist of known capacitance and garbled, missing and empty files. For the replica block, pytest draws it at the design's counts, at the bounds of replica_cells and replica_loads and at counts between them, follows each gate through its contacts and compares the cells on each local wordline and the load cells with the schematic; it checks that every drain lies on RBL, that the labels are the ports, and that every metal2 rail at its left edge continues one of the array block's at three sizes.

For the macro, pytest checks the ports and the named inner nets, the sizes that reach each device, one SAE gate in each slice, and the row decoder at every size by switch-level evaluation of its netlist. The benches are tested on stand-ins of known behaviour, and the macro's figures at tt are compared with a stage-delay sum, the header's off-current and a copy with two Q bits swapped. tests/test_margin_method.py checks the margin bench against a source in series with the worst bit's sense input, bisected until the bit reads wrong, at the design's SAE timing and with SAE forced 10 ps and 30 ps after the worst crossing; the cases that disagree are strict expected failures and listed misses. These tests run ngspice with the kit's models through the project's runner (ocaromsizer/spice/runner.py), one thread a run.

For the macro tiler, tests/test_macro_tiler.py builds `rom16x16` and checks that the top cell's labels are the ports and the probes, each on its metal, that Q reaches the bottom edge and A, EN and PD the left edge, that VDD and VSS are straps, that no two blocks overlap and each fills its planned box, that each of the control's ports runs on into the channel on met2, that the channel's tracks and drops stand their spaces apart, and the bounding box. Its area test, against the specification's 3000 um2, is a strict expected failure and a listed miss. It also checks that the column block's array offers the replica the same right edge as the bare array block, against which the replica was checked. For the control, tests/test_control_layout.py compares the drawn gates' widths, summed for each kind and length, with the macro schematic's control, checks that its ports leave its right edge on met2, and that rows which leave out or repeat a gate, or put a gate in a row of another supply, are refused.

For the row decoder, pytest compares the drawn gate width and length of each kind with its subcircuit at both bounds of w_wordline, at the design's value and at odd widths, checks the outputs on the right edge at the array's heights, that its labels are its ports at all four word counts, and that a size past a bound or off the grid is refused.

`signoff run signoff/rom16x16.toml` runs drc, lvs and pex on the whole macro `rom16x16` and on its blocks as cells of their own: `rom16x16_array`, `rom16x16_column`, `rom16x16_replica`, `rom16x16_rowdec`, `rom16x16_control`, the three slices `rom_sense_min`, `rom_sense_mid` and `rom_sense_max`, and the three headers `rom_header`, `rom_header_min` and `rom_header_max`. It runs the read, pattern, leak, wake, energy and margin benches (benches/) on the macro's extracted netlist at the corners of their rows, the margin bench with 16 mismatch samples at each corner. It also runs the architecture's three wake sequences at ss_hot, each against rows of the project's own in signoff/rom16x16.toml. benches/wake_idle.sp wakes the macro with EN low and compares the supply current 20 ns after RST falls (reset released, so VDDI is good) with the idle current after a read, and that ratio must stay at most 2, because a read or a Q driver fighting its clamp would draw hundreds of times more than leakage. benches/wake_short.sp requests word 0 with EN 20 ns into a 40 ns power-down that follows a read of word 15, and benches/wake_stale.sp cuts a read of word 15 off with PD 0.5 ns after EN and raises EN 0.7 ns after RST falls once A holds word 0. Each must put word 0 on Q within the specification's wake time of PD falling, and wake_stale counts the Q bits that rise before its EN or miss word 0, which must be none. wake_stale's EN time is fixed in the deck from RST's fall in the extracted macro at ss_hot, and the deck prints how far EN came after it (en_after_good_ns). It plants five faults. Three are scripts under tests/faults/ that damage a copy of the built files: bl_wl_short draws metal1 from bitline 0 to the metal1 strip that takes the gate of row 0, column 0 down to its local wordline WL0_0, in the array cell of the macro's GDS, which lvs must catch; header_min draws the macro and writes its schematic again with the header at the least w_header, which the wake time row must catch; replica_quarter draws the macro and writes its schematic again with a quarter of the replica's drains contacted (the pull-down cells on WL0_0 and WL3_3, half the load cells), which the mean sense margin at ff_cold must catch. The other two, budget_sign and cdf_for_inverse, are patches of the sizing engine (The sizing engine, Yield check). A fault that survives stays on signoff/pending with the figures it left. The column block's own benches, benches/column_margin.sp and benches/column_energy.sp, drive its extracted netlist from sources whose edges benches/column_edges.py measures on the macro's schematic (benches/column_edges.json), and benches/make_column_margin.py and benches/make_column_energy.py write them; they stood in for the macro's extraction and ran in sign-off as the project's own stretch rows until the macro was tiled, and now only the studies that name them run them (doc/studies/column_extraction.py and doc/studies/read_topology.py), so that CI stays within its hour. The array block's area figure from signoff (676.51 um2 for `rom16x16_array`) equals the tiler's closed-form area of 49.78 um by 13.59 um.

While you work on the read path, `signoff sim signoff/rom16x16.toml read pattern leak --corner ss_hot` prints every figure of the three benches at one corner on the extracted macro (with `--schematic`, on the schematic), and `signoff sim signoff/rom16x16.toml wake energy margin` runs the other three at the corners of their rows, with the margin's mismatch samples. doc/read_path.md describes the read cycle, the power-down logic, the benches and their figures at the three corners.

The benches are tested on stand-ins made of sources (tests/test_benches.py, tests/test_benches_more.py and tests/test_wake_sequences.py): each must report the worst or least case whichever read or bit it comes from, and must print no figure when a run is incomplete. tests/test_energy_checks.py compares each part of the read energy at tt with a hand count of C V squared from the netlist's capacitances. To see the parts, ocaromsizer/rom/energy.py writes a study view of the schematic in which a 0 V source meters each part's supply; that view is never signed off.

signoff/rom16x16.limits.toml is a copy of the locked specification and is never edited here.

## Figures record

`python3 -m ocaromsizer.record build/signoff/rom16x16/report.json doc/figures/rom16x16.json` reads the report of a `signoff run` and the per-corner values beside it (spec/values.csv), and writes the sign-off figures as a record: each row of the specification with its corners and values, the worst value, its status and whether it is open, each goal and each fault, with signoff's version, the verdict and the commit (`--commit`, or the work tree's HEAD). It fails on a missing or garbled report, a missing section, a verdict it does not know, a row that printed no figure, and a missing or garbled values file, and never leaves a partial record. doc/figures/rom16x16.json is the committed record, written from the report of the clean-clone CI run of commit b9263e8. tests/test_record.py covers each failure and the record of a small report.

## CI

.ci/run installs what is missing (make, Python 3.11 with venv, and ngspice from Debian's packages), checks that `signoff` and the kit are installed, and calls `make test`. pytest runs on two workers (pytest-xdist), each test file whole on one worker, beside `signoff run` at the lowest priority (`nice -n 19`), so that it takes the core that the faults leave idle while their runs simulate one at a time. The whole run must end within 60 minutes on two cores. The stage times below were measured on a clean clone of commit b9263e8 with an empty HOME and the processes pinned to two cores (`taskset -c 2,3`), while another CI run and other work used the machine's other cores.

| Stage | Runs | Measured |
|---|---|---|
| virtual environment, package install (cvxpy among the test packages) and build of the 16x16 views | 1 | the rest of the whole run, about 25 s |
| pytest, two workers at the lowest priority, beside signoff | 921 tests and 12 expected failures | 2561 s, most of it waiting for the cores |
| `signoff run signoff/rom16x16.toml` (drc, lvs, pex, spec, goals, five faults) | 1 | about 2280 s: it prints spec 1523 s, the faults 717 s, drc 12 s, lvs 7 s and pex 7 s |
| whole `.ci/run` | 1 | 2584 s, 43.1 minutes |

The same CI took 2526 s (clean clone of commit 469a013) before the sizing engine's tests and faults joined it, 2986 s (clean clone of commit 2d686cc) before the wake sequences joined it, on a machine more loaded by studies, and 3648 s (clean clone of commit 4670f14) before pytest ran at the lowest priority, when pytest and the spec check shared the cores and the faults' runs, one at a time, left the second core idle for 16 minutes at the end.

The spec check runs 59 ngspice runs of the macro's extracted netlist, two at a time. The times below are each run's own, from the times of the files in its run folder in that `signoff run`, with pytest's processes taking what the runs left; the margin benches are most of it, since each run bisects all sixteen thresholds over about 16 reads.

| Bench | Runs in sign-off | Measured (each run) | Runs times seconds |
|---|---|---|---|
| read | 2 (ss_hot, tt) | 47 s and 37 s | 84 s |
| pattern | 3 (tt, ss_hot, ff_cold) | 47 s, 42 s and 57 s | 146 s |
| leak | 1 (tt) | 3 s | 3 s |
| wake | 1 (ss_hot) | 39 s | 39 s |
| wake_idle, wake_short, wake_stale | 3 (ss_hot) | 50 s, 49 s and 33 s | 132 s |
| energy | 1 (tt) | 55 s | 55 s |
| margin | 48 (16 mismatch samples at tt, ss_hot and ff_cold) | 44 to 61 s at tt, 51 to 69 s at ss_hot, 42 to 63 s at ff_cold | 841 + 921 + 784 = 2546 s |
| all | 59 | | 3005 s, 25.0 minutes on two cores |

The faults check then runs bl_wl_short's lvs, header_min's wake bench at ss_hot, replica_quarter's 16 margin runs at ff_cold, and the sizing engine's two faults, each of which runs `ocaromsizer size --eta 0.99` on a clean copy and on the patched one, each fault's runs one at a time: 717 s. The run has about 17 minutes of room under its hour.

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
