# Peak searches over mismatch

Each peak stage's search runs with its hold closed: the rectifier's diodes carry `ical`, and the search matches the replica to its threshold current through the peak DAC's linear lever of about 1.2 mV a code. Mismatch of the reference junctions, the replica, the DAC and the comparator moves the code that the search finds, so the codes must keep room from both ends of the range. `make peak-mismatch` runs both peak searches (`benches/peak_trim.sp`, both peak paths as `zebda.sp` places them) over 40 fixed mismatch seeds at ss_cold and ss_hot, the two corners whose codes sit nearest the ends of the range (`corners/peak_mismatch.toml`, row `peak_codes_in_range`). It runs outside CI.

The figures below are from that target on the tree of commit a448b54, schematic, with the calibration levels of 34 and 37 uA. Every one of the 80 samples converged, and every code lies within 4 to 59, with none at 0 or 63.

| corner | peak-1 code | peak-2 code | peak-1 offset (mV) | peak-2 offset (mV) |
|---|---|---|---|---|
| ss_cold | 14 to 23, sigma 2.2 | 12 to 22, sigma 2.0 | -1.10 to 0.05, sigma 0.32 | -1.17 to 0.00, sigma 0.30 |
| ss_hot | 27 to 38, sigma 2.6 | 26 to 36, sigma 2.7 | -0.99 to 0.06, sigma 0.30 | -1.06 to 0.08, sigma 0.34 |

The nominal codes at these corners are 19 and 18 at ss_cold and 32 and 31 at ss_hot (the CI run of commit a448b54, extracted core). The lowest code met, 12 for peak-2 at ss_cold, sits 8 codes above the limit. At 1.32 V the codes fall by about ten (9 and 8 at ss_cold in the small-signal bench of the same CI run), so a mismatch sample there could reach the end of the range. That case is open as `crossed-not-run` in `signoff/pending`.

The offset is the turn-on error that the search leaves: the replica's distance from its threshold at the found code, as a line offset, Vt ln(I_replica / I_threshold), which is negative where the replica sits below its threshold. It stays within one code, since the search stops on the last code below the threshold. This run does not show the rectifier diodes' own mismatch, which shifts the turn-on under RF but not the held level, because the held level is the current `ical` itself.

## Every sample

Made by `scripts/peak_mismatch_table.py build/peak_mismatch/run` from the same run.

| corner | sample | peak-1 code | peak-2 code | peak-1 offset (mV) | peak-2 offset (mV) | in 4 to 59 |
|---|---|---|---|---|---|---|
| ss_cold | 1 | 20 | 16 | -0.33 | -0.00 | yes |
| ss_cold | 2 | 18 | 18 | -0.18 | -0.30 | yes |
| ss_cold | 3 | 19 | 17 | 0.05 | -0.46 | yes |
| ss_cold | 4 | 19 | 18 | -0.95 | -0.23 | yes |
| ss_cold | 5 | 22 | 21 | -0.94 | -0.44 | yes |
| ss_cold | 6 | 21 | 19 | -0.46 | -0.61 | yes |
| ss_cold | 7 | 19 | 17 | -0.36 | -0.62 | yes |
| ss_cold | 8 | 23 | 20 | -0.24 | -0.63 | yes |
| ss_cold | 9 | 21 | 20 | -0.80 | -0.18 | yes |
| ss_cold | 10 | 19 | 19 | -0.79 | -1.04 | yes |
| ss_cold | 11 | 21 | 20 | -0.79 | -0.64 | yes |
| ss_cold | 12 | 18 | 18 | -1.02 | -0.52 | yes |
| ss_cold | 13 | 16 | 17 | -1.10 | -0.38 | yes |
| ss_cold | 14 | 20 | 19 | -0.86 | -0.29 | yes |
| ss_cold | 15 | 17 | 16 | -1.10 | -0.57 | yes |
| ss_cold | 16 | 18 | 17 | -0.76 | -0.19 | yes |
| ss_cold | 17 | 19 | 17 | -0.06 | -1.10 | yes |
| ss_cold | 18 | 16 | 15 | -0.82 | -0.77 | yes |
| ss_cold | 19 | 20 | 16 | -0.36 | -0.74 | yes |
| ss_cold | 20 | 20 | 19 | -1.00 | -0.07 | yes |
| ss_cold | 21 | 16 | 17 | -0.67 | -0.41 | yes |
| ss_cold | 22 | 22 | 19 | -0.85 | -0.46 | yes |
| ss_cold | 23 | 15 | 16 | -0.53 | -0.10 | yes |
| ss_cold | 24 | 15 | 12 | -0.49 | -0.28 | yes |
| ss_cold | 25 | 17 | 17 | -0.27 | -0.26 | yes |
| ss_cold | 26 | 22 | 21 | -0.13 | -0.43 | yes |
| ss_cold | 27 | 18 | 17 | -0.61 | -0.74 | yes |
| ss_cold | 28 | 21 | 17 | -0.26 | -0.51 | yes |
| ss_cold | 29 | 20 | 20 | -0.20 | -0.19 | yes |
| ss_cold | 30 | 23 | 22 | -0.55 | -0.74 | yes |
| ss_cold | 31 | 18 | 18 | -0.63 | -0.49 | yes |
| ss_cold | 32 | 20 | 18 | -0.77 | -0.55 | yes |
| ss_cold | 33 | 18 | 16 | -0.86 | -1.17 | yes |
| ss_cold | 34 | 21 | 20 | -0.86 | -0.87 | yes |
| ss_cold | 35 | 18 | 15 | -0.67 | -0.16 | yes |
| ss_cold | 36 | 17 | 19 | -1.05 | -0.68 | yes |
| ss_cold | 37 | 17 | 17 | -0.73 | -0.68 | yes |
| ss_cold | 38 | 20 | 19 | -0.86 | -1.04 | yes |
| ss_cold | 39 | 18 | 17 | -0.46 | -0.18 | yes |
| ss_cold | 40 | 14 | 14 | -1.07 | -1.06 | yes |
| ss_hot | 1 | 32 | 28 | -0.90 | -0.55 | yes |
| ss_hot | 2 | 31 | 30 | -0.49 | -0.74 | yes |
| ss_hot | 3 | 32 | 30 | -0.73 | -0.63 | yes |
| ss_hot | 4 | 36 | 30 | 0.06 | -0.10 | yes |
| ss_hot | 5 | 34 | 34 | -0.74 | -0.51 | yes |
| ss_hot | 6 | 33 | 34 | -0.99 | -0.46 | yes |
| ss_hot | 7 | 33 | 31 | -0.53 | -0.90 | yes |
| ss_hot | 8 | 36 | 34 | -0.72 | -0.16 | yes |
| ss_hot | 9 | 33 | 34 | -0.36 | -0.49 | yes |
| ss_hot | 10 | 31 | 35 | -0.67 | -0.38 | yes |
| ss_hot | 11 | 34 | 34 | -0.52 | -0.03 | yes |
| ss_hot | 12 | 30 | 32 | -0.17 | 0.05 | yes |
| ss_hot | 13 | 31 | 28 | -0.21 | -0.06 | yes |
| ss_hot | 14 | 34 | 33 | -0.71 | -0.19 | yes |
| ss_hot | 15 | 29 | 30 | -0.47 | -0.12 | yes |
| ss_hot | 16 | 31 | 29 | -0.58 | -0.81 | yes |
| ss_hot | 17 | 32 | 29 | -0.32 | -0.30 | yes |
| ss_hot | 18 | 29 | 29 | -0.50 | -0.86 | yes |
| ss_hot | 19 | 33 | 29 | -0.23 | -1.03 | yes |
| ss_hot | 20 | 33 | 29 | -0.98 | -0.17 | yes |
| ss_hot | 21 | 30 | 28 | -0.36 | -0.09 | yes |
| ss_hot | 22 | 35 | 34 | -0.56 | -0.80 | yes |
| ss_hot | 23 | 27 | 30 | -0.02 | -0.77 | yes |
| ss_hot | 24 | 28 | 26 | -0.28 | -0.09 | yes |
| ss_hot | 25 | 30 | 28 | -0.90 | -0.73 | yes |
| ss_hot | 26 | 35 | 33 | -0.11 | -0.72 | yes |
| ss_hot | 27 | 30 | 29 | -0.10 | -1.02 | yes |
| ss_hot | 28 | 35 | 33 | -0.74 | -0.12 | yes |
| ss_hot | 29 | 30 | 33 | -0.84 | 0.08 | yes |
| ss_hot | 30 | 38 | 36 | -0.44 | -0.09 | yes |
| ss_hot | 31 | 34 | 29 | -0.05 | -1.00 | yes |
| ss_hot | 32 | 33 | 33 | -0.11 | -0.69 | yes |
| ss_hot | 33 | 32 | 29 | -0.54 | -0.56 | yes |
| ss_hot | 34 | 35 | 35 | -0.99 | -0.37 | yes |
| ss_hot | 35 | 31 | 27 | -0.34 | -1.06 | yes |
| ss_hot | 36 | 33 | 34 | -0.69 | -0.31 | yes |
| ss_hot | 37 | 29 | 31 | -0.50 | -0.48 | yes |
| ss_hot | 38 | 36 | 32 | -0.17 | -0.96 | yes |
| ss_hot | 39 | 30 | 29 | -0.49 | -0.57 | yes |
| ss_hot | 40 | 28 | 27 | -0.05 | -0.23 | yes |
