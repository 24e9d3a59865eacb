# Sense slice over its size bounds

Written by `taskset -c 4-7 python doc/studies/sense_sizes.py` at commit fe06d35 plus the uncommitted changes of the work tree, with signoff 1.6c.
The script draws the sense slice at every pair of a grid of w_sense and w_q (the bounds, one 5 nm
step inside them, the middle, points between, and odd steps that split the Q driver's pfet into
unequal fingers), and at
12 pairs drawn uniformly on the 5 nm grid within the bounds (numpy seed 5). Each is a cell
of a sign-off configuration of its own in build/sense_sizes, run with `signoff run signoff/sizes.toml
--only drc,lvs`. Every slice is 2.76 um wide.

122 of 122 checks passed.

| Cell | w_sense (um) | w_q (um) | Height (um) | drc | lvs |
|---|---|---|---|---|---|
| rom_sense_00 | 0.42 | 0.84 | 12.37 | pass | pass |
| rom_sense_01 | 0.42 | 0.845 | 12.375 | pass | pass |
| rom_sense_02 | 0.42 | 1.265 | 12.795 | pass | pass |
| rom_sense_03 | 0.42 | 2.52 | 14.05 | pass | pass |
| rom_sense_04 | 0.42 | 3.365 | 14.895 | pass | pass |
| rom_sense_05 | 0.42 | 4.195 | 15.725 | pass | pass |
| rom_sense_06 | 0.42 | 4.2 | 15.73 | pass | pass |
| rom_sense_07 | 0.425 | 0.84 | 12.38 | pass | pass |
| rom_sense_08 | 0.425 | 0.845 | 12.385 | pass | pass |
| rom_sense_09 | 0.425 | 1.265 | 12.805 | pass | pass |
| rom_sense_10 | 0.425 | 2.52 | 14.06 | pass | pass |
| rom_sense_11 | 0.425 | 3.365 | 14.905 | pass | pass |
| rom_sense_12 | 0.425 | 4.195 | 15.735 | pass | pass |
| rom_sense_13 | 0.425 | 4.2 | 15.74 | pass | pass |
| rom_sense_14 | 0.845 | 0.84 | 13.22 | pass | pass |
| rom_sense_15 | 0.845 | 0.845 | 13.225 | pass | pass |
| rom_sense_16 | 0.845 | 1.265 | 13.645 | pass | pass |
| rom_sense_17 | 0.845 | 2.52 | 14.9 | pass | pass |
| rom_sense_18 | 0.845 | 3.365 | 15.745 | pass | pass |
| rom_sense_19 | 0.845 | 4.195 | 16.575 | pass | pass |
| rom_sense_20 | 0.845 | 4.2 | 16.58 | pass | pass |
| rom_sense_21 | 1.26 | 0.84 | 14.05 | pass | pass |
| rom_sense_22 | 1.26 | 0.845 | 14.055 | pass | pass |
| rom_sense_23 | 1.26 | 1.265 | 14.475 | pass | pass |
| rom_sense_24 | 1.26 | 2.52 | 15.73 | pass | pass |
| rom_sense_25 | 1.26 | 3.365 | 16.575 | pass | pass |
| rom_sense_26 | 1.26 | 4.195 | 17.405 | pass | pass |
| rom_sense_27 | 1.26 | 4.2 | 17.41 | pass | pass |
| rom_sense_28 | 1.675 | 0.84 | 14.88 | pass | pass |
| rom_sense_29 | 1.675 | 0.845 | 14.885 | pass | pass |
| rom_sense_30 | 1.675 | 1.265 | 15.305 | pass | pass |
| rom_sense_31 | 1.675 | 2.52 | 16.56 | pass | pass |
| rom_sense_32 | 1.675 | 3.365 | 17.405 | pass | pass |
| rom_sense_33 | 1.675 | 4.195 | 18.235 | pass | pass |
| rom_sense_34 | 1.675 | 4.2 | 18.24 | pass | pass |
| rom_sense_35 | 2.095 | 0.84 | 15.72 | pass | pass |
| rom_sense_36 | 2.095 | 0.845 | 15.725 | pass | pass |
| rom_sense_37 | 2.095 | 1.265 | 16.145 | pass | pass |
| rom_sense_38 | 2.095 | 2.52 | 17.4 | pass | pass |
| rom_sense_39 | 2.095 | 3.365 | 18.245 | pass | pass |
| rom_sense_40 | 2.095 | 4.195 | 19.075 | pass | pass |
| rom_sense_41 | 2.095 | 4.2 | 19.08 | pass | pass |
| rom_sense_42 | 2.1 | 0.84 | 15.73 | pass | pass |
| rom_sense_43 | 2.1 | 0.845 | 15.735 | pass | pass |
| rom_sense_44 | 2.1 | 1.265 | 16.155 | pass | pass |
| rom_sense_45 | 2.1 | 2.52 | 17.41 | pass | pass |
| rom_sense_46 | 2.1 | 3.365 | 18.255 | pass | pass |
| rom_sense_47 | 2.1 | 4.195 | 19.085 | pass | pass |
| rom_sense_48 | 2.1 | 4.2 | 19.09 | pass | pass |
| rom_sense_49 | 1.55 | 3.545 | 17.335 | pass | pass |
| rom_sense_50 | 0.455 | 3.555 | 15.155 | pass | pass |
| rom_sense_51 | 1.21 | 2.57 | 15.68 | pass | pass |
| rom_sense_52 | 1.48 | 1.8 | 15.45 | pass | pass |
| rom_sense_53 | 2.07 | 1.02 | 15.85 | pass | pass |
| rom_sense_54 | 0.885 | 2.13 | 14.59 | pass | pass |
| rom_sense_55 | 1.38 | 2.21 | 15.66 | pass | pass |
| rom_sense_56 | 0.64 | 0.99 | 12.96 | pass | pass |
| rom_sense_57 | 0.42 | 1 | 12.53 | pass | pass |
| rom_sense_58 | 0.67 | 4.2 | 16.23 | pass | pass |
| rom_sense_59 | 0.74 | 3.035 | 15.205 | pass | pass |
| rom_sense_60 | 1.68 | 1.625 | 15.675 | pass | pass |
