import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

from edges import read_wrdata  # noqa: E402
from quad_measure import MeasureError, measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
FREQUENCY = 4e9
STEP = 1.25e-12
EDGE = 30e-12
LENGTH = 10e-9


# synthetic waveforms

def square(time, frequency, delay, edge=EDGE):
    """Clock from 0 to vdd with linear edges, rising at delay plus whole periods."""
    fraction = ((time - delay) * frequency) % 1.0
    rise = edge * frequency
    half = 0.5
    level = np.where(fraction < rise, fraction / rise,
                     np.where(fraction < half, 1.0,
                              np.where(fraction < half + rise, 1.0 - (fraction - half) / rise, 0.0)))
    return VDD * level


def clocks(path, phases, tank=(0.0, 90.0), frequency=FREQUENCY, length=LENGTH, stop=None, swings=(1, 1, 1, 1)):
    """Outputs rising at the given phases (deg) of i, q, ib and qb, tanks at the given phases of i and q.

    Each output spans the given share of vdd, centred on vdd/2. With stop set, ck_qb is held
    low from that time on.
    """
    time = np.arange(0, length + STEP / 2, STEP)
    columns = {"time": time}
    for name, phase, swing in zip(("ck_i", "ck_q", "ck_ib", "ck_qb"), phases, swings):
        wave = VDD / 2 + swing * (square(time, frequency, phase / 360 / frequency) - VDD / 2)
        if stop is not None and name == "ck_qb":
            wave = np.where(time < stop, wave, 0.0)
        columns[name] = wave
    omega = 2 * np.pi * frequency
    columns["di"] = 0.4 * np.sin(omega * time - np.radians(tank[0]))
    columns["dq"] = 0.4 * np.sin(omega * time - np.radians(tank[1]))
    columns["supply"] = np.full(time.size, VDD)
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[n] for n in names]), fmt="%.12e",
               header=" ".join(names), comments="")
    return path


def run_cli(path):
    return subprocess.run([sys.executable, str(SCRIPTS / "quad_measure.py"), str(path)],
                          capture_output=True, text=True)


def parse(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


# known answers

def test_skews_give_known_phases_and_worst(tmp_path):
    results = measure(read_wrdata(clocks(tmp_path / "quad.dat", (0, 93, 181, 268))))
    assert results["phase_i_q_deg"] == pytest.approx(93, abs=0.05)
    assert results["phase_q_ib_deg"] == pytest.approx(88, abs=0.05)
    assert results["phase_ib_qb_deg"] == pytest.approx(87, abs=0.05)
    assert results["phase_qb_i_deg"] == pytest.approx(92, abs=0.05)
    assert results["quad_error_deg"] == pytest.approx(3, abs=0.05)
    assert results["freq_ghz"] == pytest.approx(4.0, abs=1e-3)


def test_worst_on_another_pair(tmp_path):
    results = measure(read_wrdata(clocks(tmp_path / "quad.dat", (0, 91, 180, 275))))
    assert results["phase_ib_qb_deg"] == pytest.approx(95, abs=0.05)
    assert results["phase_qb_i_deg"] == pytest.approx(85, abs=0.05)
    assert results["quad_error_deg"] == pytest.approx(5, abs=0.05)


def test_worst_in_both_orders(tmp_path):
    first = measure(read_wrdata(clocks(tmp_path / "first.dat", (0, 94, 181, 271))))
    second = measure(read_wrdata(clocks(tmp_path / "second.dat", (0, 91, 182, 274))))
    assert first["quad_error_deg"] == pytest.approx(4, abs=0.05)
    assert second["quad_error_deg"] == pytest.approx(4, abs=0.05)
    assert first["phase_i_q_deg"] == pytest.approx(94, abs=0.05)
    assert second["phase_ib_qb_deg"] == pytest.approx(92, abs=0.05)
    assert second["phase_qb_i_deg"] == pytest.approx(86, abs=0.05)


def test_q_leading_reads_near_180(tmp_path):
    results = measure(read_wrdata(clocks(tmp_path / "quad.dat", (0, 270, 180, 90), tank=(0, -90))))
    assert results["phase_i_q_deg"] == pytest.approx(270, abs=0.05)
    assert results["quad_error_deg"] == pytest.approx(180, abs=0.05)
    assert results["tank_quad_error_deg"] == pytest.approx(180, abs=0.05)


def test_frequency_does_not_scale_the_error(tmp_path):
    fast = measure(read_wrdata(clocks(tmp_path / "fast.dat", (0, 96, 180, 270))))
    slow = measure(read_wrdata(clocks(tmp_path / "slow.dat", (0, 96, 180, 270), frequency=2e9,
                                      length=2 * LENGTH)))
    assert fast["quad_error_deg"] == pytest.approx(6, abs=0.05)
    assert slow["quad_error_deg"] == pytest.approx(6, abs=0.05)
    assert slow["freq_ghz"] == pytest.approx(2.0, abs=1e-3)


def test_tank_phases(tmp_path):
    results = measure(read_wrdata(clocks(tmp_path / "quad.dat", (0, 90, 180, 270), tank=(10, 102))))
    assert results["tank_phase_i_q_deg"] == pytest.approx(92, abs=0.05)
    assert results["tank_phase_q_ib_deg"] == pytest.approx(88, abs=0.05)
    assert results["tank_quad_error_deg"] == pytest.approx(2, abs=0.05)
    assert results["quad_error_deg"] == pytest.approx(0, abs=0.05)


def test_cli_prints_figure(tmp_path):
    done = run_cli(clocks(tmp_path / "quad.dat", (0, 93, 181, 268)))
    assert done.returncode == 0, done.stderr
    results = parse(done.stdout)
    assert results["quad_error_deg"] == pytest.approx(3, abs=0.05)
    assert set(results) >= {"phase_i_q_deg", "phase_q_ib_deg", "phase_ib_qb_deg", "phase_qb_i_deg"}


def test_swing_is_the_smallest_output_share_of_vdd(tmp_path):
    path = clocks(tmp_path / "quad.dat", (0, 90, 180, 270), swings=(1.0, 0.62, 0.9, 0.8))
    results = measure(read_wrdata(path))
    assert results["swing_pct"] == pytest.approx(62, abs=0.1)
    assert results["swing_q_v"] == pytest.approx(0.62 * VDD, rel=1e-3)
    assert results["swing_i_v"] == pytest.approx(VDD, rel=1e-3)


def test_swing_smallest_in_both_orders(tmp_path):
    first = measure(read_wrdata(clocks(tmp_path / "a.dat", (0, 90, 180, 270), swings=(0.5, 0.95, 0.95, 0.95))))
    second = measure(read_wrdata(clocks(tmp_path / "b.dat", (0, 90, 180, 270), swings=(0.95, 0.95, 0.95, 0.5))))
    assert first["swing_pct"] == pytest.approx(50, abs=0.1)
    assert second["swing_pct"] == pytest.approx(50, abs=0.1)


def test_swing_ignores_the_start(tmp_path):
    path = clocks(tmp_path / "quad.dat", (0, 90, 180, 270), swings=(0.9, 0.9, 0.9, 0.9))
    data = np.loadtxt(path, skiprows=1)
    # an overshoot of ck_i to 2.5 V in the first nanosecond lies outside the windows
    data[data[:, 0] < 1e-9, 1] = 2.5
    np.savetxt(path, data, fmt="%.12e", header="time ck_i ck_q ck_ib ck_qb di dq supply", comments="")
    assert measure(read_wrdata(path))["swing_pct"] == pytest.approx(90, abs=0.1)


# failures

def test_drifting_phase_is_not_settled(tmp_path):
    time = np.arange(0, LENGTH + STEP / 2, STEP)
    path = clocks(tmp_path / "quad.dat", (0, 90, 180, 270))
    data = np.loadtxt(path, skiprows=1)
    # Q delayed by a further 0.5 deg a nanosecond
    lag = (90 + 0.5 * time * 1e9) / 360 / FREQUENCY
    data[:, 2] = square(time, FREQUENCY, lag)
    np.savetxt(path, data, fmt="%.12e", header="time ck_i ck_q ck_ib ck_qb di dq supply", comments="")
    with pytest.raises(MeasureError, match="not settled"):
        measure(read_wrdata(path))


@pytest.mark.parametrize("name, reason", [("quad_missing.dat", "no such file"),
                                          ("quad_garbled.txt", "not a number"),
                                          ("quad_no_column.txt", "no column 'ck_qb'"),
                                          ("empty.txt", "empty file")])
def test_bad_file_fails(name, reason):
    done = run_cli(CASES / name)
    assert done.returncode != 0
    assert reason in done.stderr
    assert "quad_error_deg" not in done.stdout


def test_too_few_edges_fails(tmp_path):
    done = run_cli(clocks(tmp_path / "quad.dat", (0, 90, 180, 270), length=3e-9))
    assert done.returncode != 0
    assert "rising edge" in done.stderr
    assert "quad_error_deg" not in done.stdout


def test_stopped_clock_fails(tmp_path):
    done = run_cli(clocks(tmp_path / "quad.dat", (0, 90, 180, 270), stop=8.5e-9))
    assert done.returncode != 0
    assert "stopped" in done.stderr
    assert "quad_error_deg" not in done.stdout
