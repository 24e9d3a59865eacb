# Conic budget against ellipsoidal uncertainty

`taskset -c 2-3,6-7 python doc/studies/conic_vs_ellipsoid.py --workers 4` at commit 0c2806f sized the engine's proof problem (three inverters into 200 fF at ss, 1.62 V, 125 C, least energy with the delay held to a limit) by both methods from the committed samples, at four joint yield targets and five delay limits, and checked each feasible design by 40 runs in ngspice with the kit's mismatch models under one fixed seed. A design meets its target when its count lies at or above the lower binomial bound of the target, the bound that `ocaromsizer size` holds it to. The counts are printed, not gated.

The conic method budgets its one row by s = Phi^-1(eta). The ellipsoidal baseline holds the row over the ellipsoid of radius psi, with psi squared the eta quantile of chi-squared with 6 degrees of freedom, one for each device group.

| eta | s (conic) | psi (ellipsoidal) |
|---|---|---|
| 0.8 | 0.8416 | 2.9254 |
| 0.9 | 1.2816 | 3.2626 |
| 0.95 | 1.6449 | 3.5485 |
| 0.99 | 2.3263 | 4.1002 |

| Method | Problems | Feasible | Feasible and meeting the target |
|---|---|---|---|
| conic | 20 | 20 | 9 |
| ellipsoid | 20 | 19 | 15 |

Each problem, with the energy that the fitted objective reaches and the Monte Carlo count:

| Method | eta | Delay limit (ps) | w_2, w_3 (um) | Energy (fJ) | Runs passing | Lower bound |
|---|---|---|---|---|---|---|
| conic | 0.8 | 380 | 0.577, 2.400 | 51.75 | 1 of 40 | 25 |
| conic | 0.8 | 400 | 0.500, 2.271 | 48.24 | 0 of 40 | 25 |
| conic | 0.8 | 440 | 0.500, 1.975 | 44.12 | 23 of 40 | 25 |
| conic | 0.8 | 470 | 0.500, 1.794 | 41.51 | 32 of 40 | 25 |
| conic | 0.8 | 500 | 0.500, 1.640 | 39.23 | 35 of 40 | 25 |
| conic | 0.9 | 380 | 0.607, 2.400 | 52.38 | 10 of 40 | 30 |
| conic | 0.9 | 400 | 0.500, 2.287 | 48.46 | 2 of 40 | 30 |
| conic | 0.9 | 440 | 0.500, 1.990 | 44.34 | 27 of 40 | 30 |
| conic | 0.9 | 470 | 0.500, 1.808 | 41.72 | 34 of 40 | 30 |
| conic | 0.9 | 500 | 0.500, 1.654 | 39.43 | 36 of 40 | 30 |
| conic | 0.95 | 380 | 0.632, 2.400 | 52.91 | 23 of 40 | 34 |
| conic | 0.95 | 400 | 0.500, 2.301 | 48.65 | 2 of 40 | 34 |
| conic | 0.95 | 440 | 0.500, 2.002 | 44.51 | 30 of 40 | 34 |
| conic | 0.95 | 470 | 0.500, 1.820 | 41.89 | 37 of 40 | 34 |
| conic | 0.95 | 500 | 0.500, 1.665 | 39.60 | 38 of 40 | 34 |
| conic | 0.99 | 380 | 0.682, 2.400 | 53.89 | 37 of 40 | 37 |
| conic | 0.99 | 400 | 0.500, 2.327 | 49.00 | 5 of 40 | 37 |
| conic | 0.99 | 440 | 0.500, 2.026 | 44.85 | 35 of 40 | 37 |
| conic | 0.99 | 470 | 0.500, 1.842 | 42.21 | 38 of 40 | 37 |
| conic | 0.99 | 500 | 0.500, 1.685 | 39.90 | 39 of 40 | 37 |
| ellipsoid | 0.8 | 380 | 0.728, 2.400 | 54.76 | 40 of 40 | 25 |
| ellipsoid | 0.8 | 400 | 0.500, 2.350 | 49.31 | 9 of 40 | 25 |
| ellipsoid | 0.8 | 440 | 0.500, 2.046 | 45.13 | 38 of 40 | 25 |
| ellipsoid | 0.8 | 470 | 0.500, 1.861 | 42.49 | 39 of 40 | 25 |
| ellipsoid | 0.8 | 500 | 0.500, 1.703 | 40.17 | 40 of 40 | 25 |
| ellipsoid | 0.9 | 380 | 0.755, 2.400 | 55.24 | 40 of 40 | 30 |
| ellipsoid | 0.9 | 400 | 0.500, 2.362 | 49.48 | 14 of 40 | 30 |
| ellipsoid | 0.9 | 440 | 0.500, 2.058 | 45.30 | 38 of 40 | 30 |
| ellipsoid | 0.9 | 470 | 0.500, 1.872 | 42.64 | 40 of 40 | 30 |
| ellipsoid | 0.9 | 500 | 0.500, 1.713 | 40.32 | 40 of 40 | 30 |
| ellipsoid | 0.95 | 380 | 0.779, 2.400 | 55.66 | 40 of 40 | 34 |
| ellipsoid | 0.95 | 400 | 0.500, 2.373 | 49.62 | 16 of 40 | 34 |
| ellipsoid | 0.95 | 440 | 0.500, 2.067 | 45.43 | 38 of 40 | 34 |
| ellipsoid | 0.95 | 470 | 0.500, 1.881 | 42.78 | 40 of 40 | 34 |
| ellipsoid | 0.95 | 500 | 0.500, 1.722 | 40.45 | 40 of 40 | 34 |
| ellipsoid | 0.99 | 380 | infeasible | | | |
| ellipsoid | 0.99 | 400 | 0.500, 2.394 | 49.90 | 22 of 40 | 37 |
| ellipsoid | 0.99 | 440 | 0.500, 2.086 | 45.69 | 39 of 40 | 37 |
| ellipsoid | 0.99 | 470 | 0.500, 1.898 | 43.03 | 40 of 40 | 37 |
| ellipsoid | 0.99 | 500 | 0.500, 1.738 | 40.69 | 40 of 40 | 37 |

conic_vs_ellipsoid.png plots the energy against the target at the 500 ps limit for both methods, as the paper's power-against-yield figure does for its amplifier.
