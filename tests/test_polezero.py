import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import polezero
from measure.data import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import internal_stability  # noqa: E402

FREQUENCY = np.logspace(8, 11, 403)


def pole_pair(ghz, zeta):
    omega = 2 * np.pi * ghz * 1e9
    return omega * (-zeta + 1j * np.sqrt(1 - zeta ** 2))


def impedance(pairs, real=(), constant=0.5, frequency=FREQUENCY):
    """sum of r/(s-p) + r*/(s-p*) over (GHz, zeta, residue) pairs, real poles (GHz, residue), plus a constant"""
    s = 2j * np.pi * frequency
    z = np.full(len(s), constant, dtype=complex)
    for ghz, zeta, residue in pairs:
        pole = pole_pair(ghz, zeta)
        scaled = residue * abs(pole)
        z += scaled / (s - pole) + np.conj(scaled) / (s - np.conj(pole))
    for ghz, residue in real:
        pole = -2 * np.pi * ghz * 1e9
        z += residue * abs(pole) / (s - pole)
    return z


STABLE = [(1.2, 0.25, 3.0 + 1.0j), (8.0, 0.1, 10.0 - 2.0j), (40.0, 0.3, 20.0 + 5.0j)]
UNSTABLE = STABLE + [(26.0, -0.04, 4.0 + 1.0j)]


def counted(z, orders=(16, 20)):
    low, high = (polezero.vector_fit(FREQUENCY, z, order) for order in orders)
    assert low.error < 1e-6 and high.error < 1e-6
    return polezero.common_poles(low, high, FREQUENCY, z)


def test_right_half_plane_pair_is_kept():
    poles = counted(impedance(UNSTABLE, real=[(3.0, 2.0)]))
    pole, _ = polezero.least_damped([(pole, None) for pole in poles])
    assert polezero.damping(pole) == pytest.approx(-0.04, abs=1e-4)
    assert abs(pole) / (2 * np.pi) == pytest.approx(26e9, rel=1e-4)
    assert pole.real > 0


def test_left_half_plane_dampings():
    # An overfitted pole may come back twice, each copy with part of the residue.
    poles = counted(impedance(STABLE, real=[(3.0, 2.0)]))
    expected = [(1.2, 0.25), (3.0, 1.0), (8.0, 0.1), (40.0, 0.3)]
    found = [(abs(pole) / (2 * np.pi * 1e9), polezero.damping(pole)) for pole in poles]
    for ghz, zeta in found:
        true_ghz, true_zeta = min(expected, key=lambda pair: abs(pair[0] - ghz))
        assert ghz == pytest.approx(true_ghz, rel=1e-4)
        assert zeta == pytest.approx(true_zeta, rel=1e-3)
    assert {min(expected, key=lambda pair: abs(pair[0] - ghz)) for ghz, _ in found} == set(expected)


def test_fit_reproduces_response():
    z = impedance(UNSTABLE)
    fit = polezero.vector_fit(FREQUENCY, z, 10)
    assert np.max(np.abs(fit(2j * np.pi * FREQUENCY) - z) / np.abs(z)) < 1e-6


def test_least_damped_in_both_orders():
    light, heavy = pole_pair(20.0, 0.02), pole_pair(5.0, 0.3)
    growing = pole_pair(30.0, -0.01)
    assert polezero.least_damped([(light, "a"), (heavy, "b")])[1] == "a"
    assert polezero.least_damped([(heavy, "b"), (light, "a")])[1] == "a"
    assert polezero.least_damped([(growing, "c"), (light, "a")])[1] == "c"
    assert polezero.least_damped([(light, "a"), (growing, "c")])[1] == "c"
    with pytest.raises(MeasurementError):
        polezero.least_damped([])


def test_damping_sign():
    assert polezero.damping(pole_pair(10.0, 0.2)) == pytest.approx(0.2)
    assert polezero.damping(pole_pair(10.0, -0.2)) == pytest.approx(-0.2)


def test_pole_outside_band_not_counted():
    poles = counted(impedance(STABLE + [(150.0, 0.05, 30.0)]))
    assert all(abs(pole) / (2 * np.pi) <= 100e9 for pole in poles)
    assert min(polezero.damping(pole) for pole in poles) == pytest.approx(0.1, rel=1e-3)


def test_too_few_points_for_order():
    with pytest.raises(MeasurementError):
        polezero.vector_fit(FREQUENCY[:20], impedance(STABLE, frequency=FREQUENCY[:20]), 12)


def write_impedance(path, z, frequency=FREQUENCY):
    rows = [f"{f:.10e} {value.real:.10e} {value.imag:.10e}" for f, value in zip(frequency, z)]
    path.write_text("frequency z z\n" + "\n".join(rows) + "\n")


def write_run(folder, unstable_at=None, frequency=FREQUENCY):
    """Every file of a run with stable impedances, and one with the unstable pair if asked."""
    for state in internal_stability.STATES:
        for site in internal_stability.SITES:
            for mode in internal_stability.MODES:
                name = f"z_{site}_{mode}_{state}.txt"
                pairs = UNSTABLE if name == unstable_at else STABLE
                write_impedance(folder / name, impedance(pairs, frequency=frequency), frequency)


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "internal_stability.py"), str(folder)],
                          capture_output=True, text=True)


def test_post_finds_unstable_pair(tmp_path):
    write_run(tmp_path, unstable_at="z_p1_cm_full.txt")
    figures = {name: float(value) for name, value in (line.split(" = ") for line in internal_stability.measure(tmp_path))}
    assert figures["zeta_min"] == pytest.approx(-0.04, abs=1e-3)
    assert figures["zeta_min_ghz"] == pytest.approx(26.0, rel=1e-3)
    assert figures["zeta_min_state"] == 1
    assert figures["zeta_min_site"] == 2
    assert figures["zeta_min_mode"] == 1


def test_post_stable_run(tmp_path):
    write_run(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert float(figures["zeta_min"]) == pytest.approx(0.1, rel=1e-3)
    assert float(figures["zeta_min_ghz"]) == pytest.approx(8.0, rel=1e-3)


def test_post_missing_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "z_main_dm_quiescent.txt").unlink()
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "no such file" in done.stderr


def test_post_garbled_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "z_drv_dm_full.txt").write_text((ROOT / "tests" / "cases" / "garbled_impedance.txt").read_text())
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "not a row of numbers" in done.stderr


def test_post_coarse_grid_fails(tmp_path):
    write_run(tmp_path, frequency=np.logspace(8, 11, 301))
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "fewer than 400" in done.stderr


def test_post_failed_fit_fails(tmp_path):
    write_run(tmp_path)
    noise = np.random.default_rng(7).normal(size=(2, len(FREQUENCY)))
    write_impedance(tmp_path / "z_p2_dm_full.txt", 10 + noise[0] + 1j * noise[1])
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "rms relative error" in done.stderr


def test_post_no_counted_pole_fails(tmp_path):
    write_run(tmp_path)
    write_impedance(tmp_path / "z_main_cm_quiescent.txt", impedance([(300.0, 0.2, 5.0)]))
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "no pole appeared" in done.stderr
