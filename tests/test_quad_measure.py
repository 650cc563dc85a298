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
SUPPLY_STEP = 0.01
SUPPLY_EDGE = 20e-12


# synthetic waveforms

def square(time, frequency, delay, edge=EDGE, duty=0.5):
    """Clock from 0 to vdd with linear edges, rising at delay plus whole periods and above vdd/2
    for the given share of each period."""
    fraction = ((time - delay) * frequency) % 1.0
    rise = edge * frequency
    level = np.where(fraction < rise, fraction / rise,
                     np.where(fraction < duty, 1.0,
                              np.where(fraction < duty + rise, 1.0 - (fraction - duty) / rise, 0.0)))
    return VDD * level


def clocks(path, phases, tank=(0.0, 90.0), frequency=FREQUENCY, length=LENGTH, stop=None, swings=(1, 1, 1, 1),
           step=SUPPLY_STEP, after=None, shifts=(0, 0, 0, 0), tank_offset=0.0, duties=(0.5, 0.5, 0.5, 0.5)):
    """Outputs rising at the given phases (deg) of i, q, ib and qb, tanks at the given phases of i and q.

    Each output spans the given share of the local supply, centred on half of it. The supply
    steps by step at length, over SUPPLY_EDGE, and the run goes on for after (8 cycles unless
    given). Across the step each output's delay grows by its shift (s), and di and dq move by
    tank_offset (V). Each output is above half the supply for its share of duties. With stop set,
    ck_qb is held low from that time on.
    """
    if after is None:
        after = 8 / frequency
    time = np.arange(0, length + after + STEP / 2, STEP)
    ramp = np.clip((time - length) / SUPPLY_EDGE, 0.0, 1.0)
    level = VDD + step * ramp
    columns = {"time": time}
    for name, phase, swing, shift, duty in zip(("ck_i", "ck_q", "ck_ib", "ck_qb"), phases, swings, shifts, duties):
        delay = phase / 360 / frequency + shift * ramp
        wave = (VDD / 2 + swing * (square(time, frequency, delay, duty=duty) - VDD / 2)) * level / VDD
        if stop is not None and name == "ck_qb":
            wave = np.where(time < stop, wave, 0.0)
        columns[name] = wave
    omega = 2 * np.pi * frequency
    columns["di"] = 0.4 * np.sin(omega * time - np.radians(tank[0])) + tank_offset * ramp
    columns["dq"] = 0.4 * np.sin(omega * time - np.radians(tank[1])) + tank_offset * ramp
    columns["supply"] = level
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[n] for n in names]), fmt="%.12e",
               header=" ".join(names), comments="")
    return path


def rewrite(path, column, values):
    """The file with one column replaced by values(time, old column)."""
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(path, skiprows=1)
    index = names.index(column)
    data[:, index] = values(data[:, 0], data[:, index])
    np.savetxt(path, data, fmt="%.12e", header=" ".join(names), comments="")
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


def test_duty_of_each_output(tmp_path):
    # unequal duties on each output, so a swapped edge (100 - d), a halved or doubled
    # figure, or two outputs swapped all miss
    path = clocks(tmp_path / "quad.dat", (0, 90, 180, 270), duties=(0.40, 0.45, 0.56, 0.62))
    results = measure(read_wrdata(path))
    assert results["duty_i_pct"] == pytest.approx(40, abs=0.1)
    assert results["duty_q_pct"] == pytest.approx(45, abs=0.1)
    assert results["duty_ib_pct"] == pytest.approx(56, abs=0.1)
    assert results["duty_qb_pct"] == pytest.approx(62, abs=0.1)


def test_duty_in_both_orders(tmp_path):
    first = measure(read_wrdata(clocks(tmp_path / "a.dat", (0, 90, 180, 270), duties=(0.62, 0.5, 0.5, 0.40))))
    second = measure(read_wrdata(clocks(tmp_path / "b.dat", (0, 90, 180, 270), duties=(0.40, 0.5, 0.5, 0.62))))
    assert first["duty_i_pct"] == pytest.approx(62, abs=0.1)
    assert first["duty_qb_pct"] == pytest.approx(40, abs=0.1)
    assert second["duty_i_pct"] == pytest.approx(40, abs=0.1)
    assert second["duty_qb_pct"] == pytest.approx(62, abs=0.1)


def test_duty_at_mid_supply_of_a_short_swing(tmp_path):
    # 60 % of vdd centred on vdd/2 with 30 ps edges still crosses vdd/2 at the middle of each edge
    path = clocks(tmp_path / "quad.dat", (0, 90, 180, 270), swings=(0.6, 1, 1, 1), duties=(0.40, 0.5, 0.5, 0.5))
    assert measure(read_wrdata(path))["duty_i_pct"] == pytest.approx(40, abs=0.1)


def test_duty_window_ends_before_the_step(tmp_path):
    # ck_q changes to 30 % once the supply has stepped, which the window must not see
    path = clocks(tmp_path / "quad.dat", (0, 90, 180, 270), duties=(0.5, 0.45, 0.5, 0.5))
    rewrite(path, "ck_q", lambda time, value: np.where(time > LENGTH + 1e-9,
                                                        square(time, FREQUENCY, 90 / 360 / FREQUENCY, duty=0.3)
                                                        * (VDD + SUPPLY_STEP) / VDD, value))
    assert measure(read_wrdata(path))["duty_q_pct"] == pytest.approx(45, abs=0.1)


def test_cli_prints_duties(tmp_path):
    done = run_cli(clocks(tmp_path / "quad.dat", (0, 90, 180, 270), duties=(0.47, 0.49, 0.44, 0.51)))
    assert done.returncode == 0, done.stderr
    results = parse(done.stdout)
    assert results["duty_i_pct"] == pytest.approx(47, abs=0.1)
    assert results["duty_q_pct"] == pytest.approx(49, abs=0.1)
    assert results["duty_ib_pct"] == pytest.approx(44, abs=0.1)
    assert results["duty_qb_pct"] == pytest.approx(51, abs=0.1)


def test_supply_step_gives_known_delay_changes(tmp_path):
    path = clocks(tmp_path / "quad.dat", (3, 95, 181, 272), shifts=(-3e-12, -5e-12, -2e-12, -4e-12))
    results = measure(read_wrdata(path))
    assert results["supply_step_mv"] == pytest.approx(10, abs=1e-6)
    assert results["supply_ps_per_mv_i"] == pytest.approx(-0.3, abs=0.005)
    assert results["supply_ps_per_mv_q"] == pytest.approx(-0.5, abs=0.005)
    assert results["supply_ps_per_mv_ib"] == pytest.approx(-0.2, abs=0.005)
    assert results["supply_ps_per_mv_qb"] == pytest.approx(-0.4, abs=0.005)
    assert results["supply_ps_per_mv"] == pytest.approx(-0.5, abs=0.005)

    # half an edge plus each output's lag behind its tank crossing
    period_ps = 1e12 / FREQUENCY
    for name, lag in zip(("i", "q", "ib", "qb"), (3, 5, 1, 2)):
        assert results[f"delay_{name}_ps"] == pytest.approx(EDGE * 1e12 / 2 + lag / 360 * period_ps, abs=0.01)


def test_step_leaves_the_phases_alone(tmp_path):
    plain = measure(read_wrdata(clocks(tmp_path / "plain.dat", (0, 93, 181, 268))))
    shifted = measure(read_wrdata(clocks(tmp_path / "shifted.dat", (0, 93, 181, 268),
                                         shifts=(10e-12, -10e-12, 5e-12, 0))))
    assert shifted["quad_error_deg"] == pytest.approx(plain["quad_error_deg"], abs=1e-9)
    assert shifted["swing_pct"] == pytest.approx(plain["swing_pct"], abs=1e-9)
    assert shifted["supply_ps_per_mv_i"] == pytest.approx(1, abs=0.005)


def test_step_down_keeps_the_sign(tmp_path):
    path = clocks(tmp_path / "quad.dat", (0, 90, 180, 270), step=-0.01, shifts=(3e-12, 3e-12, 3e-12, 3e-12))
    results = measure(read_wrdata(path))
    assert results["supply_step_mv"] == pytest.approx(-10, abs=1e-6)
    assert results["supply_ps_per_mv"] == pytest.approx(-0.3, abs=0.005)


def test_tank_crossings_of_each_sense(tmp_path):
    # an offset on di and dq moves their rising crossings earlier and their falling ones later
    offset = 0.02
    moved_ps = np.arcsin(offset / 0.4) / (2 * np.pi * FREQUENCY) * 1e12
    results = measure(read_wrdata(clocks(tmp_path / "quad.dat", (0, 90, 180, 270), tank_offset=offset)))
    assert results["supply_ps_per_mv_i"] == pytest.approx(moved_ps / 10, abs=0.005)
    assert results["supply_ps_per_mv_q"] == pytest.approx(moved_ps / 10, abs=0.005)
    assert results["supply_ps_per_mv_ib"] == pytest.approx(-moved_ps / 10, abs=0.005)
    assert results["supply_ps_per_mv_qb"] == pytest.approx(-moved_ps / 10, abs=0.005)


def test_threshold_follows_the_supply(tmp_path):
    # outputs that swing to the new supply without moving; a threshold held at the old
    # vdd/2 would read about 0.008 ps/mV
    results = measure(read_wrdata(clocks(tmp_path / "quad.dat", (0, 90, 180, 270))))
    for name in ("i", "q", "ib", "qb"):
        assert abs(results[f"supply_ps_per_mv_{name}"]) < 1e-3


@pytest.mark.parametrize("shifts, worst", [((-5, 3, -1, 2), -0.5),
                                           ((2, -1, 3, -5), -0.5),
                                           ((5, -3, 1, -2), 0.5),
                                           ((-2, 1, -3, 5), 0.5)])
def test_supply_worst_in_both_orders(tmp_path, shifts, worst):
    path = clocks(tmp_path / "quad.dat", (0, 90, 180, 270), shifts=tuple(1e-12 * shift for shift in shifts))
    assert measure(read_wrdata(path))["supply_ps_per_mv"] == pytest.approx(worst, abs=0.005)


def test_cli_prints_supply_figures(tmp_path):
    done = run_cli(clocks(tmp_path / "quad.dat", (0, 90, 180, 270), shifts=(-2e-12, -4e-12, -3e-12, -1e-12)))
    assert done.returncode == 0, done.stderr
    results = parse(done.stdout)
    assert results["supply_ps_per_mv_q"] == pytest.approx(-0.4, abs=0.005)
    assert results["supply_ps_per_mv"] == pytest.approx(-0.4, abs=0.005)


# failures

def test_drifting_phase_is_not_settled(tmp_path):
    path = clocks(tmp_path / "quad.dat", (0, 90, 180, 270))
    data = np.loadtxt(path, skiprows=1)
    time = data[:, 0]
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
    assert "duty_" not in done.stdout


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


def test_glitch_in_a_cycle_fails(tmp_path):
    # ck_ib dips to ground for 20 ps in its high phase, a second falling edge in that cycle
    path = clocks(tmp_path / "quad.dat", (0, 90, 180, 270))
    period = 1 / FREQUENCY
    dip = 35.8 * period
    rewrite(path, "ck_ib", lambda time, value: np.where((time > dip) & (time < dip + 20e-12), 0.0, value))
    done = run_cli(path)
    assert done.returncode != 0
    assert "duty_" not in done.stdout


def test_output_stuck_high_in_the_window_fails(tmp_path):
    # ck_q held high for one cycle: one rising edge goes and the cycle reads as missing
    path = clocks(tmp_path / "quad.dat", (0, 90, 180, 270))
    period = 1 / FREQUENCY
    start = 33.35 * period
    rewrite(path, "ck_q", lambda time, value: np.where((time > start) & (time < start + period), VDD, value))
    done = run_cli(path)
    assert done.returncode != 0
    assert "ck_q" in done.stderr
    assert "duty_" not in done.stdout


def assert_fails(path, reason):
    done = run_cli(path)
    assert done.returncode != 0
    assert reason in done.stderr
    assert "supply_ps_per_mv" not in done.stdout


def test_no_supply_step_fails(tmp_path):
    assert_fails(clocks(tmp_path / "quad.dat", (0, 90, 180, 270), step=0.0), "no supply step")


def test_step_too_late_fails(tmp_path):
    assert_fails(clocks(tmp_path / "quad.dat", (0, 90, 180, 270), after=0.6e-9), "after the supply step")


def test_supply_glitch_fails(tmp_path):
    path = clocks(tmp_path / "quad.dat", (0, 90, 180, 270))
    rewrite(path, "supply", lambda time, supply: np.where((time > 5e-9) & (time < 5.1e-9), supply - 0.01, supply))
    assert_fails(path, "not a single step")


def test_supply_in_two_steps_fails(tmp_path):
    path = clocks(tmp_path / "quad.dat", (0, 90, 180, 270), step=0.005)
    rewrite(path, "supply", lambda time, supply: np.where(time > 6e-9, supply + 0.005, supply))
    assert_fails(path, "to step")


def test_missing_edge_after_the_step_fails(tmp_path):
    path = clocks(tmp_path / "quad.dat", (0, 90, 180, 270))
    rewrite(path, "ck_i", lambda time, value: np.where((time > 10.9e-9) & (time < 11.2e-9), 0.0, value))
    assert_fails(path, "an edge is missing")


def test_missing_supply_column_fails(tmp_path):
    path = clocks(tmp_path / "quad.dat", (0, 90, 180, 270))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    assert_fails(path, "no column 'supply'")
