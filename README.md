# ZEBDA

ZEBDA is a 26 GHz three-way Doherty power amplifier on IHP SG13G2 for the transmit channel of a 5G mm-wave phased-array front end. A class AB driver feeds a lumped quadrature splitter, which drives three identical differential common-emitter stages (main, peak-1 and peak-2) built from npn13G2 units with cross-coupled cap_cmim neutralization. A lumped balun-first combiner, two low-pass quarter-wave tees beside the baluns and a high-pass one to the output, adds their outputs into 50 ohm. The main stage runs in deep class AB, and the peak stages sit below turn-on until an envelope rectifier lifts their base bias lines.

The turn-on point of an adaptive bias drifts with process, supply and HBT mismatch, so it is not left to the process. At start-up, with RF off, a SystemVerilog successive-approximation search trims a 6-bit bias DAC for each stage against a replica of that stage. The main stage is trimmed to its quiescent target. Each peak stage is trimmed with its rectifier held at the DC level of its intended turn-on envelope, until its replica carries a small threshold current. Raise `cal_en` at least 350 ns after the supply is up, as the top bench does. The first main decision falls about eleven clock cycles (220 ns) after `cal_en`, and a search that starts as soon as the supply is up can take it before the bias lines have settled, so that it ends at main code 32 with the main current above its target.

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

Every figure of the amplifier below simulates the drawn core, extracted by Magic with its wiring capacitance, inside the schematic of the other blocks (sign-off's table marks these rows "schematic", since every other cell is one). They come from `signoff run` in the CI run of commit 7b97014 in a clean clone, on the core redrawn with its power wiring on the top metals and the combiner with its high-pass z34. The same design with the core's schematic in place of its extraction was not run: the combiner's primaries, the stage balun and the peak calibration levels are fitted to the extracted core. tt is 1.2 V and 27 C, the other corners are at 1.08 V, and the breakdown row is at 1.32 V.

| figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| output power after its own trim, typical row (dBm) | at least 10 | 14.88 |  |  |  |
| output power at full drive after its own trim (dBm) | at least 10 | 14.88 | 11.44 | 13.32 | 14.82 |
| calibration time (cycles of 50 MHz) | at most 80 | 58.51 | 58.51 | 58.51 | 58.51 |
| quiescent power after trim, RF off (mW) | at most 36 at tt | 30.03 |  |  |  |
| saturated output power, 3 dB gain drop (dBm) | at least 10 | 15.18 | 13.54 | 13.73 | 14.61 |
| collector efficiency at 9.5 dB back-off (%) | at least 12 | 17.34 | 14.75 | 15.90 | 18.03 |
| small-signal gain at 26 GHz (dB) | at least 10 | 27.67 | 22.13 | 26.16 | 30.64 |
| lowest mu, 1 to 60 GHz, 1.08 / 1.32 V | above 1 | 1.151 / 1.151 | 1.151 / 1.151 | 1.151 / 1.151 | 1.151 / 1.151 |
| peak Vce over breakdown under base drive, saturating drive, 1.32 V | at most 1 | 0.849 | 0.971 | 0.804 | 0.883 |
| main quiescent current within 8% after trim, 40 seeds at 1.08 V and 85 C | at least 0.95 | 0.975 |  |  |  |
| saturated output power, stretch (dBm) | at least 13 | 15.18 | 13.54 | 13.73 | 14.61 |

The mismatch row (iq_trim) runs the schematic stage, since its figure is the main stage's DC current, which the capacitance-only extraction does not move.

The project's own rows, the plan's block budgets and the review's cases, from the same run. The DAC, comparator, bias and rectifier benches use neither the core nor the combiner:

| figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| DAC DNL (LSB) | at most 0.5 | 0.0313 | 0.0501 | 0.0578 | 0.0397 |
| comparator decision (ns) | at most 20 | 10.65 | 11.67 | 9.74 | 10.39 |
| comparator offset sigma, 40 seeds (LSB) | at most 0.25 | 0.231 |  |  |  |
| bias line resistance (ohm) | at most 40 | 0.0569 | 0.4693 | 0.0456 | 0.0558 |
| bias settling (ns) | at most 6 | 0.242 | 0.314 | 0.296 | 0.236 |
| lift-to-line bandwidth (GHz) | at least 1 | 2.51 | 2.20 | 2.33 | 2.62 |
| envelope bandwidth, rectifier current to line (GHz) | at least 1 | 1.68 | 1.22 | 1.10 | 1.62 |
| peak-1 code | 4 to 59 | 33 | 20 | 25 | 30 |
| peak-2 code | 4 to 59 | 32 | 19 | 24 | 29 |
| peak-1 turn-on over saturating drive | 0.30 to 0.37 | 0.312 | 0.347 | 0.351 | 0.330 |
| peak-2 turn-on over saturating drive | 0.45 to 0.56 | 0.460 | 0.536 | 0.513 | 0.469 |
| driver compression at the Psat drive, delivered power (dB) | at most 0.5 | -1.53 | -0.32 | -1.40 | -2.50 |
| lowest stage mu as a two-port, 1.08 / 1.32 V | at least 1 | 0.655 / 0.514 | 0.823 / 0.704 | 0.594 / 0.473 | 0.464 / 0.334 |
| least damping ratio of the amplifier's poles | above 0 | 0.0658 | 0.0697 | 0.0706 | 0.0330 |

The stage bench takes the main stage of the extracted core, where the base wiring and the 0.7 to 0.8 fF from each collector to the opposite base lower its mu.

The breakdown row is judged at the drive that saturates the amplifier. Its bench trims the amplifier at 1.32 V, finds the drive where gain has fallen 3 dB by the power sweep's staircase, and holds that drive at code 63, where the peak lines carry the lift it gives. Each stage's collectors are held against the breakdown of a unit fed from its own line's Thevenin equivalent, and the driver's against its own.

The `internal_stability` row judges whether the complete amplifier oscillates inside itself, which mu cannot show. Its bench runs the whole amplifier with the supplies and ground through their bond wires and 50 ohm at both RF ports, quiescent after its own trim and with the peaks held on. In each state it injects a small current at the driver's and each stage's bases, differentially and in common mode, and takes each driving-point impedance from 0.1 to 100 GHz on 403 log-spaced points. Each impedance is fitted by vector fitting at two orders, with unstable poles kept. A pole counts when both orders agree on it within 1%, it lies in the band, and it carries at least 1e-5 of the impedance somewhere in the band. The row prints the least damping ratio of the counted poles; a negative value would be a pole in the right half-plane. `make internal-kick` runs a one-sided transient kick at tt as a cross-check.

The drawn core (`signoff/core.toml`, the same CI run): zero DRC errors, LVS matched, 626.5 by 37.4 um (23,405 um²), and the replica-to-stage current ratio within 0.44 to 0.65% of 16/24 at the main stage's 4 mA (limit 1%). The planted layout fault, one neutralization capacitor drawn uncrossed, fails LVS. Every unit, stage or replica, has the same ground pad and Metal5 strap to a ground bus along each long edge, and the whole of both buses is the gnd port. The collectors run on 2 um TopMetal1 and TopMetal2 bands fed from the middle. Each combiner primary is 0.5 nH and keeps at least 23.3 fF of its own tuning capacitance beside the extracted stage (`doc/core_layout.md`, "Primary tuning").

![The drawn core, peak-1, main and peak-2 from left to right](doc/core_layout.png)

The extraction is capacitance only. It merges every net, gnd included, into one node, so the resistance, IR drop, current crowding and inductance of the core's wiring are simulated nowhere, and the rows on DC currents (the replica ratio, iq_trim) cannot see them. They are kept small by construction and reckoned by hand in `doc/core_layout.md`, "Power paths", from the script's geometry and the kit's sheet resistances at 85 C: the replica units' emitters sit 0.010 mV from the stage units' at 4 mA (budget 0.25 mV), a side's spread collector resistance is 0.235 ohm (budget 0.5 ohm), a stage's common ground 0.029 ohm (budget 0.2 ohm), and every track and via array lies within the kit's current density. Counted through each unit's own via stack, a collector side has 0.66 ohm and one emitter 0.70 ohm, over those budgets (`core-unit-paths`). The wiring outside the core (baluns, splitter, combiner) is the lumped models' own, and the bond wires are the benches' 0.5 nH.

Every row of the specification that can be run is met at every corner. Of the project's rows, only the stage's two-port mu is unmet: judged alone between its stage balun and its combiner primary, a power stage is only potentially stable (0.33 to 0.82 on the extracted core), while the amplifier's own poles all lie in the left half-plane and its lowest mu between the 50 ohm ports is 1.151, near 10 GHz. The model, its agreement and EVM rows, the two-tone run and the datasheet are not built yet. At the crossed corners (`doc/crossed_corners.md`, earlier core) the peak bias loop stayed under 1 GHz at three hot crossings with fast MOS; neither the crossed corners nor the peak mismatch record were run on the redrawn core, the rebuilt envelope path and the high-pass z34. Every open item, with its figure and run, is in `signoff/pending`, which CI prints.

The drive sweep at tt on the extracted core, from the `sweep.txt` of `signoff sim` of power_sweep at tt on commit 12d3737 through `scripts/plot_sweep.py`:

![Output power, gain and collector efficiency against input power at tt](doc/power_sweep_tt.png)

Time of each bench in the CI run of commit 39d7fae in a clean clone on an 8-core machine, summed over its corners and points, one ngspice thread a run: power_sweep 36.9 minutes over its 4 corners, small_signal 28.0 over 12 runs, breakdown 26.6, top 22.1, rectifier 16.1, internal_stability 10.3, stage_stability 6.5 over 8 points, trim_mismatch 4.8 over 40 samples, the flow 3.4, comparator 1.0, bias 0.8, comparator_offset 0.6 over 40 samples and idac6 0.3. The planted faults add 61.7 (over-neutralization on the internal_stability row 17.9 and on the stage row 11.7, the DAC bit order on the iq_trim row 17.5 and on the DAC's row 0.5, the comparator slip on the iq_trim row 10.7 and at the top bench 3.4), and the logic's bench runs once. These are the runs' own times from their file times, with up to eight runs side by side. The longest single runs were the drive sweep at ff_cold (11.8 minutes) and ss_cold (9.1) and breakdown at ff_cold (9.0). The whole of `.ci/run`, with `make top` first, took 36.8 minutes and 191.9 CPU-minutes (190.0 user, 1.9 system), over the plan's 30 minutes and 120 CPU-minutes (`cpu-budget` in `signoff/pending`). Commit a76a495 took 34.5 minutes and 187.4 CPU-minutes in a clean clone here, and 54.3 minutes on the CI service's machine, where it ended in SIGNOFF FAIL on its spec check; the faults check there took 2.1 times its time here, and the output kept of that run does not show the failing item (doc/design_notes.md, "Guards on a slower machine"). Benches that no recent change touched took about 1.5 times their time of the CI run of commit 91fd4dc (rectifier 16.1 minutes against 10.4, trim_mismatch 4.8 against 3.3), and the rectifier's tt run alone on the idle machine took 6.0 minutes (`signoff sim -j 1` of rectifier at tt on commit a76a495) against 4.2 with up to seven runs beside it in the CI run of that commit, so the machines' speed, not the design, sets most of the spread. Each bench's wall-clock guard in `signoff/zebda.toml` (45 minutes for top, power_sweep, small_signal and breakdown, 30 for the rest) is a guard against a stalled run and judges no figure; each is at least 3.8 times the bench's longest run in either run.

## Deviations from the specification

- The replica comparator has four gain stages (two resistive preamplifiers, a mirror stage and a matched common-source stage) rather than the specified continuous-time two-stage comparator. With its inputs 90 mV under VCC, a two-stage comparator gives a gain of about 100 at most and 0.45 LSB of offset sigma in simulation, against the plan's 0.25 LSB. The four-stage comparator meets 20 ns and 0.25 LSB at the locked corners (`doc/design_notes.md`, "Comparator stays at four gain stages"). It is listed as `comparator-topology` in `signoff/pending`.
- The peak stages' DACs have a fixed part of one LSB rather than 60% of nominal, so they span about 0.03 to 2 times their mid-code current instead of the specified plus or minus 40%. On a peak stage the DAC current is a lever on the lift node (about 1.14 mV a code, plus or minus 36 mV), and the fixed part only set the lift's DC level, which the denser reference of the 1 GHz envelope path now takes over. The main stage's DAC spans 0.6 to 1.4 as specified. It is listed as `peak-dac-span` in `signoff/pending`.
- Three of the small-signal bench's points run twice, because signoff runs the gain row's point and the stability row's identical 1.08 V point separately (`small-signal-twice`, a tool item).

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
| measure/ | Python measurement code (power, gain, efficiency, saturation, back-off, mu, envelope step response, pole identification) |
| scripts/ | plot and layout helpers (EXTBlock step, net capacitances, pictures) |
| tests/ | pytest tests, planted faults (`tests/faults/`) and test inputs (`tests/cases/`) |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| corners/ | configurations for the runs outside CI (crossed corners, peak mismatch) |
| doc/ | design review, design notes, core layout, crossed corners |
