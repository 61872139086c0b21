#!/usr/bin/env python3
"""Output power of the top bench at full drive, given only when the calibration that preceded it is sound.

The deck prints cal_error_flag and replica_err_lsb (the largest distance of a replica from its
reference at the final codes, in LSB of its DAC). Output power is withheld when the calibration
flagged an error or any replica sits more than 2 LSB away, since the amplifier would then be
running on wrong codes even if it still delivered power.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import rf  # noqa: E402
from measure.data import figure, read_figures, read_table, report, run_folder, scale_of  # noqa: E402

CARRIER = 26e9
LOAD_OHMS = 50.0
WINDOW = 0.5e-9
MOST_LSB = 2.0


def measure(folder):
    folder = Path(folder)
    checks = read_figures(folder / "run.log", ["cal_error_flag", "replica_err_lsb"])
    table = read_table(folder / "rfout.txt", ["time", "v(rf_out)"])
    time = scale_of(table, "time")
    amplitude = rf.phasor(time, table["v(rf_out)"], CARRIER, time[-1] - WINDOW, time[-1])
    pout = float(rf.dbm(rf.sine_power(amplitude, LOAD_OHMS)))
    lines = [figure("pout_measured_dbm", pout)]
    if checks["cal_error_flag"] > 0 or checks["replica_err_lsb"] > MOST_LSB:
        print(f"top.py: output power withheld: cal_error_flag {checks['cal_error_flag']:g}, "
              f"replica {checks['replica_err_lsb']:.2f} LSB from its reference", file=sys.stderr)
        return lines
    return lines + [figure("pout_dbm", pout)]


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    return report("top.py", lambda: measure(run_folder(folder)))

if __name__ == "__main__":
    sys.exit(main(sys.argv))
