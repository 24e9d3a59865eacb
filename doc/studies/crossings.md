# Corner crossings of the extracted macro

Written by doc/studies/crossings.py at commit 4670f14, with `taskset -c 2-3,5-7 python3 doc/studies/crossings.py --workers 5 --reuse`.

With --reuse, the signoff sim runs were taken from an earlier run of this script on the same tree.

Each bench runs once on the macro's extracted netlist (`signoff sim` on a scratch configuration under
build/crossings), the margin bench with two mismatch samples (seeds 1 and 2), of which the table gives
the least. ss_cold is ss, 1.62 V, -40 C, and ff_hot_low is ff, 1.62 V, 125 C. At ss_hot and ff_cold the
same run folders run again in plain ngspice with every extracted capacitor scaled by 0.85, by 1 and by
1.15. The margin bench's mismatch draws in such a run differ from those of signoff sim (seed 2 at ss_hot
gives 647.1 mV in signoff sim and 685.3 mV in ngspice), so compare the scaled rows with the rerun at 1.
A figure is marked missed where it is past the bound that the specification gives its row at the row's
own corner. The specification holds no row at these crossings, and it bounds read_pj at tt only, so the
marks on read_pj are for comparison.

| Crossing | access_ns (ns) | errors | pd_na (nA) | wake_ns (ns) | read_pj (pJ) | sense_margin_mv (mV) |
|---|---|---|---|---|---|---|
| ss_cold | 3.88 | 96, missed | 0.09624 | 6.148 | 2.417, missed | 419.1 |
| ff_hot_low | 2.508 | 0 | 762.7, missed | 3.687 | 2.667, missed | 646.6 |
| ss_hot | 3.726 | 56, missed | 29.66, missed | 5.492 | 2.685, missed | 647.1 |
| ff_cold | 1.706 | 0 | 0.2585 | 2.598 | 3.919, missed | 714 |
| ss_hot, wiring x0.85 | 3.534 | 0 | 29.66, missed | 5.084 | 2.519, missed | 671.1 |
| ss_hot, wiring x1 | 3.724 | 56, missed | 29.66, missed | 5.485 | 2.685, missed | 671.2 |
| ss_hot, wiring x1.15 | 3.915 | 96, missed | 29.66, missed | 5.885 | 2.804, missed | 671.2 |
| ff_cold, wiring x0.85 | 1.618 | 0 | 0.2596 | 2.416 | 3.65, missed | 728 |
| ff_cold, wiring x1 | 1.709 | 0 | 0.2596 | 2.608 | 3.919, missed | 728.5 |
| ff_cold, wiring x1.15 | 1.798 | 0 | 0.2596 | 2.801 | 4.177, missed | 728.1 |
