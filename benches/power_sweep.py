#!/usr/bin/env python3
"""Figures of the stepped-drive sweep that benches/power_sweep.sp writes to sweep.txt."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import rf  # noqa: E402
from measure.data import MeasurementError, figure, read_table, report, run_folder  # noqa: E402

CARRIER = 26e9
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
WINDOW_PERIODS = 8
COLUMNS = ["time", "drive", "vout", "vdrv", "idrv", "vpa", "ipa", "vcc", "icc", "rep1", "ref1", "rep2", "ref2"]


def steps(table):
    """Per drive step: source amplitude and the window measured at its end."""
    period = 1.0 / CARRIER
    found = []
    for start, stop in rf.plateaus(table["time"], table["drive"], least=2 * WINDOW_PERIODS * period):
        found.append((float(np.interp(stop, table["time"], table["drive"])), stop - WINDOW_PERIODS * period, stop))
    if len(found) < 3:
        raise MeasurementError(f"sweep.txt holds {len(found)} drive steps; the sweep needs three or more")
    return found


def measure(folder):
    table = read_table(Path(folder) / "sweep.txt", COLUMNS)
    time = table["time"]
    rows = []
    for amplitude, start, stop in steps(table):
        if amplitude <= 0:
            continue
        pout = rf.sine_power(rf.phasor(time, table["vout"], CARRIER, start, stop), LOAD_OHMS)
        driver = rf.delivered_power(time, table["vdrv"], table["idrv"], CARRIER, start, stop)
        collector = rf.mean(time, table["vpa"] * table["ipa"], start, stop)
        total = collector + rf.mean(time, table["vcc"] * table["icc"], start, stop)
        rows.append((amplitude, rf.available_power(amplitude, SOURCE_OHMS), pout, driver, collector, total,
                     rf.mean(time, table["ref1"] - table["rep1"], start, stop),
                     rf.mean(time, table["ref2"] - table["rep2"], start, stop)))
    amplitude, pin, pout, driver, collector, total, lift1, lift2 = map(np.array, zip(*rows))
    sweep = rf.Sweep(rf.dbm(pin), rf.dbm(pout), collector, total)
    psat, pin_sat = rf.saturation(sweep)
    level, efficiency = rf.backoff(sweep)
    pae = rf.at_output_power(sweep, level, sweep.pae_pct)
    drive_sat = 10 ** ((pin_sat - sweep.pin_dbm[0]) / 20) * amplitude[0]
    if np.any(driver <= 0):
        raise MeasurementError("the driver delivers no power into drv_out at some step; check the sign of idrv")
    driver_gain_db = rf.dbm(driver) - sweep.pin_dbm
    compression = rf.gain_compression(sweep.pin_dbm, driver_gain_db, pin_sat)
    lines = [figure("psat_dbm", psat), figure("de_backoff_pct", efficiency), figure("pae_backoff_pct", pae),
             figure("backoff_pout_dbm", level), figure("gain_ss_db", rf.small_signal_gain(sweep)),
             figure("pin_sat_dbm", pin_sat), figure("drv_gain_ss_db", float(np.mean(driver_gain_db[:2]))),
             figure("drv_compression_db", compression)]
    for name, lift in (("p1", lift1), ("p2", lift2)):
        try:
            drive = rf.crossing(amplitude, lift, 0.0)
            lines += [figure(f"{name}_turnon_ratio", drive / drive_sat),
                      figure(f"{name}_turnon_dbm", float(rf.dbm(rf.available_power(drive, SOURCE_OHMS))))]
        except MeasurementError as error:
            print(f"{name} turn-on not found: {error}", file=sys.stderr)
            lines += [f"{name}_turnon_ratio = failed"]
    return lines


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    return report("power_sweep.py", lambda: measure(run_folder(folder)))

if __name__ == "__main__":
    sys.exit(main(sys.argv))
