# Array block at every supported size

Written by `python doc/studies/array_sizes.py` at commit 297751b, with signoff 1.6c.
The script builds the array block for each supported size, lists them as cells of a sign-off
configuration of their own in build/sizes, and runs `signoff run signoff/sizes.toml --only drc,lvs`.
The output precharge is drawn with one to four fingers, varied with the size, and the 16x16 block
is also built with no bit and with every bit programmed.

| Block | Image | Output precharge fingers | Width (um) | Height (um) | drc | lvs |
|---|---|---|---|---|---|---|
| rom8x8_array | CI image | 1 | 25.78 | 10.24 | pass | pass |
| rom8x16_array | CI image | 2 | 49.78 | 10.24 | pass | pass |
| rom8x32_array | CI image | 3 | 97.78 | 10.24 | pass | pass |
| rom16x8_array | CI image | 4 | 25.78 | 13.59 | pass | pass |
| rom16x16_array | CI image | 1 | 49.78 | 13.59 | pass | pass |
| rom16x32_array | CI image | 2 | 97.78 | 13.59 | pass | pass |
| rom32x8_array | CI image | 3 | 25.78 | 20.29 | pass | pass |
| rom32x16_array | CI image | 4 | 49.78 | 20.29 | pass | pass |
| rom32x32_array | CI image | 1 | 97.78 | 20.29 | pass | pass |
| rom64x8_array | CI image | 2 | 25.78 | 33.69 | pass | pass |
| rom64x16_array | CI image | 3 | 49.78 | 33.69 | pass | pass |
| rom64x32_array | CI image | 4 | 97.78 | 33.69 | pass | pass |
| rom16x16_zeros_array | no bit programmed | 1 | 49.78 | 13.59 | pass | pass |
| rom16x16_ones_array | every bit programmed | 1 | 49.78 | 13.59 | pass | pass |
