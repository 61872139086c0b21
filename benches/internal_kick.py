#!/usr/bin/env python3
"""Decay of the ringing at each collector pair after the kick of internal_kick.sp."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import rf  # noqa: E402
from measure.data import figure, read_table, report, run_folder, scale_of  # noqa: E402

SITES = ["drv", "main", "p1", "p2"]
MODES = ["dm", "cm"]
# the deck's kick_at, and a run of 5 ns, so the last window starts 3.5 ns after the first
KICK_TIME = 0.5e-9
WINDOW = 0.5e-9


def measure(folder):
    """Decay ratio of each pair's differential and common-mode voltage, the last window's swing
    over the first's, and the first window's swing in microvolts."""
    names = [f"{mode}_{site}" for site in SITES for mode in MODES]
    kick = read_table(Path(folder) / "kick.txt", ["time"] + names)
    time = scale_of(kick, "time")
    lines, ratios = [], []
    for name in names:
        wave = kick[name].real
        early = (time >= KICK_TIME) & (time <= KICK_TIME + WINDOW)
        ratio = rf.decay_ratio(time, wave, KICK_TIME, WINDOW)
        ratios.append(ratio)
        lines += [figure(f"decay_{name}", ratio), figure(f"swing_{name}_uv", 1e6 * float(np.ptp(wave[early])))]
    lines.append(figure("decay_worst", max(ratios)))
    return lines


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    return report("internal_kick.py", lambda: measure(run_folder(folder)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
