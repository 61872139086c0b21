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

RESULTS_TABLE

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
