# Sense margin at ss, 1.62 V, -40 C

Written by doc/studies/margin_cold.py at commit ebe9f7c, with `python3 doc/studies/margin_cold.py --workers 2`.

Each run is the margin bench on the macro's schematic at ss, 1.62 V, -40 C, with the kit's mismatch
models drawn from the seed. The corner is not one of the specification's. The study starts the first read
at 18 ns, lengthens the cycle to 5.5 ns and lowers the bench's bracket to 0.05 of the supply,
since a read takes more than 4.5 ns here and the thresholds lie below the bracket that the bench uses at ss_hot.

| Seed | Margin (mV) | Word 0 (mV) | Word 15 (mV) | Worst bit's threshold (mV) |
|---|---|---|---|---|
| 1 | 258.5 | 258.5 | 885.3 | 336.0 |
| 2 | 305.3 | 305.3 | 878.4 | 336.0 |
| 3 | 284.2 | 284.2 | 803.2 | 336.0 |
| 4 | -0.7 | -0.7 | 849.7 | 204.4 |
| 5 | 137.4 | 137.4 | 924.7 | 270.2 |
| 6 | 10.4 | 10.4 | 830.1 | 270.2 |
| 7 | 21.9 | 21.9 | 838.2 | 336.0 |
| 8 | 154.1 | 154.1 | 917.1 | 270.2 |
| 9 | -383.6 | -383.6 | 831.0 | 204.4 |
| 10 | 108.8 | 108.8 | 862.8 | 336.0 |
| 11 | 332.6 | 332.6 | 906.7 | 336.0 |
| 12 | 246.1 | 246.1 | 913.9 | 336.0 |
| 13 | 322.4 | 322.4 | 857.0 | 336.0 |
| 14 | 183.8 | 183.8 | 866.9 | 270.2 |
| 15 | -556.5 | -556.5 | 856.4 | 204.4 |
| 16 | 273.7 | 273.7 | 860.3 | 336.0 |

Over the 16 samples that gave a figure, the mean is 106.2 mV and the sigma 252.5 mV, so the mean less four sigma is -903.8 mV, and the least sample is -556.5 mV.
Every sample gave a figure.
