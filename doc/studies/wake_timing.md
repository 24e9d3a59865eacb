# Wake timing with EN before, at and after PD's release

Written by doc/studies/wake_timing.py at commit 7330f6e, with `python3 doc/studies/wake_timing.py --workers 3`.

Each run powers the schematic macro up, reads the other corner word, holds PD high from 25 ns to 45 ns
(VDDI falls to about 0 V), and releases PD at 45 ns with EN rising 1 ns before, at or 1 ns after the
release, with the address of the word read. The kit's mismatch models are drawn with seeds 1 to 8.
Capture is the first SAE edge after the release, wake is the last Q to rise (word 0 only, because word 15
leaves every Q low), both from the release. Errors count the bits wrong 10 ns after the release and any bit
of word 15 that rose after the release. An extra read is a second SAE pulse after the capture.

| Corner | Word | EN from release (ns) | Runs | Failed runs | Capture, worst (ns) | Wake, worst (ns) | Errors | Extra reads |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 0 | -1 | 8 | 0 | 2.117 | 3.096 | 0 | 0 |
| ss_hot | 0 | +0 | 8 | 0 | 2.114 | 3.094 | 0 | 0 |
| ss_hot | 0 | +1 | 8 | 0 | 2.789 | 3.801 | 0 | 0 |
| ss_hot | 15 | -1 | 8 | 0 | 2.111 | - | 0 | 0 |
| ss_hot | 15 | +0 | 8 | 0 | 2.108 | - | 0 | 0 |
| ss_hot | 15 | +1 | 8 | 0 | 2.783 | - | 0 | 0 |
| ss_cold | 0 | -1 | 8 | 0 | 2.216 | 3.476 | 0 | 0 |
| ss_cold | 0 | +0 | 8 | 0 | 2.214 | 3.482 | 0 | 0 |
| ss_cold | 0 | +1 | 8 | 0 | 3.086 | 4.365 | 0 | 0 |
| ss_cold | 15 | -1 | 8 | 0 | 2.218 | - | 0 | 0 |
| ss_cold | 15 | +0 | 8 | 0 | 2.216 | - | 0 | 0 |
| ss_cold | 15 | +1 | 8 | 0 | 3.078 | - | 0 | 0 |
