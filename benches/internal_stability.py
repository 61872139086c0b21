#!/usr/bin/env python3
"""Least damping ratio of the poles identified in the impedances that internal_stability.sp writes."""

import os
import sys
from pathlib import Path

# one thread for the fits, as for every simulation on the shared machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import polezero  # noqa: E402
from measure.data import MeasurementError, figure, read_table, report, run_folder, scale_of  # noqa: E402

STATES = ["quiescent", "full"]
SITES = ["drv", "main", "p1", "p2"]
MODES = ["dm", "cm"]
BAND = (0.1e9, 100e9)
LEAST_POINTS = 400
# A pole counts where both fits place it within MATCH of its magnitude, in the band, and where it
# carries at least SIGNIFICANT of the impedance somewhere in the band. The last keeps out poles
# that only follow the rounding of the printed data (11 digits), which can repeat between orders.
ORDERS = (40, 48)
MATCH = 0.01
SIGNIFICANT = 1e-5
# relative rms error over the band that each fit must reach
FITTED = 1e-6


def impedance(path):
    table = read_table(path, ["frequency", "z"])
    frequency = scale_of(table, "frequency")
    inside = (frequency >= BAND[0] * (1 - 1e-9)) & (frequency <= BAND[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < LEAST_POINTS:
        raise MeasurementError(f"{path.name} holds {np.count_nonzero(inside)} points from 0.1 to 100 GHz, fewer than {LEAST_POINTS}")
    if not np.iscomplexobj(table["z"]):
        raise MeasurementError(f"{path.name}: the impedance is not complex")
    return frequency[inside], table["z"][inside]


def counted_poles(path):
    frequency, z = impedance(path)
    fits = []
    for order in ORDERS:
        fit = polezero.vector_fit(frequency, z, order)
        if fit.error > FITTED:
            raise MeasurementError(f"{path.name}: the fit of order {order} leaves {fit.error:.2g} rms relative error, above {FITTED:g}")
        fits.append(fit)
    poles = polezero.common_poles(*fits, frequency, z, MATCH, SIGNIFICANT)
    if not poles:
        raise MeasurementError(f"{path.name}: no pole appeared at both orders {ORDERS} within the band")
    return poles


def measure(folder):
    """zeta_min over every file, with its frequency and, as indices into STATES, SITES and MODES,
    where it was found."""
    folder = Path(folder)
    candidates = []
    for state_index, state in enumerate(STATES):
        for site_index, site in enumerate(SITES):
            for mode_index, mode in enumerate(MODES):
                for pole in counted_poles(folder / f"z_{site}_{mode}_{state}.txt"):
                    candidates.append((pole, (state_index, site_index, mode_index)))
    pole, (state, site, mode) = polezero.least_damped(candidates)
    print(f"least damped pole {pole.real:.4g}{pole.imag:+.4g}j rad/s: {STATES[state]} state, "
          f"{MODES[mode]} injection at the {SITES[site]} bases, {len(candidates)} poles counted", file=sys.stderr)
    return [figure("zeta_min", polezero.damping(pole)), figure("zeta_min_ghz", abs(pole) / (2 * np.pi) / 1e9),
            figure("zeta_min_state", state), figure("zeta_min_site", site), figure("zeta_min_mode", mode),
            figure("poles_counted", len(candidates))]


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    return report("internal_stability.py", lambda: measure(run_folder(folder)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
