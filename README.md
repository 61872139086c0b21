# ZEBDA

ZEBDA is a 26 GHz three-way Doherty power amplifier on IHP SG13G2 for the transmit channel of a 5G mm-wave phased-array front end. A class AB driver feeds a lumped quadrature splitter, which drives three identical differential common-emitter stages (main, peak-1 and peak-2) built from npn13G2 units with cross-coupled cap_cmim neutralization. A lumped balun-first combiner adds their outputs into 50 ohm. The main stage runs in deep class AB, and the peak stages sit below turn-on until an envelope rectifier lifts their base bias lines.

The turn-on point of an adaptive bias drifts with process, supply and HBT mismatch, so it is not left to the process. At start-up, with RF off, a SystemVerilog successive-approximation search trims a 6-bit bias DAC for each stage against a replica of that stage. The main stage is trimmed to its quiescent target. Each peak stage is trimmed with its rectifier input held at the DC level of its intended turn-on envelope, until its replica carries a small threshold current.

The whole amplifier is hand-written SPICE for ngspice 45, with sg13_lv MOS for bias and sensing, from one collector supply of 1.08 to 1.32 V and from -20 to 85 C.

```
rf_in -> balun_in -> driver -> balun_drv -> splitter (two quadrature hybrids)
                                              |-- main  --> balun_stage -> stage main  --+
                                              |-- peak1 --> balun_stage -> stage peak1 --+--> combiner -> rf_out
                                              |-- peak2 --> balun_stage -> stage peak2 --+
each stage:  idac6 -> bias -> base line (balun centre tap), replica -> comparator -> logic
peak stages: stage bases -> rectifier -> lift input of bias
logic (cal_sar.sv): clk, rst_n, cal_en, three comparators -> three codes, cal_active, cal_done, cal_error
```

## Results

All figures below are from the schematic (no layout exists yet), simulated by the project's benches at the specification's corners. They come from `signoff run signoff/zebda.toml` in the CI run of commit 4c40f6b in a clean clone (its table is `build/signoff/zebda/spec/table.md`; the benches and blocks are unchanged since). tt is 1.2 V and 27 C, the other corners are at 1.08 V.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|---|
| output power at full drive after the logic's own trim (dBm) | at least 10 | 14.84 | 12.25 | withheld | 14.47 | top |
| calibration time (cycles of 50 MHz) | at most 80 | 58.5 | 58.5 | 58.5 | 58.5 | top |
| quiescent power after trim, RF off (mW) | at most 36 at tt | 26.4 | 22.6 | 20.2 | 22.4 | top |
| saturated output power, 3 dB gain drop (dBm) | at least 10 | 15.07 | 13.67 | 13.76 | 14.38 | power_sweep |
| collector efficiency at 9.5 dB back-off (%) | at least 12 | 17.8 | 15.1 | 17.2 | 19.3 | power_sweep |
| small-signal gain at 26 GHz (dB) | at least 10 | 27.5 | 22.7 | not measured | 30.1 | small_signal |
| lowest mu, 1 to 60 GHz, 1.08 and 1.32 V | above 1 | 1.104 | 1.104 | not measured | 1.104 | small_signal |
| main quiescent current within 8% after trim, 40 seeds at 1.08 V, 85 C | at least 38 of 40 | 39 of 40 | | | | trim_mismatch |
| peak collector voltage over breakdown under base drive, 1.32 V | at most 1 | not measured | not measured | not measured | not measured | breakdown |

At ss_cold both peak searches end at code 0, because at -20 C the rectifier's held level lifts the peak lines further than the DAC's 40% can take back. The top bench then withholds its output power (13.46 dBm was measured, with the replicas 9.4 LSB from their references and `cal_error` high), and the held-on states of the small-signal bench fail to start. This corner is open in `signoff/pending`. The peak codes also sit near the ends of their range at ss_hot (59) and ff_cold (4), against 15 at tt. The breakdown bench prints only the peak collector voltage at full drive and 1.32 V so far, because the whole-stage breakdown search did not finish in reasonable time; that row is open too. Those peaks are 2.61, 2.34, 2.50 and 3.08 V on the stages and 1.77, 1.62, 1.71 and 1.94 V on the driver at tt, ss_hot, ss_cold and ff_cold. The peaks turn on at 0.33 and 0.44 of the saturating drive at tt (aimed at one third and one half), the driver expands rather than compresses at the Psat drive (-2.3 dB at tt), and the replicas sit within 0.5 LSB of their references after the logic's search at tt and ss_hot (0.87 LSB at ff_cold).

The drive sweep at tt, from the same run's `sweep.txt` through `scripts/plot_sweep.py`:

![Output power, gain and collector efficiency against input power at tt](doc/power_sweep_tt.png)

Run time of each bench at tt, one ngspice thread a run, from the file times of the CI run of commit 19a98d1 on this machine (8 cores, with other runs beside it): top 14.2 min, power_sweep 10.2 min, small_signal 13.5 min for its three supply points, breakdown 7.9 min, trim_mismatch 15 s a sample, rectifier 5.5 min, comparator 55 s, bias 39 s and idac6 5 s. The logic's own bench and the flow run once, not at a corner.

## Sign-off

The project needs the `signoff` command, which runs the benches at every corner of the specification and holds each figure to its locked limit. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the project's own list of open items, `signoff/pending`, which CI prints; those items are not signed off.

The limits are the specification's, copied unchanged into `signoff/zebda.limits.toml`. The corners are tt (1.2 V, 27 C) and ss_hot, ss_cold and ff_cold (all at 1.08 V, at 85 C, -20 C and -20 C).

## Using it

Two commands do all the set-up on a fresh machine with the chip tools (ngspice, Verilator, Icarus, OpenROAD, signoff and the IHP kit under `$PDK_ROOT`). The first runs the main job, the whole amplifier powering up, calibrating itself with the logic in d_cosim, idling and amplifying at typical, and prints its figures. The second passes the tests: the measurement code's tests, then `signoff run` on every configuration in `signoff/`.

```
make top
make test
```

Both install the Python packages of `requirements.txt` if they are missing. `.ci/run` installs the system packages as well and then calls `make test`.

## Layout of the sources

| folder | contents |
|---|---|
| blocks/ | one SPICE subcircuit a block, and the top level `zebda.sp` |
| benches/ | ngspice testbenches, their shared parts (`board.inc`, `pins.inc`, `codes.inc`, `trim.inc`) and their Python measurement steps |
| rtl/ | calibration logic, its d_cosim wrapper, own testbench and reset test |
| flow/ | the stock OpenROAD flow of the calibration logic |
| measure/ | Python measurement code (power, gain, efficiency, saturation, back-off, mu) |
| tests/ | pytest tests, planted faults (`tests/faults/`) and test inputs (`tests/cases/`) |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design review, design notes |
