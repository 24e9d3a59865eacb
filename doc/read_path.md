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

In idle, PCHB is low, so the bitlines, the mux outputs and the replica bitline are precharged to VDDI, and every wordline and column select is low.

1. A rising EN sets the request flip-flop on VDD.
2. Once reset is released and the replica bitline is restored, the request sets the start latch. PCHB rises, and WLEN raises the addressed wordline, the column select and the replica wordline together. The replica wordline runs through a copy of the last decoder stage and a full row of gate load.
3. The selected cells pull their bitlines and mux outputs down, and eight replica cells pull down the replica bitline, which carries 48 cell drains.
4. The detector, a high-threshold inverter on the replica bitline, fires SAE. Each slice latches its sense inverter's output through one SAE-gated foot device. WLEN falls with the SAE predriver, and the wordline follows a few gate delays later.
5. The done latch sets a few gate delays after SAE and ends the SAE pulse. Precharge starts again two gate delays after SAE falls, and the done signal clears the request.
6. Clearing the request resets the start latch and the done latch. The next request waits until the replica bitline is restored.

A programmed bit pulls its mux output low, and the slice's latch and Q driver then drive Q high. Q changes only when the latch captures.

## Power-down and wake

PD drives the gates of the header fingers (pfet_01v8 from VDD to VDDI) and of a 0.42 um nfet that empties VDDI while PD is high, so a wake always starts from a discharged domain and never runs on stored charge.

The always-on part on VDD holds the request flip-flop, a power-on reset, a pulse on PD's rising edge, the VDDI-good latch, the reset of the VDDI side and the Q clamp latch. Its pfets are 0.25 um long, because a 0.15 um pfet leaks about 0.3 nA per um at 27 C.

| Function | How it is built |
|---|---|
| Request | A master-slave flip-flop with its input tied high, clocked by EN. EN edges count while PD is high or VDDI is ramping. |
| Request clear | The power-on reset, a pulse of about four slow inverter delays on PD's rising edge, and the done signal of a capture made out of reset. |
| VDDI good | A latch set when a high-threshold inverter sees VDDI rise, and cleared while PD is high or at power-on. Supply droop during a read cannot reset the control. |
| Reset | Held while the VDDI-good latch is clear. It holds the start latch clear and clears the sixteen output latches. |
| Q clamp | Set by reset and cleared by the first SAE after it. It drives an nfet on each Q. |

## Sizes

The first sizes are written directly in designs/rom16x16.toml. The sizing engine will replace them within these bounds:

| Size | Meaning | First value | Bounds |
|---|---|---|---|
| w_wordline | wordline driver width, pfet and nfet alike | 1.26 um | 0.84 to 4.2 um |
| replica_cells | replica cells on the replica wordline | 8 | 1 to 8 |
| w_sense | sense inverter width, nfet and pfet alike | 0.84 um | 0.42 to 2.1 um |
| w_q | Q driver pfet width (its nfet is half as wide, at least 0.42 um) | 1.68 um | 0.84 to 4.2 um |
| w_header | header width, in fingers of at most 2 um | 30 um | 2 to 40 um |
| l_header | header length | 0.16 um | 0.15 to 0.5 um |
| w_precharge_out | mux output precharge, one to four 0.42 um fingers | 0.84 um | 0.42, 0.84, 1.26, 1.68 |

The replica column holds 12 cells for each array row (48 for the 16x16 macro), and its detector is a 0.42 um nfet under a 1.68 um pfet. These two are fixed in the generators. Widths lie on the 5 nm grid. The checks below put the off-current of the 30 um header at 0.85 nA at tt, within the header's 2 nA allocation.

## Benches

Every bench instantiates `rom16x16` with 20 fF on each Q and feeds it from {vdd}. The read and pattern benches ramp VDD from 0 to {vdd} in 1 ns, so the power-on reset clears the request, and the first read comes at 20 ns.

| Bench | Figure | What it does |
|---|---|---|
| benches/read.sp | access_ns | Reads word 15, then word 0 at 30 ns (every Q rises) and word 15 at 40 ns (every Q falls). The figure is the worst over the sixteen bits and both reads of EN at 50% to Q at 50% of VDD. |
| benches/pattern.sp | errors | Reads the sixteen words of the CI image once each at the stated 5 ns cycle, word 12 right after word 0, samples Q 0.5 ns before the next EN and counts the bits that differ from the image. benches/make_pattern.py writes the deck from tests/cases/rom16x16_ci.hex. |
| benches/leak.sp | pd_na | The current into VDD at DC with PD high and EN and A low. |

## Figures on the schematic

Each corner was run with `signoff sim signoff/rom16x16.toml read pattern leak --schematic --corner CORNER` at commit 5502611. The specification holds access time at ss_hot and leakage at tt; the other corners are printed for reference.

| Corner | access_ns | errors | pd_na |
|---|---|---|---|
| tt | 1.499 | 0 | 0.938 |
| ss_hot | 2.144 | 0 | 30.02 |
| ff_cold | 1.097 | 0 | 0.274 |

Every figure meets its row at the row's corner: 2.144 ns against 4 ns at ss_hot, 1.499 ns against the 2 ns stretch row at tt, no error at any corner, and 0.938 nA against 10 nA at tt. At ss_hot the header leaks 30 nA, which the specification does not bound.

## Checks of the figures

tests/test_read_checks.py runs the macro at tt with the project's own ngspice runner and the kit's typical models.

| Check | Result at commit 5502611 |
|---|---|
| Access time against a sum of stage delays | The read bench gives 1.499 ns and the stage sum 1.412 ns, 6% apart (allowed 30%). |
| Leakage against the header's off-current | The leak bench gives 0.938 nA. One header finger simulated alone, times fifteen fingers, gives 0.847 nA, 11% lower (allowed 30%). The rest is the always-on part. |
| Two Q bits swapped | In a copy of the netlist with Q[0] and Q[1] exchanged, the pattern bench counts 22 errors, twice the 11 words of the image whose bits 0 and 1 differ. |

The stage sum (ocaromsizer/rom/estimate.py) follows the read of word 0 from EN through the request flip-flop, the start latch and WLEN, then along the replica path to SAE and along the data path of bit 0 to its sense inverter, and from SAE through the latch and the Q driver into 20 fF. Each stage's time constant is the Elmore sum of its weakest conducting chain, with an effective resistance of 0.75 VDD over the saturation current, and a load of gate capacitance, drain junction capacitance and the drain overlap capacitance counted twice for the Miller effect. A stage's delay is its step delay (ln 2 times the time constant) and half its input's 10 to 90% time (2.2 time constants of the stage before) added in quadrature. A one-device deck measures the currents and capacitances per um at the same corner. The first form of the sum left out the overlap capacitance. On the netlist of commit f71e0ee it came to 1.112 ns against the bench's 1.461 ns, 31% apart, so the Miller term was added before the check was committed.

tests/test_benches.py checks what each bench measures on stand-ins of known behaviour made of sources: the read bench must report the slowest bit whether it is on the rising or the falling read, and fail when a bit never switches; the pattern bench must count no error on the image and exactly the expected count with two bits exchanged; the leak bench must read a 1.8 GOhm load as 1.0 nA.

## Not yet shown

The wake, energy and sense-margin benches, the sweep of SAE time against replica cell count and the cycle bench are not built. Until the sweep is run, nothing shows that a replica with a quarter of its cells fires SAE before the slowest mux output crosses its threshold. The periphery has no layout, so no figure here includes wiring capacitance.
