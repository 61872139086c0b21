#!/usr/bin/env python3
"""Lowest mu of one power stage over its DC states, and the decay of its differential kick.

Reads what benches/stage_stability.sp writes: sp_0.txt to sp_7.txt (the four DC states with
the fixed inductor loss, then the same four with the skin-effect loss), dc_code0.txt and
dc_code32.txt (stage current against lift current) and kick.txt. mu_min is withheld, and the
script fails, when the kick does not die away, since mu assumes a two-port that is stable with
its own port terminations.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import rf, sparam  # noqa: E402
from measure.data import MeasurementError, figure, read_figures, read_table, run_folder, scale_of  # noqa: E402

BAND = (1e9, 60e9)
LEAST_POINTS = 200
STATES = ["idle", "quiescent", "back6", "full"]
LOSS_MODELS = ["fixed", "skin"]
SWEEPS = {"idle": "dc_code0.txt", "quiescent": "dc_code32.txt", "back6": "dc_code32.txt", "full": "dc_code32.txt"}

# the deck's kick_at; the run ends at 3 ns, so the last window starts 2.4 ns after the first
KICK_TIME = 100e-12
KICK_WINDOW = 0.5e-9
DECAYED = 0.1


def state_currents(folder):
    """Stage current in each state, read off the DC sweep at the lift current the deck chose."""
    lifts = read_figures(folder / "run.log", [f"lift_at_{state}" for state in STATES])
    currents = {}
    for state in STATES:
        sweep = read_table(folder / SWEEPS[state], ["i-sweep", "i(vtap_coll)"])
        lift = scale_of(sweep, "i-sweep")
        current = np.real(sweep["i(vtap_coll)"])
        chosen = lifts[f"lift_at_{state}"]
        if not lift[0] <= chosen <= lift[-1]:
            raise MeasurementError(f"lift current {chosen:.4g} A of state {state} lies outside its sweep, so its measure failed")
        currents[state] = float(np.interp(chosen, lift, current))
    return currents


def lowest_mu(folder):
    """(mu, frequency, state index) of the lowest mu over every state and loss model."""
    worst = []
    for index in range(len(STATES) * len(LOSS_MODELS)):
        table = read_table(folder / f"sp_{index}.txt", ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"])
        frequency = scale_of(table, "frequency")
        inside = np.count_nonzero((frequency >= BAND[0] * (1 - 1e-9)) & (frequency <= BAND[1] * (1 + 1e-9)))
        if inside < LEAST_POINTS:
            raise MeasurementError(f"sp_{index}.txt holds {inside} points in the band, fewer than {LEAST_POINTS}")
        factor = sparam.mu(table["s_1_1"], table["s_1_2"], table["s_2_1"], table["s_2_2"])
        worst.append((*sparam.lowest(frequency, factor, *BAND), index))
    return min(worst)


def kick_decay(folder):
    kick = read_table(folder / "kick.txt", ["time", "dm_base", "dm_coll"])
    time = scale_of(kick, "time")
    return max(rf.decay_ratio(time, kick[name], KICK_TIME, KICK_WINDOW) for name in ("dm_base", "dm_coll"))


def measure(folder):
    """The figure lines, and whether the kick died away."""
    folder = Path(folder)
    currents = state_currents(folder)
    least, where, state = lowest_mu(folder)
    decay = kick_decay(folder)
    lines = [figure(f"i_{name}_ma", 1e3 * value) for name, value in currents.items()]
    lines.append(figure("kick_decay", decay))
    if decay > DECAYED:
        print(f"stage_stability.py: the differential kick does not die away (last window {decay:.3g} of the first), so mu_min is withheld", file=sys.stderr)
        return lines, False
    lines += [figure("mu_min", least), figure("mu_min_ghz", where / 1e9), figure("mu_min_state", state)]
    model = LOSS_MODELS[state // len(STATES)]
    print(f"lowest mu in state {state} ({STATES[state % len(STATES)]}, {model} inductor loss)", file=sys.stderr)
    return lines, True


def main():
    try:
        lines, decayed = measure(run_folder(os.environ.get("SIGNOFF_DIR", "")))
    except MeasurementError as error:
        print(f"stage_stability.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if decayed else 1


if __name__ == "__main__":
    sys.exit(main())
