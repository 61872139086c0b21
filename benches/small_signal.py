#!/usr/bin/env python3
"""Gain and stability from the S-parameter files and the common-mode kick that benches/small_signal.sp writes.

Arguments: the held states whose S-parameters were written as sp_STATE.txt; the first is the
trimmed state, where gain is read. mu_min is printed with the frequency where it lies and the
index of its state in the argument list (0 for the first), and only when every common-mode
response of the supply and bias kicks (kick_off.txt with the peaks off, kick_on.txt with them
held on) dies away, since the S-parameters see the differential mode alone.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import rf, sparam  # noqa: E402
from measure.data import MeasurementError, figure, read_table, report, run_folder, scale_of  # noqa: E402

CARRIER = 26e9
BAND = (1e9, 60e9)
LEAST_POINTS = 200
KICK_FILES = ["kick_off.txt", "kick_on.txt"]
KICK_COLUMNS = ["time", "cm_main", "cm_p1", "cm_p2", "cm_drv"]
KICK_TIME = 1e-9
KICK_WINDOW = 1e-9
# the kicked transient runs to 6 ns, so the last window lies 4 ns after the first
DECAYED = 0.3


def measure(folder, states):
    folder = Path(folder)
    worst = []
    gain = None
    for index, state in enumerate(states):
        table = read_table(folder / f"sp_{state}.txt", ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"])
        frequency = scale_of(table, "frequency")
        inside = np.count_nonzero((frequency >= BAND[0] * (1 - 1e-9)) & (frequency <= BAND[1] * (1 + 1e-9)))
        if inside < LEAST_POINTS:
            raise MeasurementError(f"sp_{state}.txt holds {inside} points from 1 to 60 GHz, fewer than {LEAST_POINTS}")
        factor = sparam.mu(table["s_1_1"], table["s_1_2"], table["s_2_1"], table["s_2_2"])
        worst.append((*sparam.lowest(frequency, factor, *BAND), index))
        if gain is None:
            gain = sparam.at_frequency(frequency, sparam.transducer_gain_db(table["s_2_1"]), CARRIER)
    least, where, index = min(worst)
    ratios = {}
    for kick_file in KICK_FILES:
        kick = read_table(folder / kick_file, KICK_COLUMNS)
        time = scale_of(kick, "time")
        for name in KICK_COLUMNS[1:]:
            ratios[f"{name} ({kick_file})"] = rf.decay_ratio(time, kick[name], KICK_TIME, KICK_WINDOW)
    lines = [figure("gain_db", gain), figure("cm_decay_worst", max(ratios.values()))]
    if max(ratios.values()) > DECAYED:
        undamped = ", ".join(f"{name} {ratio:.2f}" for name, ratio in ratios.items() if ratio > DECAYED)
        print(f"small_signal.py: common-mode response does not die away ({undamped}), so mu_min is withheld", file=sys.stderr)
        return lines
    lines += [figure("mu_min", least), figure("mu_min_ghz", where / 1e9), figure("mu_min_state", index)]
    print(f"lowest mu in state {index} ({states[index]})", file=sys.stderr)
    return lines


def main(argv):
    if len(argv) < 2:
        print("small_signal.py: usage: SIGNOFF_DIR=FOLDER small_signal.py STATE...", file=sys.stderr)
        return 2
    return report("small_signal.py", lambda: measure(run_folder(os.environ.get("SIGNOFF_DIR", "")), argv[1:]))

if __name__ == "__main__":
    sys.exit(main(sys.argv))
