# Replica block over its counts, alone and joined to the array block

Written by `taskset -c 4-5 python doc/studies/replica_sizes.py` at commit 994f03d plus the uncommitted changes of the work tree, with signoff 1.6c.
The script draws the replica block at the design's counts, at the bounds of replica_cells and
replica_loads and at counts between them that leave the last load column part full, and at the
design's counts for other word counts. It joins some of them to their array block, abutted at
the array's right edge in one top cell whose schematic holds both blocks. That top cell joins the
two VSS bars with metal1 across the array's last strap, as the macro must: the array's bar stops
0.23 um short of its right edge, and without the join lvs finds the replica's VSS joined to the
array's only through the substrate. Each is a cell of a
sign-off configuration of its own in build/replica_sizes, run with
`signoff run signoff/sizes.toml --only drc,lvs`.

32 of 32 checks passed.

| Cell | Size | replica_cells | replica_loads | Columns | Drawn | Width (um) | Height (um) | drc | lvs |
|---|---|---|---|---|---|---|---|---|---|
| rom16x16_replica_c2_l16 | 16x16 | 2 | 16 | 12 | alone | 8.92 | 13.59 | pass | pass |
| rom16x16_replica_c1_l0 | 16x16 | 1 | 0 | 4 | alone | 5.415 | 13.59 | pass | pass |
| rom16x16_replica_c1_l1 | 16x16 | 1 | 1 | 5 | alone | 5.415 | 13.59 | pass | pass |
| rom16x16_replica_c3_l17 | 16x16 | 3 | 17 | 17 | alone | 13.7 | 13.59 | pass | pass |
| rom16x16_replica_c5_l70 | 16x16 | 5 | 70 | 38 | alone | 28.14 | 13.59 | pass | pass |
| rom16x16_replica_c8_l0 | 16x16 | 8 | 0 | 32 | alone | 23.36 | 13.59 | pass | pass |
| rom16x16_replica_c1_l256 | 16x16 | 1 | 256 | 68 | alone | 50.12 | 13.59 | pass | pass |
| rom16x16_replica_c8_l256 | 16x16 | 8 | 256 | 96 | alone | 70.08 | 13.59 | pass | pass |
| rom8x8_replica_c2_l16 | 8x8 | 2 | 16 | 16 | alone | 11.68 | 10.24 | pass | pass |
| rom32x16_replica_c2_l16 | 32x16 | 2 | 16 | 10 | alone | 7.54 | 20.29 | pass | pass |
| rom64x32_replica_c2_l16 | 64x32 | 2 | 16 | 9 | alone | 7.54 | 33.69 | pass | pass |
| rom16x16_joined_c2_l16 | 16x16 | 2 | 16 | 12 | joined to the array block | 58.7 | 13.59 | pass | pass |
| rom16x16_joined_c1_l0 | 16x16 | 1 | 0 | 4 | joined to the array block | 55.195 | 13.59 | pass | pass |
| rom16x16_joined_c8_l256 | 16x16 | 8 | 256 | 96 | joined to the array block | 119.86 | 13.59 | pass | pass |
| rom8x8_joined_c2_l16 | 8x8 | 2 | 16 | 16 | joined to the array block | 37.46 | 10.24 | pass | pass |
| rom64x8_joined_c2_l16 | 64x8 | 2 | 16 | 9 | joined to the array block | 33.32 | 33.69 | pass | pass |
