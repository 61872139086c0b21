import numpy as np
import pytest

from measure import rf, sparam
from measure.data import MeasurementError, figure, read_table, scale_of

F0 = 26e9


def tone(amplitude, phase_deg, offset=0.0, periods=20, points=37):
    time = np.linspace(0, periods / F0, periods * points + 1)
    # uneven steps, as ngspice gives
    time = np.sort(np.concatenate((time, time[:-1] + 0.3 * np.diff(time))))
    return time, offset + amplitude * np.cos(2 * np.pi * F0 * time + np.radians(phase_deg))


def test_phasor_amplitude_and_phase():
    time, wave = tone(0.3, 30.0, offset=0.7)
    value = rf.phasor(time, wave, F0, time[0], time[-1])
    assert abs(abs(value) - 0.3) < 1e-3
    assert abs(np.degrees(np.angle(value)) - 30.0) < 0.5


def test_phasor_window_outside_run_fails():
    time, wave = tone(0.3, 0.0)
    with pytest.raises(MeasurementError):
        rf.phasor(time, wave, F0, time[0], time[-1] * 2)


def test_delivered_power_takes_phase_and_sign():
    time, voltage = tone(1.0, 0.0)
    _, current = tone(0.02, -60.0)
    # 0.5 * 1 V * 20 mA * cos(60 deg)
    assert rf.delivered_power(time, voltage, current, F0, time[0], time[-1]) == pytest.approx(5e-3, rel=2e-3)
    assert rf.delivered_power(time, voltage, -current, F0, time[0], time[-1]) == pytest.approx(-5e-3, rel=2e-3)
    with pytest.raises(MeasurementError):
        rf.delivered_power(time, voltage, current[:-1], F0, time[0], time[-1])


def test_gain_compression_sign_and_interpolation():
    pin = np.array([-20.0, -15.0, -10.0, -5.0, 0.0])
    gain = np.array([10.0, 10.0, 9.5, 8.0, 6.0])
    assert rf.gain_compression(pin, gain, -7.5) == pytest.approx(1.25)
    assert rf.gain_compression(pin, 20.0 - gain, -7.5) == pytest.approx(-1.25)
    with pytest.raises(MeasurementError):
        rf.gain_compression(pin, gain, 5.0)
    with pytest.raises(MeasurementError):
        rf.gain_compression(pin[::-1], gain, -7.5)
    with pytest.raises(MeasurementError):
        rf.gain_compression(pin, np.array([10.0, np.nan, 9.5, 8.0, 6.0]), -7.5)


def test_sine_power_and_dbm():
    assert rf.sine_power(1.0, 50.0) == pytest.approx(10e-3)
    assert rf.dbm(10e-3) == pytest.approx(10.0)
    assert rf.available_power(2.0, 50.0) == pytest.approx(10e-3)
    with pytest.raises(MeasurementError):
        rf.dbm(0.0)


def test_mean_of_offset_sine():
    time, wave = tone(0.5, 10.0, offset=0.25)
    assert rf.mean(time, wave, time[0], time[-1]) == pytest.approx(0.25, abs=2e-3)


def test_plateaus():
    time = np.linspace(0, 10e-9, 1001)
    level = np.where(time < 4e-9, 0.1, np.where(time < 4.1e-9, 0.2, 0.3))
    found = rf.plateaus(time, level, least=1e-9)
    assert len(found) == 2
    assert found[0][1] < 4e-9 <= found[1][0] + 0.2e-9


def compressing_sweep(gain_db=12.0, psat_dbm=14.0):
    """A Rapp-like amplifier: output saturates smoothly at psat."""
    pin = np.arange(-20.0, 10.0, 1.0)
    linear = 10 ** ((pin + gain_db) / 10)
    limit = 10 ** (psat_dbm / 10) * 2
    pout = linear / (1 + (linear / limit) ** 2) ** 0.5
    pdc = 0.02 + 0.1 * pout * 1e-3
    return rf.Sweep(pin, 10 * np.log10(pout), pdc, pdc + 0.01)


def test_saturation_where_gain_drops_3db():
    sweep = compressing_sweep()
    psat, pin = rf.saturation(sweep)
    # Exact 3 dB point of this curve: x/(1+(x/L)^2)^0.5 = x/2 gives x = L*sqrt(3).
    exact = 10 * np.log10(10 ** (14.0 / 10) * 2 * np.sqrt(3) / 2)
    assert psat == pytest.approx(exact, abs=0.15)
    assert pin == pytest.approx(exact + 3 - 12, abs=0.15)


def test_saturation_never_reached_fails():
    pin = np.arange(-20.0, -10.0, 1.0)
    sweep = rf.Sweep(pin, pin + 12, np.full(pin.shape, 0.02), np.full(pin.shape, 0.03))
    with pytest.raises(MeasurementError):
        rf.saturation(sweep)


def test_backoff_efficiency():
    sweep = compressing_sweep()
    level, efficiency = rf.backoff(sweep)
    psat, _ = rf.saturation(sweep)
    assert level == pytest.approx(psat - 9.5)
    watts = 1e-3 * 10 ** (level / 10)
    expected = 100 * watts / (0.02 + 0.1 * watts)
    assert efficiency == pytest.approx(expected, rel=0.02)


def test_collector_efficiency_factor():
    pin = np.array([-10.0, 0.0, 5.0])
    sweep = rf.Sweep(pin, np.array([10.0, 13.0, 14.0]), np.array([0.1, 0.1, 0.1]), np.array([0.2, 0.2, 0.2]))
    assert sweep.collector_efficiency_pct[0] == pytest.approx(10.0)


def test_sweep_rejects_falling_drive():
    with pytest.raises(MeasurementError):
        rf.Sweep(np.array([0.0, -1.0, 2.0]), np.zeros(3), np.ones(3), np.ones(3))


def test_crossing_interpolates_and_keeps_sign():
    drive = np.array([0.1, 0.2, 0.3, 0.4])
    assert rf.crossing(drive, np.array([-3.0, -1.0, 1.0, 3.0]), 0.0) == pytest.approx(0.25)
    with pytest.raises(MeasurementError):
        rf.crossing(drive, np.array([3.0, 1.0, -1.0, -3.0]), 0.0)


def test_decay_ratio():
    time = np.linspace(0, 5e-9, 5001)
    ring = np.where(time > 1e-9, np.exp(-(time - 1e-9) / 0.3e-9) * np.sin(2 * np.pi * 20e9 * time), 0.0)
    steady = np.where(time > 1e-9, np.sin(2 * np.pi * 20e9 * time), 0.0)
    assert rf.decay_ratio(time, ring, 1e-9, 1e-9) < 0.01
    assert rf.decay_ratio(time, steady, 1e-9, 1e-9) > 0.9


def test_mu_known_two_ports():
    assert sparam.mu(0, 0.5, 0.5, 0)[0] == pytest.approx(4.0)
    # unilateral: (1 - 0.25) / (0.5 - 0.25 * 0.5)
    assert sparam.mu(0.5, 0, 3.0, 0.5)[0] == pytest.approx(2.0)
    assert sparam.mu(1.2, 0.1, 2.0, 0.3)[0] < 1.0


def test_mu_rejects_unequal_lengths():
    with pytest.raises(MeasurementError):
        sparam.mu([0.1, 0.2], [0.1], [1.0], [0.1])


def test_lowest_in_both_orders():
    frequency = np.array([1e9, 2e9, 3e9])
    assert sparam.lowest(frequency, np.array([1.5, 1.1, 1.3])) == (1.1, 2e9)
    assert sparam.lowest(frequency, np.array([1.1, 1.5, 1.3])) == (1.1, 1e9)
    assert sparam.lowest(frequency, np.array([1.3, 1.5, 1.1])) == (1.1, 3e9)
    assert sparam.lowest(frequency, np.array([0.5, 1.5, 1.1]), start=2e9) == (1.1, 3e9)


def test_gain_sign():
    assert sparam.transducer_gain_db(np.array([3.16227766]))[0] == pytest.approx(10.0)
    assert sparam.transducer_gain_db(np.array([0.316227766]))[0] == pytest.approx(-10.0)


def test_read_table_real_and_complex(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("frequency s_2_1 s_2_1\n1e9 0.5 0.25\n2e9 0.4 -0.1\n")
    table = read_table(path, ["frequency", "s_2_1"])
    assert table["s_2_1"][1] == pytest.approx(0.4 - 0.1j)
    assert list(scale_of(table, "frequency")) == [1e9, 2e9]


def test_read_table_refuses_a_name_twice_apart(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("time v w v\n0 1 2 3\n")
    with pytest.raises(MeasurementError, match="twice apart"):
        read_table(path, ["time"])


def test_read_table_missing_garbled_or_short(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_table(tmp_path / "absent.txt", ["time"])
    with pytest.raises(MeasurementError, match="not a row of numbers"):
        read_table(__import__("pathlib").Path(__file__).parent / "cases" / "garbled_sweep.txt", ["time"])
    path = tmp_path / "short.txt"
    path.write_text("time v\n0 1\n")
    with pytest.raises(MeasurementError, match="no column"):
        read_table(path, ["time", "w"])


def test_figure_refuses_nan():
    assert figure("x", 1.5) == "x = 1.5"
    with pytest.raises(MeasurementError):
        figure("x", float("nan"))


def step_runs(tau, start=2.5e-9, end=5e-9, size=8e-3, drift=5e-3):
    """A first-order step of time constant tau under carrier ripple and a drift that both runs share."""
    time = np.linspace(0, end, 20001)
    common = 0.8 + drift * (1 - np.exp(-time / 1e-9)) + 0.03 * np.cos(4 * np.pi * F0 * time)
    response = np.where(time > start, size * (1 - np.exp(-(time - start) / tau)), 0.0)
    return (time, common + response), (time, common)


def test_step_bandwidth_of_a_single_pole():
    tau = 0.3e-9
    bandwidth, peaking = rf.step_bandwidth(*step_runs(tau), 2.5e-9, 1 / F0)
    assert bandwidth == pytest.approx(1 / (2 * np.pi * tau), rel=0.03)
    assert peaking == pytest.approx(1.0, abs=0.01)
    # the sign of the step does not matter
    on, off = step_runs(tau, size=-8e-3)
    assert rf.step_bandwidth(on, off, 2.5e-9, 1 / F0)[0] == pytest.approx(bandwidth, rel=1e-6)


def test_step_bandwidth_refuses_unsettled_or_missing_step():
    with pytest.raises(MeasurementError, match="settled"):
        rf.step_bandwidth(*step_runs(1.5e-9), 2.5e-9, 1 / F0)
    on, off = step_runs(0.3e-9, size=0.0)
    with pytest.raises(MeasurementError):
        rf.step_bandwidth(on, off, 2.5e-9, 1 / F0)
    with pytest.raises(MeasurementError, match="too few"):
        rf.step_bandwidth(*step_runs(0.1e-9, end=2.7e-9), 2.5e-9, 1 / F0)
