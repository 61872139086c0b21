# ZEBDA

ZEBDA is a 26 GHz three-way Doherty power amplifier on IHP SG13G2 for the transmit channel of a 5G mm-wave phased-array front end. A class AB driver feeds a lumped quadrature splitter, which drives three identical differential common-emitter stages (main, peak-1 and peak-2) built from npn13G2 units with cross-coupled cap_cmim neutralization. A lumped balun-first combiner adds their outputs into 50 ohm. The main stage runs in deep class AB, and the peak stages sit below turn-on until an envelope rectifier lifts their base bias lines.

The turn-on point of an adaptive bias drifts with process, supply and HBT mismatch, so it is not left to the process. At start-up, with RF off, a SystemVerilog successive-approximation search trims a 6-bit bias DAC for each stage against a replica of that stage. The main stage is trimmed to its quiescent target. Each peak stage is trimmed with its rectifier held at the DC level of its intended turn-on envelope, until its replica carries a small threshold current.

A peak stage's DAC works as a linear lever on its line. The DAC pushes its current into the lift node, whose 200 ohm rppd load also carries the rectifier's current, so each code moves the line by about 1.14 mV (plus or minus 36 mV over the range) on top of a reference junction that runs from a fixed current. The rectifier is a pair of diode-connected npn13G2 hanging from the stage bases, with the lift node's rppd and cap_cmim as its filter. While held, its own diodes carry the calibration current `ical`, so the held level is a current and does not move with Vt.

The whole amplifier is hand-written SPICE for ngspice 45, with sg13_lv MOS for bias and sensing, from one collector supply of 1.08 to 1.32 V and from -20 to 85 C. The core, the three stages with their replicas, ballast resistors and neutralization capacitors, is drawn by one Magic Tcl script (`layout/core.tcl`) and passes the kit's DRC and LVS on its own (`signoff/core.toml`).

```
rf_in -> balun_in -> driver -> balun_drv -> splitter (two quadrature hybrids)
                                              |-- main  --> balun_stage -> core: stage main  --+
                                              |-- peak1 --> balun_stage -> core: stage peak1 --+--> combiner -> rf_out
                                              |-- peak2 --> balun_stage -> core: stage peak2 --+
main stage:  idac6 -> bias (reference collectors) -> base line (balun centre tap)
peak stages: idac6 and rectifier -> lift node -> bias_peak -> base line; stage bases -> rectifier
each stage:  replica -> comparator -> logic
logic (cal_sar.sv): clk, rst_n, cal_en, three comparators -> three codes, cal_active, cal_done, cal_error
```

## Results

Every figure of the amplifier below simulates the drawn core, extracted by Magic with its wiring capacitance, inside the schematic of the other blocks (sign-off's table marks these rows "schematic", since every other cell is one). They come from `signoff run` in the CI run of commit a448b54 in a clean clone. In parentheses is the same amplifier with the core's schematic in place of its extraction, from `signoff sim --schematic` of the top, power_sweep, small_signal, breakdown and stage_stability benches on commit f2d51df, whose benches and blocks differ from a448b54's only in skipping the direct first attempt at each operating point, and the CI run of commit 1198ebf, which had it too, gave every figure of a448b54's to the last digit. The stage balun, the combiner and the peak calibration levels are fitted to the extracted core, whose base wiring is four times the schematic's estimate, so the schematic figures show what the wiring does and judge nothing. The drive sweep and the breakdown bench now step at 1 ps at most, since Gear at coarser steps damped the carrier (`doc/design_notes.md`, "Integration of the carrier"), so their figures differ from earlier runs. tt is 1.2 V and 27 C, the other corners are at 1.08 V.

| figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| output power after its own trim, typical row (dBm) | at least 10 | 14.89 (15.09) |  |  |  |
| output power at full drive after its own trim (dBm) | at least 10 | 14.89 (15.09) | 11.57 (12.22) | 13.36 (13.65) | 14.78 (14.90) |
| calibration time (cycles of 50 MHz) | at most 80 | 58.51 (58.51) | 58.51 (58.51) | 58.51 (58.51) | 58.51 (58.51) |
| quiescent power after trim, RF off (mW) | at most 36 at tt | 29.61 (29.61) |  |  |  |
| saturated output power, 3 dB gain drop (dBm) | at least 10 | 15.06 (15.47) | 13.48 (13.94) | 13.59 (14.03) | 14.52 (14.92) |
| collector efficiency at 9.5 dB back-off (%) | at least 12 | 17.46 (15.17) | 15.01 (13.79) | 16.05 (14.19) | 17.85 (15.79) |
| small-signal gain at 26 GHz (dB) | at least 10 | 27.92 (25.85) | 22.49 (21.17) | 26.49 (24.96) | 30.81 (28.23) |
| lowest mu, 1 to 60 GHz, 1.08 / 1.32 V | above 1 | 1.083 (1.083) / 1.083 (1.083) | 1.083 (1.083) / 1.083 (1.083) | 1.083 (1.083) / 1.083 (1.083) | 1.083 (1.083) / 1.083 (1.083) |
| peak Vce over breakdown under base drive, 1.32 V | at most 1 | 0.849 (0.881) | 0.934 (0.913) | 0.788 (0.813) | 1.022 (1.121) |
| main quiescent current within 8% after trim, 40 seeds at 1.08 V and 85 C | at least 0.95 | 0.975, 39 of 40 |  |  |  |
| saturated output power, stretch (dBm) | at least 13 | 15.06 (15.47) | 13.48 (13.94) | 13.59 (14.03) | 14.52 (14.92) |

The mismatch row (iq_trim) runs the schematic stage, since its figure is the main stage's DC current, which the capacitance-only extraction does not move.

The project's own rows, the plan's block budgets and the review's cases, from the same runs. The DAC, comparator, bias and rectifier benches do not use the core, so they have one figure each:

| figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| DAC DNL (LSB) | at most 0.5 | 0.0313 | 0.0501 | 0.0578 | 0.0397 |
| comparator decision (ns) | at most 20 | 10.65 | 11.67 | 9.74 | 10.39 |
| comparator offset sigma, 40 seeds (LSB) | at most 0.25 | 0.231 |  |  |  |
| bias line resistance (ohm) | at most 40 | 0.0569 | 0.4693 | 0.0455 | 0.0558 |
| bias settling (ns) | at most 6 | 0.242 | 0.315 | 0.293 | 0.235 |
| lift-to-line bandwidth (GHz) | at least 1 | 1.05 | 1.39 | 1.07 | 1.30 |
| rectifier envelope bandwidth (GHz) | at least 1 | 8.28 | 8.28 | 8.28 | 8.28 |
| peak-1 code | 4 to 59 | 33 (33) | 32 (32) | 19 (19) | 27 (27) |
| peak-2 code | 4 to 59 | 32 (32) | 31 (31) | 18 (18) | 26 (26) |
| peak-1 turn-on over saturating drive | 0.30 to 0.37 | 0.327 (0.220) | 0.313 (0.220) | 0.375 (0.257) | 0.334 (0.215) |
| peak-2 turn-on over saturating drive | 0.45 to 0.56 | 0.476 (0.340) | 0.466 (0.337) | 0.539 (0.390) | 0.466 (0.347) |
| driver compression at the Psat drive (dB) | at most 0.5 | -2.51 (-0.44) | -1.60 (0.37) | -2.23 (-0.47) | -3.41 (-2.27) |
| lowest stage mu as a two-port, 1.08 / 1.32 V | at least 1 | 0.572 (0.764) / 0.446 (0.580) | 0.770 (0.885) / 0.650 (0.749) | 0.527 (0.667) / 0.418 (0.519) | 0.369 (0.630) / 0.271 (0.415) |

The stage bench takes the main stage of the extracted core, where the base wiring and the 0.8 fF from each collector to the opposite base lower its mu.

The rectifier's 8.28 GHz is the finest its measure resolves, an average over one carrier period. The lift-to-line path behind it is the row above it.

The drawn core (`signoff/core.toml`, extracted layout, `signoff run` on the branch layout with the top-metal collector bands, not yet a CI run): zero DRC errors, LVS matched, 626.5 by 37.4 um (23,405 um²), and the replica-to-stage current ratio within 0.44 to 0.65% of 16/24 at the main stage's 4 mA (limit 1%). The planted layout fault, one neutralization capacitor drawn uncrossed, fails LVS. The floor plan, the reckoning of its power paths and the extracted loads are in `doc/core_layout.md`. With the collectors on top-metal bands, main and peak-1 keep only 11.0 and 8.8 fF of their own tuning capacitance beside the extracted stage, short of 20 fF (`doc/core_layout.md`, "Primary tuning").

![The drawn core, peak-1, main and peak-2 from left to right](doc/core_layout.png)

Every row of the specification that can be run is met at every corner but one: the breakdown row misses at ff_cold, where the main collectors crest at 2.755 V at 1.32 V and code 63 against a breakdown of 2.695 V under the peak-1 line's drive (`zebda:spec:breakdown`). Of the project's rows, peak-1's turn-on misses at ss_cold, 0.375 against 0.37 (`zebda:spec:peak1_turnon`): once the drive sweep stopped damping the carrier, ss_cold turned on about 0.06 later than ss_hot, and one code moves peak-1 by about 0.014, so no calibration level holds both. The amplifier's mu of 1.083 is set by the combiner at 1 GHz in every state. Judged alone as a two-port, a power stage is only potentially stable (the `stage_stability` row, 0.27 to 0.77 on the extracted core), and the damping that fixed it on the schematic cost too much gain and efficiency to keep, so that row is open. The model, its agreement and EVM rows, the two-tone run and the datasheet are not built yet. At the crossed corners (`doc/crossed_corners.md`) the comparator now meets its row, and the peak bias loop stays under 1 GHz at three hot crossings with fast MOS. The peak codes move by about ten codes with the supply: at ss_cold and 1.32 V the searches of the small-signal bench end at codes 9 and 8. Every open item, with its figure and run, is in `signoff/pending`, which CI prints.

The drive sweep at tt on the extracted core, from the `sweep.txt` of the CI run of commit a448b54 through `scripts/plot_sweep.py`:

![Output power, gain and collector efficiency against input power at tt](doc/power_sweep_tt.png)

Time of each bench in the CI run of commit a448b54, summed over its corners and points, one ngspice thread a run on 8 cores with nothing else of CI running: power_sweep 41.3 minutes over its 4 corners, small_signal 35.7 over 12 runs, top 19.9 over 4 corners, trim_mismatch 6.1 over 40 samples, breakdown 6.0, stage_stability 5.5 over 8 points, rectifier 4.9, comparator 1.2, bias 0.8, comparator_offset 0.6 over 40 samples and idac6 0.3. The planted faults add 30.8 (the comparator slip on the iq_trim row 10.4, the DAC bit order on it 9.7, over-neutralization 6.7 with its layout rebuild, the comparator slip at the top bench 3.6 and the DAC bit order on the DAC's row 0.4), and the logic's bench and flow run once. These are the runs' own times from their file times, with up to eight runs side by side, so they read above what each would take alone: the same small-signal deck took 27.7 minutes in the CI run of commit 3535ca6 (stopped during its faults), beside the shorter drive sweep of that commit. The whole run took 147 CPU-minutes and 23.8 minutes, and the CI runs of commits 134c3d2 and 0afe638, with the same benches and figures, 133 and 129 CPU-minutes and 21.5 and 21.3 minutes: within the plan's 30 minutes but over its 120 CPU-minutes.

## Deviations from the specification

- The replica comparator has four gain stages (two resistive preamplifiers, a mirror stage and a matched common-source stage) rather than the specified continuous-time two-stage comparator. With its inputs 90 mV under VCC, a two-stage comparator gives a gain of about 100 at most and 0.45 LSB of offset sigma in simulation, against the plan's 0.25 LSB. The four-stage comparator meets 20 ns and 0.25 LSB at the locked corners (`doc/design_notes.md`, "Comparator stays at four gain stages"). It is listed as `comparator-topology` in `signoff/pending`.
- The peak stages' DACs have a fixed part of one LSB rather than 60% of nominal, so they span about 0.03 to 2 times their mid-code current instead of the specified plus or minus 40%. On a peak stage the DAC current is a lever on the lift node (about 1.14 mV a code, plus or minus 36 mV), and the fixed part only set the lift's DC level, which the denser reference of the 1 GHz envelope path now takes over. The main stage's DAC spans 0.6 to 1.4 as specified. It is listed as `peak-dac-span` in `signoff/pending`.
- A whole CI run takes 129 to 147 CPU-minutes on 8 cores, over the plan's 120, though it keeps within its 30 minutes (`cpu-budget`). Three of the small-signal bench's points run twice, because signoff runs the gain row's point and the stability row's identical 1.08 V point separately (`small-signal-twice`, a tool item).

## Sign-off

The project needs the `signoff` command, which runs the benches at every corner of the specification and holds each figure to its locked limit. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the project's own list of open items, `signoff/pending`, which CI prints; those items are not signed off.

The limits are the specification's, copied unchanged into `signoff/zebda.limits.toml` and `signoff/core.limits.toml`. The corners are tt (1.2 V, 27 C) and ss_hot, ss_cold and ff_cold (all at 1.08 V, at 85 C, -20 C and -20 C).

## Using it

Two commands do all the set-up on a fresh machine with the chip tools (ngspice, Verilator, Icarus, OpenROAD, Magic, KLayout's Python module, signoff and the IHP kit under `$PDK_ROOT`). The first runs the main job, the whole amplifier powering up, calibrating itself with the logic in d_cosim, idling and amplifying at typical, and prints its figures. The second passes the tests: the measurement code's tests, then the core's GDS, then `signoff run` on every configuration in `signoff/`.

```
make top
make test
```

`make top` builds the core's GDS first, since its bench simulates the core's extraction. Both install the Python packages of `requirements.txt` if they are missing. `.ci/run` installs the system packages as well and then calls `make top` and `make test`, as a newcomer would. Four targets run outside CI and keep their results under `build/`:

| target | what it runs | recorded in |
|---|---|---|
| `make core-layout` | the core's GDS from `layout/core.tcl` | `doc/core_layout.md` |
| `make crossed` | each block's short bench at the crossed corners of `corners/crossed.toml` | `doc/crossed_corners.md` |
| `make peak-mismatch` | both peak searches over 40 mismatch seeds at ss_cold and ss_hot | `doc/peak_mismatch.md` |
| `make internal-kick` | a one-sided current kick at the main stage's bases, peaks held on, at tt | `doc/design_notes.md`, "Internal stability" |

## Layout of the sources

| folder | contents |
|---|---|
| blocks/ | one SPICE subcircuit a block, the core `core.sp`, the top level `zebda.sp`, and `values.inc`, the instance values that the top level and the block benches share |
| benches/ | ngspice testbenches, their shared parts (`board.inc`, `pins.inc`, `codes.inc`, `trim.inc`, `trim_loop.inc`, `trim_peaks.inc`, `set_bits.inc`, `apply_codes.inc`) and their Python measurement steps |
| layout/ | the Magic Tcl script that draws the core |
| rtl/ | calibration logic, its d_cosim wrapper, own testbench and reset test |
| flow/ | the stock OpenROAD flow of the calibration logic |
| measure/ | Python measurement code (power, gain, efficiency, saturation, back-off, mu) |
| scripts/ | plot and layout helpers (EXTBlock step, net capacitances, pictures) |
| tests/ | pytest tests, planted faults (`tests/faults/`) and test inputs (`tests/cases/`) |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| corners/ | configurations for the runs outside CI (crossed corners, peak mismatch) |
| doc/ | design review, design notes, core layout, crossed corners |
