#!/usr/bin/env python3
"""Envelope bandwidth from the rectifier's output current to the peak line, from benches/rectifier.sp."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import rf  # noqa: E402
from measure.data import MeasurementError, figure, read_table, report, run_folder  # noqa: E402

CARRIER = 26e9
COLUMNS = ["time", "vline", "ramp"]


def step_time(table):
    """Where the test current's ramp passes half way."""
    ramp = table["ramp"]
    if ramp[0] > 0.5 or ramp.max() < 0.5:
        raise MeasurementError("the step's ramp never rises through 0.5")
    return rf.crossing(table["time"], ramp, 0.5)


def measure(folder, levels):
    if not levels:
        raise MeasurementError("name the drive levels of the step runs (in % of full drive)")
    found = []
    for level in levels:
        on = read_table(Path(folder) / f"step{level}_on.txt", COLUMNS)
        off = read_table(Path(folder) / f"step{level}_off.txt", COLUMNS)
        start = step_time(on)
        bandwidth, peaking = rf.step_bandwidth((on["time"], on["vline"]), (off["time"], off["vline"]),
                                               start, 1.0 / CARRIER)
        found.append((bandwidth, int(level), peaking))
    lines = [figure(f"env_bw_{level}_ghz", bandwidth / 1e9) for bandwidth, level, _ in found]
    bandwidth, level, peaking = min(found)
    return lines + [figure("env_bw_drive", level / 100), figure("env_peaking", peaking),
                    figure("env_bw_ghz", bandwidth / 1e9)]


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", "")
    return report("rectifier.py", lambda: measure(run_folder(folder), argv[1:]))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
