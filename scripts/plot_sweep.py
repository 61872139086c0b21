#!/usr/bin/env python3
"""Datasheet curves of a power_sweep run: output power, gain and collector efficiency against input power.

Usage: plot_sweep.py RUN_FOLDER OUTPUT.png "caption"
RUN_FOLDER is the folder in which the power_sweep bench wrote sweep.txt.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import power_sweep  # noqa: E402
from measure import rf  # noqa: E402
from measure.data import MeasurementError, read_table  # noqa: E402


def sweep_rows(folder):
    table = read_table(Path(folder) / "sweep.txt", power_sweep.COLUMNS)
    time = table["time"]
    rows = []
    for amplitude, start, stop in power_sweep.steps(table):
        if amplitude <= 0:
            continue
        pout = rf.sine_power(rf.phasor(time, table["vout"], power_sweep.CARRIER, start, stop), power_sweep.LOAD_OHMS)
        collector = rf.mean(time, table["vpa"] * table["ipa"], start, stop)
        rows.append((rf.available_power(amplitude, power_sweep.SOURCE_OHMS), pout, collector))
    pin, pout, collector = map(np.array, zip(*rows))
    return rf.Sweep(rf.dbm(pin), rf.dbm(pout), collector, collector)


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        sweep = sweep_rows(argv[1])
    except MeasurementError as error:
        print(f"plot_sweep.py: {error}", file=sys.stderr)
        return 1
    figure, power_axis = plt.subplots(figsize=(6, 4), dpi=100)
    power_axis.plot(sweep.pin_dbm, sweep.pout_dbm, "o-", label="output power (dBm)")
    power_axis.plot(sweep.pin_dbm, sweep.gain_db, "s-", label="gain (dB)")
    power_axis.set_xlabel("available input power (dBm)")
    power_axis.set_ylabel("dBm, dB")
    power_axis.grid(True, alpha=0.3)
    efficiency_axis = power_axis.twinx()
    efficiency_axis.plot(sweep.pin_dbm, sweep.collector_efficiency_pct, "^-", color="tab:red", label="collector efficiency (%)")
    efficiency_axis.set_ylabel("collector efficiency (%)")
    lines = power_axis.get_lines() + efficiency_axis.get_lines()
    power_axis.legend(lines, [line.get_label() for line in lines], loc="upper left", fontsize=8)
    power_axis.set_title(argv[3], fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
