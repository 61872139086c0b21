"""Output power, gain, efficiency, saturation and back-off from a stepped-drive transient."""

import dataclasses

import numpy as np
from scipy.interpolate import PchipInterpolator

from .data import MeasurementError


def phasor(time, wave, frequency, start, stop):
    """Complex amplitude (peak) of one tone over a whole number of its periods ending at stop.

    The waveform is resampled onto a uniform grid first, since ngspice's time step varies.
    """
    period = 1.0 / frequency
    periods = int(np.floor((stop - start) / period + 1e-9))
    if periods < 1:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s holds no whole period of {frequency:.4g} Hz")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    begin = stop - periods * period
    samples = 64 * periods
    grid = begin + (np.arange(samples) + 0.5) * (periods * period / samples)
    values = np.interp(grid, time, wave)
    return 2.0 * np.mean(values * np.exp(-2j * np.pi * frequency * grid))


def delivered_power(time, voltage, current, frequency, start, stop):
    """Power of one tone into a node, 0.5 Re(V I*) of the voltage and current phasors.

    current is the current that enters the load, so that power into it comes out positive.
    """
    if len(voltage) != len(time) or len(current) != len(time):
        raise MeasurementError("a delivered power needs a voltage and a current at every time point")
    wave_v = phasor(time, voltage, frequency, start, stop)
    wave_i = phasor(time, current, frequency, start, stop)
    return 0.5 * float(np.real(wave_v * np.conj(wave_i)))


def mean(time, wave, start, stop):
    """Time average over a window, by the trapezoidal rule on the simulator's own points."""
    if stop <= start:
        raise MeasurementError("an average needs a window of positive length")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, wave)
    return float(np.trapezoid(values, grid) / (stop - start))


def period_means(time, wave, start, period, count):
    """Averages of a waveform over count whole periods from start, one for each period."""
    return np.array([mean(time, wave, start + k * period, start + (k + 1) * period) for k in range(count)])


def step_bandwidth(run_on, run_off, start, period, settled=4):
    """-3 dB bandwidth (Hz) and peaking of a small step's response, from two runs of (time, wave).

    run_on takes the step at start and run_off does not, so that whatever drifts in both cancels.
    Each run is averaged over whole periods (of the carrier, to drop its ripple), and the transfer
    is the Fourier sum of the averaged response's increments over its final value, the mean of the
    last `settled` periods, which must lie within 3% of where it stood a quarter of the run before.
    """
    end = min(run_on[0][-1], run_off[0][-1])
    count = int(np.floor((end - start) / period + 1e-9))
    if count < 4 * settled:
        raise MeasurementError(f"the runs hold only {count} periods after the step, too few to judge it")
    if start - settled * period < max(run_on[0][0], run_off[0][0]):
        raise MeasurementError("the runs must start some periods before the step")
    response = period_means(*run_on, start, period, count) - period_means(*run_off, start, period, count)
    before = period_means(*run_on, start - settled * period, period, settled) - period_means(*run_off, start - settled * period, period, settled)
    final = float(np.mean(response[-settled:]))
    if final == 0 or np.max(np.abs(before)) > 0.05 * abs(final):
        raise MeasurementError("the two runs differ before the step as much as the step moves them, or the step moved nothing")
    if abs(np.mean(response[-count // 4 - settled:-count // 4]) - final) > 0.03 * abs(final):
        raise MeasurementError("the step response has not settled by the end of the runs")
    increments = np.diff(np.concatenate(([0.0], response))) / final
    middle = (np.arange(count) + 0.5) * period
    frequency = np.linspace(0.0, 0.25 / period, 4001)[1:]
    gain = np.abs(np.exp(-2j * np.pi * np.outer(frequency, middle)) @ increments)
    below = np.nonzero(gain < 1 / np.sqrt(2))[0]
    if len(below) == 0:
        raise MeasurementError(f"the response never fell 3 dB below {frequency[-1] / 1e9:.3g} GHz")
    high = int(below[0])
    if high == 0:
        raise MeasurementError("the response is already 3 dB down at the lowest frequency")
    share = (gain[high - 1] - 1 / np.sqrt(2)) / (gain[high - 1] - gain[high])
    bandwidth = frequency[high - 1] + share * (frequency[high] - frequency[high - 1])
    return float(bandwidth), float(max(1.0, gain[:high].max()))


def dbm(watts):
    watts = np.asarray(watts, dtype=float)
    if np.any(watts <= 0):
        raise MeasurementError("power in dBm needs a positive power")
    return 10.0 * np.log10(watts / 1e-3)


def sine_power(amplitude, resistance):
    """Average power of a sine of peak amplitude into a resistance."""
    if resistance <= 0:
        raise MeasurementError("load resistance must be positive")
    return np.abs(amplitude) ** 2 / (2.0 * resistance)


def available_power(source_amplitude, resistance=50.0):
    """Power that a source of open-circuit peak amplitude and resistance gives a matched load."""
    return np.abs(source_amplitude) ** 2 / (8.0 * resistance)


def plateaus(time, level, least, tolerance=1e-6):
    """(start, stop) of each stretch where level holds still for at least `least` seconds."""
    if len(time) != len(level) or len(time) < 2:
        raise MeasurementError("a level waveform and its time need the same length, two points or more")
    found, begin = [], 0
    scale = max(float(np.max(np.abs(level))), 1e-12)
    for index in range(1, len(time) + 1):
        if index == len(time) or abs(level[index] - level[begin]) > tolerance * scale:
            if time[index - 1] - time[begin] >= least:
                found.append((float(time[begin]), float(time[index - 1])))
            begin = index
    return found


@dataclasses.dataclass
class Sweep:
    """One row per drive step: available input power, output power and the DC powers."""

    pin_dbm: np.ndarray
    pout_dbm: np.ndarray
    pdc_collector_w: np.ndarray
    pdc_total_w: np.ndarray

    def __post_init__(self):
        lengths = {len(self.pin_dbm), len(self.pout_dbm), len(self.pdc_collector_w), len(self.pdc_total_w)}
        if len(lengths) != 1 or len(self.pin_dbm) < 3:
            raise MeasurementError("a sweep needs three steps or more, each with every figure")
        if not np.all(np.diff(self.pin_dbm) > 0):
            raise MeasurementError("drive steps must rise")

    @property
    def gain_db(self):
        return self.pout_dbm - self.pin_dbm

    @property
    def collector_efficiency_pct(self):
        return 100.0 * 1e-3 * 10 ** (self.pout_dbm / 10) / self.pdc_collector_w

    @property
    def pae_pct(self):
        return 100.0 * 1e-3 * (10 ** (self.pout_dbm / 10) - 10 ** (self.pin_dbm / 10)) / self.pdc_total_w


def small_signal_gain(sweep, steps=2):
    """Gain at the lowest drive steps, which must lie in the linear range."""
    return float(np.mean(sweep.gain_db[:steps]))


def saturation(sweep, drop_db=3.0, steps=2):
    """(Psat in dBm, input power in dBm) where gain has fallen drop_db below small-signal gain.

    The crossing is interpolated between the two steps around it. A sweep that never
    compresses that far has no saturated power and fails.
    """
    target = small_signal_gain(sweep, steps) - drop_db
    gain = sweep.gain_db
    below = np.nonzero(gain <= target)[0]
    below = below[below >= steps]
    if len(below) == 0:
        raise MeasurementError(f"gain never fell {drop_db} dB below its small-signal value (least {gain.min():.2f} dB against {target + drop_db:.2f} dB)")
    high = int(below[0])
    low = high - 1
    share = (gain[low] - target) / (gain[low] - gain[high])
    pin = sweep.pin_dbm[low] + share * (sweep.pin_dbm[high] - sweep.pin_dbm[low])
    pout = sweep.pout_dbm[low] + share * (sweep.pout_dbm[high] - sweep.pout_dbm[low])
    return float(pout), float(pin)


def at_output_power(sweep, pout_dbm, values):
    """A figure of the sweep interpolated to an output power, on the rising part of the curve."""
    rising = np.maximum.accumulate(sweep.pout_dbm)
    keep = np.concatenate(([True], np.diff(rising) > 1e-9))
    power, figure = rising[keep], np.asarray(values)[keep]
    if not power[0] <= pout_dbm <= power[-1]:
        raise MeasurementError(f"output power {pout_dbm:.2f} dBm lies outside the sweep ({power[0]:.2f} to {power[-1]:.2f} dBm)")
    return float(PchipInterpolator(power, figure)(pout_dbm))


def backoff(sweep, backoff_db=9.5):
    """Output power and collector efficiency at backoff_db below Psat, measured in output power."""
    psat, _ = saturation(sweep)
    level = psat - backoff_db
    return level, at_output_power(sweep, level, sweep.collector_efficiency_pct)


def compression_db(sweep, pin_dbm, steps=2):
    """Gain compression at an input power, against small-signal gain."""
    return gain_compression(sweep.pin_dbm, sweep.gain_db, pin_dbm, steps)


def gain_compression(pin_dbm, gain_db, at_dbm, steps=2):
    """Gain at the lowest steps less the gain interpolated at an input power; negative is expansion."""
    pin_dbm, gain_db = np.asarray(pin_dbm, dtype=float), np.asarray(gain_db, dtype=float)
    if len(pin_dbm) != len(gain_db) or len(pin_dbm) <= steps:
        raise MeasurementError(f"a compression needs a gain at every step, and more than {steps} steps")
    if not np.all(np.diff(pin_dbm) > 0):
        raise MeasurementError("drive steps must rise")
    if not np.all(np.isfinite(gain_db)):
        raise MeasurementError("a gain is not a finite number")
    if not pin_dbm[0] <= at_dbm <= pin_dbm[-1]:
        raise MeasurementError(f"input power {at_dbm:.2f} dBm lies outside the sweep")
    return float(np.mean(gain_db[:steps]) - np.interp(at_dbm, pin_dbm, gain_db))


def crossing(drive, values, level=0.0):
    """First drive at which a figure rises through a level, interpolated between steps."""
    drive, values = np.asarray(drive, dtype=float), np.asarray(values, dtype=float)
    if len(drive) != len(values) or len(drive) < 2:
        raise MeasurementError("a crossing needs a value for every drive step, two steps or more")
    if values[0] >= level:
        raise MeasurementError(f"the figure already stands at or above {level:g} at the lowest drive")
    above = np.nonzero(values >= level)[0]
    if len(above) == 0:
        raise MeasurementError(f"the figure never reached {level:g} (highest {values.max():.4g})")
    high = int(above[0])
    low = high - 1
    share = (level - values[low]) / (values[high] - values[low])
    return float(drive[low] + share * (drive[high] - drive[low]))


def decay_ratio(time, wave, kick, window):
    """Peak-to-peak of a response in its last window over that in the window just after the kick.

    A response that dies away gives a small ratio; a sustained oscillation gives about 1.
    """
    if kick + 2 * window > time[-1] + 1e-15:
        raise MeasurementError("the run ends before two windows after the kick")
    early = (time >= kick) & (time <= kick + window)
    late = time >= time[-1] - window
    if early.sum() < 4 or late.sum() < 4:
        raise MeasurementError("too few points in a window to judge decay")
    first = float(np.ptp(wave[early]))
    if first <= 0:
        raise MeasurementError("the kick moved nothing, so decay can't be judged")
    return float(np.ptp(wave[late])) / first
