# Crossed corners

The specification's corners stay as they are locked. Inside the ranges the specification allows (1.08 to 1.32 V, -20 to 85 C, the kit's process corners) we also ran each block's shortest bench once at the crossings below, outside CI. The configurations are `corners/crossed.toml` and, for the core, `corners/crossed_core.toml`. Both sit outside `signoff/` so that CI does not pick them up, include the locked limits, and copy the library, options, benches and block rows of `signoff/zebda.toml` and `signoff/core.toml`. The run was

```
make -k -j2 crossed
```

at commit b14448f, two simulations at a time, one `signoff sim` per bench and crossing. Each run left its log in `build/crossed/BENCH-CORNER.log`. All figures are from the schematic.

## Crossings

| crossing | corner name | process (MOS) | hbt | res | cap | temperature | supply |
|---|---|---|---|---|---|---|---|
| 1 | x1_ff_hot | ff | bcs | bcs | bcs | 85 C | 1.08 V |
| 2 | x2_ss_bcs_cold | ss | wcs | bcs | bcs | -20 C | 1.08 V |
| 2 | x2_ss_bcs_hot | ss | wcs | bcs | bcs | 85 C | 1.32 V |
| 3 | x3_ff_wcs_cold | ff | bcs | wcs | wcs | -20 C | 1.08 V |
| 3 | x3_ff_wcs_hot | ff | bcs | wcs | wcs | 85 C | 1.32 V |
| 4 | x4_hbt_wcs_cap_bcs_cold | tt | wcs | bcs | bcs | -20 C | 1.08 V |
| 4 | x4_hbt_wcs_cap_bcs_hot | tt | wcs | bcs | bcs | 85 C | 1.32 V |
| 5 | x5_hbt_bcs_cap_wcs_cold | tt | bcs | wcs | wcs | -20 C | 1.08 V |
| 5 | x5_hbt_bcs_cap_wcs_hot | tt | bcs | wcs | wcs | 85 C | 1.32 V |

For crossings 2 to 5 the blocks are cheap enough that we ran both ends, -20 C at 1.08 V for headroom and 85 C at 1.32 V for speed and stability. The stage bench ran at both supplies at every crossing (`--at vdd=1.08,1.32`), so its cold end covers -20 C at 1.32 V as well, where the locked corners show its lowest mu. The rectifier, at about 5.5 minutes a run, ran at three points only: crossing 1, crossing 2 cold (the slow HBT with the least headroom for its held pair) and crossing 3 hot (fast HBT with the slow passives at the end the locked ff_cold does not cover).

## Results

Rows are those of `signoff/zebda.toml` and `signoff/core.toml`. Budgets without a row are the plan's block budgets, judged here from the printed figures. Where two values are given they are the cold and the hot end.

| block | crossing | figures | held to | result |
|---|---|---|---|---|
| idac6 | 1 | DNL 0.032 LSB, monotonic 1 | dac_dnl at most 0.5 LSB, dac_monotonic | met |
| idac6 | 2 | DNL 0.058 / 0.026 LSB, monotonic 1 / 1 | as above | met |
| idac6 | 3 | DNL 0.040 / 0.021 LSB, monotonic 1 / 1 | as above | met |
| idac6 | 4 | DNL 0.046 / 0.023 LSB, monotonic 1 / 1 | as above | met |
| idac6 | 5 | DNL 0.046 / 0.023 LSB, monotonic 1 / 1 | as above | met |
| bias | 1 | rout 0.059 ohm, tau 0.256 ns, lift bandwidth 1.35 GHz | bias_line_resistance at most 40 ohm, bias_settling at most 6 ns, bias_lift_bandwidth at least 1 GHz | met |
| bias | 2 | rout 0.044 / 0.566 ohm, tau 0.291 / 0.252 ns, lift bandwidth 1.70 / 1.53 GHz | as above | met |
| bias | 3 | rout 0.057 / 0.062 ohm, tau 0.249 / 0.232 ns, lift bandwidth 1.77 / 1.45 GHz | as above | met |
| bias | 4 | rout 0.052 / 0.035 ohm, tau 0.268 / 0.239 ns, lift bandwidth 1.75 / 1.46 GHz | as above | met |
| bias | 5 | rout 0.056 / 0.052 ohm, tau 0.268 / 0.242 ns, lift bandwidth 1.72 / 1.44 GHz | as above | met |
| comparator | 1 | decision 66.2 ns (fall 66.2, rise 34.4) | comparator_decision at most 20 ns | missed |
| comparator | 2 | decision 9.4 / 12.6 ns | as above | met |
| comparator | 3 | decision 26.1 / 83.3 ns (fall 26.1 / 83.3, rise 12.0 / 41.5) | as above | missed at both ends |
| comparator | 4 | decision 9.8 / 21.1 ns (fall 9.8 / 21.1) | as above | met cold, missed hot |
| comparator | 5 | decision 12.8 / 73.7 ns (fall 12.8 / 73.7, rise 10.7 / 18.5) | as above | met cold, missed hot |
| driver | 1 | idle 6.30 mA, Psat 11.19 dBm, compression -2.40 dB | plan: idle at most 8 mA, Psat at least 9.5 dBm, compression under 0.5 dB | met |
| driver | 2 | idle 4.97 / 6.64 mA, Psat 10.04 / 11.39 dBm, compression -0.79 / -0.45 dB | as above | met |
| driver | 3 | idle 5.74 / 7.53 mA, Psat 11.21 / 12.86 dBm, compression -2.48 / -2.13 dB | as above | met |
| driver | 4 | idle 5.27 / 6.99 mA, Psat 10.04 / 11.40 dBm, compression -0.62 / -0.35 dB | as above | met |
| driver | 5 | idle 5.40 / 7.15 mA, Psat 11.21 / 12.85 dBm, compression -2.79 / -2.29 dB | as above | met |
| power stage | 1 | mu_min 0.900 at 1.08 V (1.44 GHz), 0.680 at 1.32 V (5.11 GHz) | stage_stability above 1 | missed |
| power stage | 2 | cold: 0.345 at 1.08 V, 0.384 at 1.32 V (3.7 to 3.8 GHz); hot: 0.474 at 1.08 V, 0.525 at 1.32 V (4.7 to 4.8 GHz) | as above | missed |
| power stage | 3 | cold: -0.065 at 1.08 V (24.6 GHz), -0.092 at 1.32 V (28.2 GHz); hot: 0.024 at 1.08 V (16.2 GHz), -0.005 at 1.32 V (20.0 GHz) | as above | missed |
| power stage | 4 | the same as crossing 2 to four digits | as above | missed |
| power stage | 5 | the same as crossing 3 to four digits | as above | missed |
| core | 1 | replica ratio error 0.50% | replica_ratio at most 1% | met |
| core | 2 | 0.55% / 0.45% | as above | met |
| core | 3 | 0.65% / 0.52% | as above | met |
| core | 4 | 0.55% / 0.45% | as above | met |
| core | 5 | 0.65% / 0.52% | as above | met |
| rectifier | 1 | envelope bandwidth 2.59 GHz, ripple -56.1 dB | rectifier_envelope_bandwidth at least 1 GHz, plan: ripple 20 dB down | met |
| rectifier | 2 (cold) | envelope bandwidth 1.78 GHz, ripple -50.8 dB | as above | met |
| rectifier | 3 (hot) | envelope bandwidth 2.14 GHz, ripple -57.3 dB | as above | met |
| rectifier | 2 (hot), 3 (cold), 4, 5 | | | did not run, to keep within the run time |

The stage's mu at the locked corners is already short of 1 (open as `zebda:spec:stage_stability`), so its crossed figures mainly show how far the neutralization balance moves. With the HBT slow against fast capacitors (crossings 2 and 4) the stage is under-neutralized and mu falls to 0.345 near 3.7 GHz in the quiescent state. With the HBT fast against slow capacitors (crossings 3 and 5) it is over-neutralized and mu goes below zero between 16 and 28 GHz in the full-drive state with the skin loss model, much as with the planted over-neutralization. The differential kick still dies away at every point (last window 4e-6 to 6e-6 of the first), so the stage does not oscillate with its own 100 ohm ports. The stage and core figures do not depend on the MOS corner, because the bench finds the lift current for each target stage current, so crossings 2 and 4, and 3 and 5, give the same values.

A few figures are recorded that no row or budget holds. At crossing 2 hot the bias block's reference HBT sits at a Vce of 0.169 V and the line resistance rises to 0.566 ohm, against 0.22 to 0.35 V and under 0.07 ohm elsewhere. The rectifier's leak from full RF while held is 4.8 uA at crossing 2 cold, above the 3 uA of the design notes. The DAC's range reads 0.584 to 1.548 of its nominal current over the crossings (0.629 to 1.478 at tt, `signoff sim` of idac6 at the same commit), and its error at VCC - 0.15 V, which is not a goal, reads -13.8 to -22.4 LSB.

The misses are open in `signoff/pending` under keys that begin with `crossed-`, with their causes in `doc/design_notes.md`. None is mended. The whole-amplifier benches (top, power_sweep, small_signal, breakdown, trim_mismatch, rf_lineup) were not run at the crossings, so the plan's check that the peak codes stay within 4 to 59 at every crossed corner was not made either.

## After the peak trim lever and the comparator rebuild

The peak bias, the rectifier and the comparator changed after the run above, so their benches ran again at every crossing (`make -k -j4 crossed` on the tree of commit 43512c8, with the rectifier bench of commit f9f4837, schematic). The power stage, the core, the DAC and the driver did not change and gave the same figures as before.

| block | crossing | figures (cold / hot) | held to | result |
|---|---|---|---|---|
| comparator | 1 | decision 68.5 ns | comparator_decision at most 20 ns | missed |
| comparator | 2 | 11.4 / 14.8 ns | as above | met |
| comparator | 3 | 17.2 / 95.3 ns | as above | met cold, missed hot |
| comparator | 4 | 12.3 / 25.0 ns | as above | met cold, missed hot |
| comparator | 5 | 12.4 / 44.1 ns | as above | met cold, missed hot |
| peak bias | 1 | lift bandwidth 0.87 GHz | bias_lift_bandwidth at least 1 GHz | missed |
| peak bias | 2 | 1.05 / 1.67 GHz | as above | met |
| peak bias | 3 | 1.31 / 0.97 GHz | as above | met cold, missed hot |
| peak bias | 4 | 1.07 / 0.91 GHz | as above | met cold, missed hot |
| peak bias | 5 | 1.29 / 1.19 GHz | as above | met |
| rectifier | 1, 2 (cold), 3 (hot) | lift 93.7, 100.0 and 94.0 mV at full drive, 15.8, 18.0 and 17.5 mV at one third; envelope response within one carrier period | rectifier_envelope_bandwidth at least 1 GHz | met |

The comparator still misses at every hot crossing with fast MOS or high resistors, now by less at crossings 4 and 5 and by more at crossing 3. Its locked corners decide in 10.5 to 17.0 ns. The peak bias loop runs its reference at a low current density (about 0.5 uA per Nx = 1 area), so its loop is slowest where the follower's gate is largest against the reference's transconductance, at the hot crossings with fast MOS. Both are open in `signoff/pending`. The whole-amplifier benches still did not run at the crossings, so the peak codes there are known only from the locked corners and from one small-signal run at ss_cold and 1.32 V, where the search ended at codes 17 and 14 at 1.08 V and 8 and 4 at 1.32 V (`signoff sim` of small_signal on the tree of commit 523a5ad, before the comparator rebuild, schematic).


## After the comparator's headroom change

The comparator's input pair ran out of Vds at the hot crossings (`doc/design_notes.md`, "Comparator slow at the hot and fast crossings"). With more headroom in both preamplifiers and larger cross capacitors it ran again at every crossing and every locked corner (`signoff sim` of comparator on corners/crossed.toml and signoff/zebda.toml at commit d5b2f0b, schematic), and now meets its row everywhere. Its offset sigma at tt is 0.231 LSB (limit 0.25). The peak bias loop did not change, and its three hot misses stay open.

| block | crossing | figures (cold / hot) | held to | result |
|---|---|---|---|---|
| comparator | 1 | decision 14.13 ns | comparator_decision at most 20 ns | met |
| comparator | 2 | 8.96 / 11.31 ns | as above | met |
| comparator | 3 | 10.91 / 14.57 ns | as above | met |
| comparator | 4 | 9.62 / 11.89 ns | as above | met |
| comparator | 5 | 10.23 / 12.39 ns | as above | met |
| comparator | locked corners | 10.66 (tt), 11.68 (ss_hot), 9.75 (ss_cold), 10.41 (ff_cold) ns | as above | met |
