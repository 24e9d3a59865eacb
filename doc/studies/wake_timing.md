# Wake timing with EN before, at and after PD's release

Written by doc/studies/wake_timing.py at commit 036e346, with `python3 doc/studies/wake_timing.py --workers 4`.

Each run powers the schematic macro up, reads the other corner word, holds PD high from 25 ns to 45 ns
(VDDI falls to about 0 V), and releases PD at 45 ns with EN rising 1 ns before, at or 1 ns after the
release, with the address of the word read. The kit's mismatch models are drawn with seeds 1 to 8.
Capture is the first SAE edge after the release, wake is the last Q to rise (word 0 only, because word 15
leaves every Q low), both from the release. Errors count the bits wrong 10 ns after the release and any bit
of word 15 that rose after the release. An extra read is a second SAE pulse after the capture.

| Corner | Word | EN from release (ns) | Runs | Failed runs | Capture, worst (ns) | Wake, worst (ns) | Errors | Extra reads |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 0 | -1 | 8 | 0 | 2.209 | 3.190 | 0 | 0 |
| ss_hot | 0 | +0 | 8 | 0 | 2.206 | 3.187 | 0 | 0 |
| ss_hot | 0 | +1 | 8 | 0 | 2.893 | 3.878 | 0 | 0 |
| ss_hot | 15 | -1 | 8 | 0 | 2.199 | - | 0 | 0 |
| ss_hot | 15 | +0 | 8 | 0 | 2.196 | - | 0 | 0 |
| ss_hot | 15 | +1 | 8 | 0 | 2.883 | - | 0 | 0 |
| ss_cold | 0 | -1 | 8 | 0 | 2.319 | 3.563 | 0 | 0 |
| ss_cold | 0 | +0 | 8 | 0 | 2.318 | 3.562 | 0 | 0 |
| ss_cold | 0 | +1 | 8 | 0 | 3.194 | 4.410 | 0 | 0 |
| ss_cold | 15 | -1 | 8 | 0 | 2.316 | - | 0 | 0 |
| ss_cold | 15 | +0 | 8 | 0 | 2.315 | - | 0 | 0 |
| ss_cold | 15 | +1 | 8 | 0 | 3.180 | - | 0 | 0 |
