# Sense margin at ss, 1.62 V, -40 C

Written by doc/studies/margin_cold.py at commit 994f03d, with `python3 doc/studies/margin_cold.py --workers 2`.

Each run is the margin bench on the macro's schematic at ss, 1.62 V, -40 C, with the kit's mismatch
models drawn from the seed. The corner is not one of the specification's. The study starts the first read
at 18 ns, lengthens the cycle to 5.5 ns and lowers the bench's bracket to 0.05 of the supply,
since a read takes more than 4.5 ns here and the thresholds lie below the bracket that the bench uses at ss_hot.

| Seed | Margin (mV) | Word 0 (mV) | Word 15 (mV) | Worst bit's threshold (mV) |
|---|---|---|---|---|
| 1 | 393.2 | 393.2 | 901.4 | 401.8 |
| 2 | 330.5 | 330.5 | 918.2 | 336.0 |
| 3 | 396.0 | 396.0 | 835.4 | 401.8 |
| 4 | 398.1 | 398.1 | 885.0 | 401.8 |
| 5 | 391.1 | 391.1 | 918.5 | 401.8 |
| 6 | 399.3 | 399.3 | 902.0 | 401.8 |
| 7 | 395.5 | 395.5 | 950.4 | 401.8 |
| 8 | 400.5 | 400.5 | 902.1 | 401.8 |
| 9 | 395.5 | 395.5 | 949.7 | 401.8 |
| 10 | 367.4 | 367.4 | 900.6 | 401.8 |
| 11 | 394.0 | 394.0 | 819.7 | 401.8 |
| 12 | 386.7 | 386.7 | 918.0 | 401.8 |
| 13 | 399.4 | 399.4 | 917.9 | 401.8 |
| 14 | 393.2 | 393.2 | 901.4 | 401.8 |
| 15 | 366.1 | 366.1 | 918.2 | 368.9 |
| 16 | 392.9 | 392.9 | 902.0 | 401.8 |

Over the 16 samples that gave a figure, the mean is 387.5 mV and the sigma 18.3 mV, so the mean less four sigma is 314.3 mV, and the least sample is 330.5 mV.
Every sample gave a figure.
