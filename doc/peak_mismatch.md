# Peak searches over mismatch

Each peak stage's search runs with its hold closed: the rectifier's diodes carry `ical`, and the search matches the replica to its threshold current through the peak DAC's linear lever of about 1.2 mV a code. Mismatch of the reference junctions, the replica, the DAC and the comparator moves the code that the search finds, so the codes must keep room from both ends of the range. `make peak-mismatch` runs both peak searches (`benches/peak_trim.sp`, both peak paths as `zebda.sp` places them) over 40 fixed mismatch seeds at ss_cold and ss_hot, the two corners whose codes sit nearest the ends of the range (`corners/peak_mismatch.toml`, row `peak_codes_in_range`). It runs outside CI.

The figures below are from that target on the tree of commit 56259b3, schematic. Every one of the 80 samples converged, and every code lies within 4 to 59, with none at 0 or 63.

| corner | peak-1 code | peak-2 code | peak-1 offset (mV) | peak-2 offset (mV) |
|---|---|---|---|---|
| ss_cold | 14 to 22, sigma 2.2 | 8 to 18, sigma 2.0 | -1.14 to 0.02, sigma 0.36 | -1.07 to 0.00, sigma 0.36 |
| ss_hot | 26 to 37, sigma 2.6 | 21 to 31, sigma 2.6 | -1.04 to 0.06, sigma 0.32 | -1.20 to 0.09, sigma 0.35 |

The nominal codes at these corners are 18 and 14 at ss_cold and 31 and 27 at ss_hot (CI run of commit 56259b3). The lowest code met, 8 for peak-2 at ss_cold, sits 4 codes above the limit and 2 sigma below the nominal code. At 1.32 V the codes fall by about ten (8 and 4 at ss_cold, small-signal bench of the same run), so a mismatch sample there would reach the end of the range. That case is open as `crossed-not-run` in `signoff/pending`.

The offset is the turn-on error that the search leaves: the replica's distance from its threshold at the found code, as a line offset, Vt ln(I_replica / I_threshold), which is negative where the replica sits below its threshold. It stays within one code, since the search stops on the last code below the threshold. This run does not show the rectifier diodes' own mismatch, which shifts the turn-on under RF but not the held level, because the held level is the current `ical` itself.

## Every sample

Made by `scripts/peak_mismatch_table.py build/peak_mismatch/run` from the same run.

| corner | sample | peak-1 code | peak-2 code | peak-1 offset (mV) | peak-2 offset (mV) | in 4 to 59 |
|---|---|---|---|---|---|---|
| ss_cold | 1 | 19 | 11 | -0.62 | -1.03 | yes |
| ss_cold | 2 | 17 | 13 | -0.49 | -1.07 | yes |
| ss_cold | 3 | 18 | 13 | -0.25 | -0.13 | yes |
| ss_cold | 4 | 19 | 13 | -0.17 | -1.01 | yes |
| ss_cold | 5 | 22 | 17 | -0.16 | -0.00 | yes |
| ss_cold | 6 | 20 | 15 | -0.76 | -0.21 | yes |
| ss_cold | 7 | 18 | 13 | -0.66 | -0.29 | yes |
| ss_cold | 8 | 22 | 16 | -0.54 | -0.27 | yes |
| ss_cold | 9 | 21 | 15 | -0.02 | -0.89 | yes |
| ss_cold | 10 | 19 | 15 | -0.01 | -0.65 | yes |
| ss_cold | 11 | 20 | 16 | -1.08 | -0.17 | yes |
| ss_cold | 12 | 18 | 14 | -0.24 | -0.21 | yes |
| ss_cold | 13 | 16 | 13 | -0.31 | -0.18 | yes |
| ss_cold | 14 | 20 | 14 | -0.08 | -0.96 | yes |
| ss_cold | 15 | 17 | 12 | -0.32 | -0.28 | yes |
| ss_cold | 16 | 18 | 12 | 0.02 | -1.01 | yes |
| ss_cold | 17 | 18 | 13 | -0.36 | -0.65 | yes |
| ss_cold | 18 | 16 | 11 | -0.04 | -0.59 | yes |
| ss_cold | 19 | 19 | 12 | -0.68 | -0.48 | yes |
| ss_cold | 20 | 20 | 14 | -0.22 | -0.74 | yes |
| ss_cold | 21 | 15 | 13 | -1.03 | -0.20 | yes |
| ss_cold | 22 | 22 | 15 | -0.08 | -0.14 | yes |
| ss_cold | 23 | 14 | 12 | -0.88 | -0.00 | yes |
| ss_cold | 24 | 14 | 8 | -0.84 | -0.22 | yes |
| ss_cold | 25 | 16 | 12 | -0.61 | -0.94 | yes |
| ss_cold | 26 | 21 | 16 | -0.39 | -1.02 | yes |
| ss_cold | 27 | 17 | 13 | -0.93 | -0.49 | yes |
| ss_cold | 28 | 20 | 13 | -0.57 | -0.20 | yes |
| ss_cold | 29 | 19 | 15 | -0.49 | -0.91 | yes |
| ss_cold | 30 | 22 | 18 | -0.83 | -0.23 | yes |
| ss_cold | 31 | 17 | 14 | -0.95 | -0.23 | yes |
| ss_cold | 32 | 19 | 14 | -1.03 | -0.21 | yes |
| ss_cold | 33 | 18 | 12 | -0.08 | -0.89 | yes |
| ss_cold | 34 | 20 | 16 | -1.14 | -0.53 | yes |
| ss_cold | 35 | 17 | 10 | -0.97 | -1.03 | yes |
| ss_cold | 36 | 17 | 15 | -0.27 | -0.33 | yes |
| ss_cold | 37 | 16 | 13 | -1.04 | -0.34 | yes |
| ss_cold | 38 | 20 | 15 | -0.08 | -0.65 | yes |
| ss_cold | 39 | 17 | 12 | -0.81 | -1.06 | yes |
| ss_cold | 40 | 14 | 10 | -0.28 | -0.90 | yes |
| ss_hot | 1 | 32 | 24 | -0.14 | -0.44 | yes |
| ss_hot | 2 | 30 | 26 | -0.84 | -0.47 | yes |
| ss_hot | 3 | 32 | 26 | 0.04 | -0.37 | yes |
| ss_hot | 4 | 35 | 25 | -0.24 | -0.99 | yes |
| ss_hot | 5 | 33 | 30 | -1.04 | -0.16 | yes |
| ss_hot | 6 | 33 | 30 | -0.22 | -0.07 | yes |
| ss_hot | 7 | 32 | 27 | -0.85 | -0.69 | yes |
| ss_hot | 8 | 35 | 29 | -1.01 | -0.90 | yes |
| ss_hot | 9 | 32 | 30 | -0.69 | -0.11 | yes |
| ss_hot | 10 | 30 | 31 | -0.99 | -0.04 | yes |
| ss_hot | 11 | 33 | 29 | -0.84 | -0.75 | yes |
| ss_hot | 12 | 29 | 27 | -0.49 | -0.73 | yes |
| ss_hot | 13 | 30 | 23 | -0.56 | -1.03 | yes |
| ss_hot | 14 | 34 | 28 | 0.06 | -0.87 | yes |
| ss_hot | 15 | 28 | 26 | -0.81 | 0.05 | yes |
| ss_hot | 16 | 30 | 25 | -0.92 | -0.60 | yes |
| ss_hot | 17 | 31 | 24 | -0.54 | -1.08 | yes |
| ss_hot | 18 | 28 | 25 | -0.86 | -0.73 | yes |
| ss_hot | 19 | 32 | 25 | -0.56 | -0.82 | yes |
| ss_hot | 20 | 33 | 25 | -0.22 | 0.09 | yes |
| ss_hot | 21 | 29 | 24 | -0.71 | 0.05 | yes |
| ss_hot | 22 | 34 | 30 | -0.86 | -0.48 | yes |
| ss_hot | 23 | 26 | 26 | -0.37 | -0.67 | yes |
| ss_hot | 24 | 27 | 21 | -0.66 | -1.20 | yes |
| ss_hot | 25 | 30 | 24 | -0.13 | -0.47 | yes |
| ss_hot | 26 | 34 | 29 | -0.43 | -0.42 | yes |
| ss_hot | 27 | 29 | 25 | -0.43 | -0.83 | yes |
| ss_hot | 28 | 35 | 28 | 0.03 | -1.02 | yes |
| ss_hot | 29 | 30 | 28 | -0.07 | -0.65 | yes |
| ss_hot | 30 | 37 | 31 | -0.74 | -0.74 | yes |
| ss_hot | 31 | 33 | 25 | -0.38 | -0.79 | yes |
| ss_hot | 32 | 32 | 29 | -0.44 | -0.43 | yes |
| ss_hot | 33 | 31 | 25 | -0.87 | -0.38 | yes |
| ss_hot | 34 | 35 | 31 | -0.23 | -0.10 | yes |
| ss_hot | 35 | 30 | 23 | -0.68 | -0.89 | yes |
| ss_hot | 36 | 32 | 29 | -1.03 | -1.00 | yes |
| ss_hot | 37 | 28 | 27 | -0.83 | -0.28 | yes |
| ss_hot | 38 | 35 | 28 | -0.46 | -0.70 | yes |
| ss_hot | 39 | 29 | 25 | -0.84 | -0.40 | yes |
| ss_hot | 40 | 27 | 23 | -0.38 | -0.15 | yes |
