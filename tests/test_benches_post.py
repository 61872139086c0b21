import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import power_sweep  # noqa: E402
import small_signal  # noqa: E402

F0 = 26e9


def write(path, columns, rows):
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def synthetic_sweep(folder, amplitudes, turn_on=(0.3, 0.5), current_sign=1.0):
    """Stepped drive into a gain-compressing amplifier with a known Psat and known peak turn-on drives.

    The driver's output swing grows linearly with drive while its current, 60 degrees behind, falls
    as 1/sqrt(1 + (a/0.4)^2), so only a reading of delivered power sees the driver compress.
    """
    step, points = 1e-9, 2000
    rows = []
    full = amplitudes[-1]
    for index, amplitude in enumerate(amplitudes):
        time = index * step + np.arange(points) * step / points
        linear = 4.0 * amplitude
        out = linear / (1 + (linear / 1.6) ** 2) ** 0.5
        vout = out * np.cos(2 * np.pi * F0 * time)
        vdrv = 2.0 * amplitude * np.cos(2 * np.pi * F0 * time)
        share = 1 / (1 + (amplitude / 0.4) ** 2) ** 0.5
        idrv = current_sign * share * 2.0 * amplitude / 50 * np.cos(2 * np.pi * F0 * time - np.pi / 3)
        ipa = 0.01 + 0.02 * out
        lift1 = amplitude - turn_on[0] * full
        lift2 = amplitude - turn_on[1] * full
        for k, t in enumerate(time):
            rows.append((t, amplitude, vout[k], vdrv[k], idrv[k], 1.2, ipa, 1.2, 0.01, 1.1, 1.1 + lift1, 1.1,
                         1.1 + lift2))
    write(folder / "sweep.txt", power_sweep.COLUMNS, rows)


def test_power_sweep_figures(tmp_path):
    amplitudes = np.linspace(0.02, 1.0, 25)
    synthetic_sweep(tmp_path, amplitudes)
    figures = dict(line.split(" = ") for line in power_sweep.measure(tmp_path))
    # 3 dB below linear gain: x / sqrt(1 + (x/1.6)^2) = x / sqrt(2), so x = 1.6 and out = 1.6 / sqrt(2).
    expected = 10 * np.log10((1.6 / np.sqrt(2)) ** 2 / 100 / 1e-3)
    assert float(figures["psat_dbm"]) == pytest.approx(expected, abs=0.2)
    # Source amplitude a gives a^2/400 W available and (4a)^2/100 W out when linear: a gain of 64 (18.06 dB).
    assert float(figures["gain_ss_db"]) == pytest.approx(18.06, abs=0.1)
    # Delivered 0.5 * 2a * (2a/50) * cos(60 deg) * share against a^2/400 available: 8 * share, 9.03 dB
    # at low drive. At the saturating drive a = 0.4 the share is 1/sqrt(2), 1.51 dB down, and the two
    # lowest steps already sit 0.03 dB down.
    assert float(figures["drv_gain_ss_db"]) == pytest.approx(9.03 - 0.03, abs=0.02)
    assert float(figures["drv_compression_db"]) == pytest.approx(1.505 - 0.027, abs=0.05)
    drive_sat = 1.6 / 4.0
    assert float(figures["p1_turnon_ratio"]) == pytest.approx(0.3 / drive_sat, rel=0.03)
    assert float(figures["p2_turnon_ratio"]) == pytest.approx(0.5 / drive_sat, rel=0.03)
    assert float(figures["p1_turnon_ratio"]) < float(figures["p2_turnon_ratio"])


def test_power_sweep_refuses_driver_current_of_wrong_sign(tmp_path, monkeypatch):
    synthetic_sweep(tmp_path, np.linspace(0.02, 1.0, 25), current_sign=-1.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert power_sweep.main(["power_sweep.py"]) == 1


def test_power_sweep_missing_folder_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "power_sweep.py"), str(tmp_path / "absent")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no such file" in done.stderr


def test_power_sweep_garbled_input_fails(tmp_path):
    (tmp_path / "sweep.txt").write_text((ROOT / "tests" / "cases" / "garbled_sweep.txt").read_text())
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "power_sweep.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "not a row of numbers" in done.stderr


def write_sparams(path, s11, s12, s21, s22, points=201):
    frequency = np.logspace(9, np.log10(60e9), points)
    rows = [(f, *(value for s in (s11, s21, s12, s22) for value in (s.real, s.imag))) for f in frequency]
    # as wrdata writes it: the scale once, each complex vector named over both its columns
    header = "frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2"
    path.write_text(header + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def write_kick(path, ringing):
    time = np.linspace(0, 4e-9, 4001)
    decay = 1.0 if ringing else np.exp(-np.maximum(time - 1e-9, 0) / 0.2e-9)
    wave = np.where(time > 1e-9, decay * np.sin(2 * np.pi * 10e9 * time), 0.0)
    quiet = np.where(time > 1e-9, np.exp(-np.maximum(time - 1e-9, 0) / 0.2e-9) * np.sin(2 * np.pi * 10e9 * time), 0.0)
    write(path, small_signal.KICK_COLUMNS, [(t, w, q, q, q) for t, w, q in zip(time, wave, quiet)])


def test_small_signal_gain_mu_and_kick(tmp_path):
    write_sparams(tmp_path / "sp_trim.txt", 0.2 + 0j, 0.01 + 0j, 4.0 + 0j, 0.3 + 0j)
    write_sparams(tmp_path / "sp_hot.txt", 0.9 + 0j, 0.2 + 0j, 4.0 + 0j, 0.6 + 0j)
    write_kick(tmp_path / "kick_off.txt", ringing=False)
    write_kick(tmp_path / "kick_on.txt", ringing=False)
    figures = dict(line.split(" = ") for line in small_signal.measure(tmp_path, ["trim", "hot"]))
    assert float(figures["gain_db"]) == pytest.approx(20 * np.log10(4.0), abs=1e-6)
    assert float(figures["mu_min"]) < 1.0
    delta = 0.9 * 0.6 - 0.2 * 4.0
    assert float(figures["mu_min"]) == pytest.approx((1 - 0.81) / (abs(0.6 - delta * 0.9) + 0.8), rel=1e-6)
    assert float(figures["mu_min_state"]) == 1
    assert float(figures["mu_min_ghz"]) == pytest.approx(1.0)


def test_small_signal_withholds_mu_when_common_mode_rings(tmp_path):
    write_sparams(tmp_path / "sp_trim.txt", 0.2 + 0j, 0.01 + 0j, 4.0 + 0j, 0.3 + 0j)
    write_kick(tmp_path / "kick_off.txt", ringing=False)
    write_kick(tmp_path / "kick_on.txt", ringing=True)
    figures = dict(line.split(" = ") for line in small_signal.measure(tmp_path, ["trim"]))
    assert "mu_min" not in figures
    assert float(figures["cm_decay_worst"]) > 0.9


def test_small_signal_coarse_grid_fails(tmp_path, monkeypatch):
    write_sparams(tmp_path / "sp_trim.txt", 0.2 + 0j, 0.01 + 0j, 4.0 + 0j, 0.3 + 0j, points=60)
    write_kick(tmp_path / "kick_off.txt", ringing=False)
    write_kick(tmp_path / "kick_on.txt", ringing=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert small_signal.main(["small_signal.py", "trim"]) == 1


def test_small_signal_missing_state_fails(tmp_path, monkeypatch):
    write_kick(tmp_path / "kick_off.txt", ringing=False)
    write_kick(tmp_path / "kick_on.txt", ringing=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert small_signal.main(["small_signal.py", "trim"]) == 1


import stage_stability  # noqa: E402


def write_stage_run(folder, ringing=False, points=214, dip_state=5):
    """Eight stable states, one with a dip of mu near 5 GHz, and a kick that dies away or rings."""
    frequency = np.logspace(9, np.log10(60e9), points)
    for state in range(8):
        s11 = np.full(points, 0.5 + 0j)
        s12 = np.full(points, 0.02 + 0j)
        s21 = np.full(points, 3.0 + 0j)
        s22 = np.full(points, 0.5 + 0j)
        if state == dip_state:
            s11 = np.where(np.abs(frequency - 5e9) < 0.3e9, 0.9 + 0j, s11)
        rows = [(f, *(value for s in (a, c, b, d) for value in (s.real, s.imag)))
                for f, a, b, c, d in zip(frequency, s11, s12, s21, s22)]
        header = "frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2"
        (folder / f"sp_{state}.txt").write_text(header + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    lift = np.arange(-1.0e-3, -0.35e-3, 5e-6)
    current = 4e-3 * np.exp((lift + 0.7e-3) * 200 / 0.026)
    for name in ("dc_code0.txt", "dc_code32.txt"):
        write(folder / name, ["i-sweep", "i(vtap_coll)", "v(line)", "v(lift)"], [(x, y, 0.8, 0.0) for x, y in zip(lift, current)])
    (folder / "run.log").write_text("lift_at_idle = -9.0e-04\nlift_at_quiescent = -7.0e-04\n"
                                    "lift_at_back6 = -6.5e-04\nlift_at_full = -6.0e-04\n")
    time = np.linspace(0, 3e-9, 3001)
    envelope = 1.0 if ringing else np.exp(-np.maximum(time - 0.1e-9, 0) / 0.1e-9)
    wave = np.where(time > 0.1e-9, envelope * np.sin(2 * np.pi * 20e9 * time), 0.0)
    write(folder / "kick.txt", ["time", "dm_base", "dm_coll"], [(t, w, 3 * w) for t, w in zip(time, wave)])


def test_stage_stability_figures(tmp_path):
    write_stage_run(tmp_path)
    lines, decayed = stage_stability.measure(tmp_path)
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert decayed
    assert figures["mu_min_state"] == 5
    assert figures["mu_min_ghz"] == pytest.approx(5.0, rel=0.07)
    assert figures["mu_min"] == pytest.approx((1 - 0.81) / (abs(0.5 - (0.45 - 0.06) * 0.9) + 0.06), rel=1e-6)
    assert figures["i_quiescent_ma"] == pytest.approx(4.0, rel=1e-3)
    assert figures["kick_decay"] < 1e-3


def test_stage_stability_withholds_mu_when_kick_rings(tmp_path, monkeypatch):
    write_stage_run(tmp_path, ringing=True)
    lines, decayed = stage_stability.measure(tmp_path)
    assert not decayed
    assert not any(line.startswith("mu_min") for line in lines)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stage_stability.main() == 1


def test_stage_stability_coarse_grid_fails(tmp_path, monkeypatch):
    write_stage_run(tmp_path, points=150)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stage_stability.main() == 1


def test_stage_stability_missing_lift_fails(tmp_path, monkeypatch):
    write_stage_run(tmp_path)
    (tmp_path / "run.log").write_text("lift_at_idle = -9.0e-04\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stage_stability.main() == 1


import top  # noqa: E402


def write_top_run(folder, cal_error, replica_lsb, amplitude=1.0):
    time = np.linspace(0, 1e-9, 4001)
    write(folder / "rfout.txt", ["time", "v(rf_out)"], [(t, amplitude * np.sin(2 * np.pi * F0 * t)) for t in time])
    (folder / "run.log").write_text(f"cal_cycles = 5.85e+01\ncal_error_flag = {cal_error}\nreplica_err_lsb = {replica_lsb}\n")


def test_top_prints_power_after_sound_calibration(tmp_path):
    write_top_run(tmp_path, 0, 0.6)
    figures = dict(line.split(" = ") for line in top.measure(tmp_path))
    assert float(figures["pout_dbm"]) == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("cal_error, replica_lsb", [(1, 0.5), (0, 2.5), (1, 3.0)])
def test_top_withholds_power_after_bad_calibration(tmp_path, cal_error, replica_lsb):
    write_top_run(tmp_path, cal_error, replica_lsb)
    figures = dict(line.split(" = ") for line in top.measure(tmp_path))
    assert "pout_dbm" not in figures
    assert float(figures["pout_measured_dbm"]) == pytest.approx(10.0, abs=0.01)


def test_top_without_checks_fails(tmp_path):
    write_top_run(tmp_path, 0, 0.5)
    (tmp_path / "run.log").write_text("cal_cycles = 58\n")
    assert top.main(["top.py", str(tmp_path)]) == 1


import internal_kick  # noqa: E402


def write_internal_kick(folder, ringing_name=None):
    """Each pair rings at 30 GHz after the kick and dies away with a 0.2 ns time constant, or keeps ringing."""
    time = np.linspace(0, 5e-9, 5001)
    after = np.maximum(time - internal_kick.KICK_TIME, 0)
    names = [f"{mode}_{site}" for site in internal_kick.SITES for mode in internal_kick.MODES]
    columns = []
    for index, name in enumerate(names):
        envelope = 1.0 if name == ringing_name else np.exp(-after / 0.2e-9)
        columns.append(np.where(time >= internal_kick.KICK_TIME, (index + 1) * 1e-3 * envelope * np.sin(2 * np.pi * 30e9 * after), 0.0))
    write(folder / "kick.txt", ["time"] + names, np.column_stack([time] + columns))


def test_internal_kick_decay(tmp_path):
    write_internal_kick(tmp_path)
    figures = {name: float(value) for name, value in (line.split(" = ") for line in internal_kick.measure(tmp_path))}
    # the last window starts 4 ns after the kick: e^-20 of the first window's swing at most
    assert figures["decay_worst"] < 1e-8
    # first crest a quarter period after the kick, first trough three quarters
    crests = np.exp(-0.25 / 30e9 / 0.2e-9) + np.exp(-0.75 / 30e9 / 0.2e-9)
    assert figures["swing_dm_drv_uv"] == pytest.approx(1000.0 * crests, rel=0.01)
    assert figures["swing_cm_p2_uv"] == pytest.approx(8000.0 * crests, rel=0.01)


def test_internal_kick_ringing(tmp_path):
    write_internal_kick(tmp_path, ringing_name="cm_main")
    figures = {name: float(value) for name, value in (line.split(" = ") for line in internal_kick.measure(tmp_path))}
    assert figures["decay_cm_main"] == pytest.approx(1.0, rel=0.02)
    assert figures["decay_worst"] == figures["decay_cm_main"]
    assert figures["decay_dm_main"] < 1e-8


def test_internal_kick_missing_column_fails(tmp_path):
    write(tmp_path / "kick.txt", ["time", "dm_drv"], [(0.0, 0.0), (1e-9, 0.0)])
    assert internal_kick.main(["internal_kick.py", str(tmp_path)]) == 1


import rectifier  # noqa: E402


def write_step_runs(folder, level, tau, start=2.5e-9, end=5e-9):
    time = np.linspace(0, end, 9001)
    ramp = np.clip((time - start) / 10e-12, 0, 1)
    common = 0.8 + 4e-3 * (1 - np.exp(-time / 1e-9)) + 0.03 * np.cos(4 * np.pi * F0 * time)
    step = np.where(time > start, 8e-3 * (1 - np.exp(-(time - start) / tau)), 0.0)
    write(folder / f"step{level}_on.txt", rectifier.COLUMNS, list(zip(time, common + step, ramp)))
    write(folder / f"step{level}_off.txt", rectifier.COLUMNS, list(zip(time, common, ramp)))


def test_rectifier_takes_the_slowest_drive(tmp_path):
    write_step_runs(tmp_path, 50, 0.4e-9)
    write_step_runs(tmp_path, 100, 0.2e-9)
    figures = dict(line.split(" = ") for line in rectifier.measure(tmp_path, ["50", "100"]))
    assert float(figures["env_bw_ghz"]) == pytest.approx(1 / (2 * np.pi * 0.4e-9) / 1e9, rel=0.03)
    assert float(figures["env_bw_100_ghz"]) == pytest.approx(1 / (2 * np.pi * 0.2e-9) / 1e9, rel=0.03)
    assert float(figures["env_bw_drive"]) == 0.5


def test_rectifier_missing_run_fails(tmp_path, monkeypatch):
    write_step_runs(tmp_path, 50, 0.4e-9)
    (tmp_path / "step50_off.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rectifier.main(["rectifier.py", "50"]) == 1
    assert rectifier.main(["rectifier.py"]) == 1


def test_rectifier_garbled_run_fails(tmp_path, monkeypatch):
    write_step_runs(tmp_path, 50, 0.4e-9)
    (tmp_path / "step50_on.txt").write_text((ROOT / "tests" / "cases" / "garbled_step.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rectifier.main(["rectifier.py", "50"]) == 1
