import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from model_fit import FitError, read_table  # noqa: E402
from bench_run import BenchError  # noqa: E402
from pump_spur import PERIOD, mean_difference, ripple_harmonics, spur_dbc, steady_frequency, tuning_point  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "pump_spur.py"


def record(amplitude, harmonic=1, periods=10, offset=0.9, drift=0.0, phase=0.3):
    time = np.linspace(0, periods * PERIOD, periods * 400 + 1)
    value = offset + drift * time + amplitude * np.sin(2 * np.pi * harmonic * time / PERIOD + phase)
    return time, value


def test_known_ripple_gives_known_spur():
    time, value = record(200e-6)
    amplitude = ripple_harmonics(time, value, 2 * PERIOD, 10 * PERIOD, PERIOD)[1]
    assert amplitude == pytest.approx(200e-6, rel=1e-3)
    # beta = 250 MHz/V * 200 uV / 125 MHz = 4e-4, and beta/2 is -73.98 dB
    assert spur_dbc(amplitude, 250e6) == pytest.approx(-73.979, abs=0.05)


def test_drift_is_not_taken_as_ripple():
    time, value = record(100e-6, drift=2e3)
    amplitudes = ripple_harmonics(time, value, 1 * PERIOD, 9 * PERIOD, PERIOD)
    assert amplitudes[1] == pytest.approx(100e-6, rel=1e-3)
    assert amplitudes[2] < 1e-8


def test_second_harmonic_is_not_the_reference_component():
    time, value = record(300e-6, harmonic=2)
    amplitudes = ripple_harmonics(time, value, 2 * PERIOD, 10 * PERIOD, PERIOD)
    assert amplitudes[1] < 1e-8
    assert amplitudes[2] == pytest.approx(300e-6, rel=1e-3)


def test_non_integer_periods_fail():
    time, value = record(200e-6)
    with pytest.raises(FitError):
        ripple_harmonics(time, value, 2 * PERIOD, 8.5 * PERIOD, PERIOD)


def test_short_record_fails():
    time, value = record(200e-6, periods=3)
    with pytest.raises(FitError):
        ripple_harmonics(time, value, 0, 3 * PERIOD, PERIOD)
    time, value = record(200e-6, periods=6)
    with pytest.raises(FitError):
        ripple_harmonics(time, value, 2 * PERIOD, 10 * PERIOD, PERIOD)


def test_gain_sign_and_size():
    control = np.linspace(0.4, 1.4, 201)
    rising = 3.8e9 + 250e6 * (control - 0.4)
    falling = 4.2e9 - 250e6 * (control - 0.4)
    up, gain_up = tuning_point(control, rising, 4.0e9)
    down, gain_down = tuning_point(control, falling, 4.0e9)
    assert up == pytest.approx(1.2, abs=1e-4) and gain_up == pytest.approx(250e6, rel=1e-3)
    assert down == pytest.approx(1.2, abs=1e-4) and gain_down == pytest.approx(-250e6, rel=1e-3)
    assert spur_dbc(200e-6, gain_down) == pytest.approx(spur_dbc(200e-6, gain_up), abs=1e-6)
    assert spur_dbc(200e-6, 500e6) == pytest.approx(spur_dbc(200e-6, 250e6) + 20 * math.log10(2), abs=1e-6)


def test_curve_that_misses_the_target_fails():
    control = np.linspace(0.4, 1.4, 201)
    with pytest.raises(FitError):
        tuning_point(control, 3.5e9 + 100e6 * control, 4.0e9)


def test_mean_difference_sign():
    time = np.linspace(0, 80e-9, 8001)
    first = 1.0 + 1e-3 * np.sin(2 * np.pi * time / PERIOD)
    assert mean_difference(time, first, np.full_like(time, 0.9995), 0, 80e-9) == pytest.approx(5e-4, rel=1e-3)
    assert mean_difference(time, np.full_like(time, 0.9995), first, 0, 80e-9) == pytest.approx(-5e-4, rel=1e-3)


def test_zero_ripple_or_gain_gives_no_figure():
    with pytest.raises(FitError):
        spur_dbc(0.0, 250e6)
    with pytest.raises(FitError):
        spur_dbc(1e-4, 0.0)
    with pytest.raises(FitError):
        spur_dbc(float("nan"), 250e6)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(FitError):
        read_table(tmp_path / "lock.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time control\n0 0.9\n1e-9 nan\n2e-9 x\n")
    with pytest.raises(FitError):
        read_table(garbled)


def test_bench_fails_without_a_simulation(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "none.spice"),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt")
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment,
                          check=False)
    assert done.returncode != 0
    assert "ref_spur_dbc" not in done.stdout


class Folder:
    def __init__(self, path):
        self.folder, self.vdd, self.name = path, 1.8, "tt"

    def includes(self, *spice):
        return ""


def test_lock_run_fails_on_missing_or_garbled_output(tmp_path, monkeypatch):
    import pump_spur

    monkeypatch.setattr(pump_spur, "ngspice", lambda corner, name, deck: "")
    with pytest.raises(FitError):
        pump_spur.lock_run(Folder(tmp_path), "lock", 0.0, 0.9, 1.2e-12, 5e-12)
    (tmp_path / "lock.dat").write_text("time reference feedback pump charge control\n0 0 0 0.9 0.9 0.9\n1e-9 0 0 0.9\n")
    with pytest.raises(FitError):
        pump_spur.lock_run(Folder(tmp_path), "lock", 0.0, 0.9, 1.2e-12, 5e-12)


def test_lock_run_takes_offset_and_drop(tmp_path, monkeypatch):
    import pump_spur

    time = np.linspace(0, 92e-9, 92001)
    phase = (time - pump_spur.FIRST_EDGE) % PERIOD
    reference = ((time > pump_spur.FIRST_EDGE) & (phase < PERIOD / 2)).astype(float)
    late = (time - pump_spur.FIRST_EDGE - 20e-12) % PERIOD
    feedback = ((time > pump_spur.FIRST_EDGE + 20e-12) & (late < PERIOD / 2)).astype(float)
    charge = np.full_like(time, 0.9)
    rows = np.column_stack([time, reference, feedback, charge + 1e-3, charge, charge])
    text = "time reference feedback pump charge control\n" + "\n".join(" ".join(f"{v:.9g}" for v in row) for row in rows)
    (tmp_path / "lock.dat").write_text(text)
    monkeypatch.setattr(pump_spur, "ngspice", lambda corner, name, deck: "")
    run = pump_spur.lock_run(Folder(tmp_path), "lock", 20e-12, 0.9, 1.2e-12, 5e-12)
    assert run["offset"] == pytest.approx(20e-12, abs=2e-12)
    assert run["drop"] == pytest.approx(1e-3, rel=1e-6)


def test_search_steps_toward_zero_charge():
    from pump_spur import MAX_STEP, next_delay

    def run(delay):
        return dict(delay=delay, drop=4e2 * (delay - 3e-12))

    delay, slope = next_delay([run(0.0), run(1e-12)])
    assert delay == pytest.approx(3e-12, abs=1e-15) and slope == pytest.approx(4e2)
    delay, _ = next_delay([run(10e-12)], slope=4e2)
    assert delay == pytest.approx(3e-12, abs=1e-15)
    far = [dict(delay=0.0, drop=0.999), dict(delay=1e-12, drop=1.0)]
    assert next_delay(far)[0] == pytest.approx(1e-12 - MAX_STEP)
    with pytest.raises(FitError):
        next_delay([dict(delay=0.0, drop=-1e-3), dict(delay=1e-12, drop=-2e-3)])


def test_search_keeps_inside_a_bracket():
    from pump_spur import next_delay

    # a curved drop whose secant from the last two runs leaves the bracket
    runs = [dict(delay=0.0, drop=-1e-3), dict(delay=10e-12, drop=1e-3), dict(delay=9e-12, drop=0.99e-3)]
    delay, _ = next_delay(runs)
    assert 0.0 < delay < 9e-12


def test_band_frequency_of_a_running_tank():
    time = np.arange(0, 10e-9, 2e-12)
    tank = 0.8 * np.sin(2 * np.pi * 4.1e9 * time)
    assert steady_frequency(time, tank, 4) == pytest.approx(4.1e9, rel=1e-3)
    slower = 0.8 * np.sin(2 * np.pi * 2.05e9 * time)
    assert steady_frequency(time, slower, 4) == pytest.approx(2.05e9, rel=1e-3)


def test_dead_tank_gives_no_band_frequency():
    time = np.arange(0, 10e-9, 2e-12)
    residue = 36e-9 * np.sin(2 * np.pi * 4.1e9 * time)
    with pytest.raises(BenchError, match="does not oscillate"):
        steady_frequency(time, residue, 4)
