import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from bench_run import BenchError  # noqa: E402
from model_fit import crossings  # noqa: E402
from noise_edges import (DIVIDER_KICK_PERIODS, DIVIDER_LINKS, PERIOD, bias_sensitivity,  # noqa: E402
                         charge_time, coherent_weight, edge_shift, node_timing, phase_density, pulse_width,
                         read_run, schedule, split_spectrum, trace_chain, transition_windows, white_floor,
                         white_variance)

CAPACITANCE = 20e-15
SLEW = 1.8 / 60e-12
CHARGE = 1e-15


def ramp(time, edge, rising=True):
    shape = np.clip(SLEW * (time - edge) + 0.9, 0.0, 1.8)
    return shape if rising else 1.8 - shape


def shift_after_kick(rising, kick_time, near=None):
    time = np.linspace(0, 200e-12, 4001)
    reference = ramp(time, 100e-12, rising)
    kicked = reference + CHARGE / CAPACITANCE * (time >= kick_time)
    if near is None:
        near = crossings(time, reference, 0.9, rising)[0]
    return edge_shift(crossings(time, kicked, 0.9, rising), near)


@pytest.mark.parametrize("rising", [True, False])
def test_kick_on_a_ramp_moves_the_edge_by_charge_over_capacitance_and_slew(rising):
    expected = CHARGE / (CAPACITANCE * SLEW)
    # a charge that raises the node brings a rising edge earlier and a falling edge later
    assert shift_after_kick(rising, 80e-12) == pytest.approx(-expected if rising else expected, rel=0.01)


def test_kick_after_the_edge_leaves_it_in_place():
    assert abs(shift_after_kick(True, 130e-12)) < 1e-16


def test_edge_missing_near_the_expected_time_fails():
    with pytest.raises(BenchError):
        shift_after_kick(True, 80e-12, near=160e-12)


def test_white_variance_takes_half_the_one_sided_density():
    # 1 ps/fC over 50 ps of 1e-22 A^2/Hz: 1e6 x 1e-22 / 2 x 50e-12 = 2.5e-27 s^2
    times = np.linspace(0, 50e-12, 11)
    variance = white_variance(times, np.full(11, 1e3), np.full(11, 1e-22))
    assert variance / 2.5e-27 == pytest.approx(1.0, rel=1e-9)


def test_white_variance_sorts_its_samples():
    times = np.array([0.0, 10e-12, 20e-12, 30e-12])
    sensitivity = np.array([1e2, 2e2, 3e2, 4e2])
    white = np.full(4, 1e-22)
    order = [2, 0, 3, 1]
    assert white_variance(times[order], sensitivity[order], white) == pytest.approx(
        white_variance(times, sensitivity, white))


def test_pair_noise_cancels_in_common_mode_and_doubles_in_differential_mode():
    times = np.linspace(0, 40e-12, 9)
    h = np.full(9, 300.0)
    white = np.full(9, 2e-22)
    single = white_variance(times, h, white)
    assert white_variance(times, h, white, (-h, white, white)) == pytest.approx(0.0, abs=1e-40)
    assert white_variance(times, h, white, (-h, white, -white)) == pytest.approx(4 * single)
    assert white_variance(times, h, white, (-h, white, 0 * white)) == pytest.approx(2 * single)


def test_white_floor_of_100_fs_at_125_mhz():
    density = white_floor((100e-15) ** 2)
    # (2 pi 125 MHz x 100 fs)^2 spread over 62.5 MHz
    assert density == pytest.approx(9.8696044e-17, rel=1e-6)
    assert 10 * math.log10(density / 2) == pytest.approx(-163.07, abs=0.01)
    assert density * 62.5e6 == pytest.approx((2 * math.pi * 125e6 * 100e-15) ** 2)


def test_phase_density_interpolates_the_slow_part_on_log_scales():
    frequency = np.logspace(3, 8, 6)
    offsets = np.array([3e4, 2e5])
    density = phase_density(offsets, 0.0, frequency, 1e-30 / frequency)
    assert density == pytest.approx((2 * math.pi * 125e6) ** 2 * 1e-30 / offsets, rel=1e-9)


def test_phase_density_adds_the_white_floor():
    frequency = np.logspace(3, 8, 6)
    density = phase_density(np.array([1e5]), (100e-15) ** 2, frequency, np.zeros(6))
    assert density[0] == pytest.approx(white_floor((100e-15) ** 2), rel=1e-9)


def test_phase_density_takes_half_the_reference_rate_as_computed_on_a_grid():
    offsets = np.logspace(4, math.log10(62.5e6), 40)
    assert phase_density(offsets, 1e-26, np.logspace(3, 8, 6), np.zeros(6)).shape == offsets.shape


@pytest.mark.parametrize("offsets", [[0.0, 1e6], [1e6, 70e6], [-1e3], [100.0]])
def test_phase_density_refuses_offsets_outside_the_sampled_band(offsets):
    with pytest.raises(BenchError):
        phase_density(np.array(offsets), 1e-26, np.logspace(3, 8, 6), np.zeros(6))


def test_coherent_weight_sums_amplitudes():
    times = np.linspace(0, 10e-12, 11)
    weight = coherent_weight(times, np.full(11, 200.0), np.full(11, 4e-18))
    assert weight == pytest.approx(200.0 * 2e-9 * 10e-12)


def test_spectrum_splits_into_white_and_slow_parts():
    frequency = np.logspace(3, 10, 29)
    white, slow = split_spectrum(frequency, 3e-23 + 2e-17 / frequency)
    assert white == pytest.approx(3e-23, rel=1e-3)
    assert slow[0] == pytest.approx(2e-17 / 1e3, rel=1e-3)
    assert slow[-1] == 0.0


def test_spectrum_short_of_the_offsets_fails():
    frequency = np.logspace(5, 10, 21)
    with pytest.raises(BenchError):
        split_spectrum(frequency, np.full(21, 1e-22))


@pytest.mark.parametrize("bad", [np.nan, -1e-23])
def test_spectrum_with_a_bad_value_fails(bad):
    frequency = np.logspace(3, 10, 29)
    density = 3e-23 + 2e-17 / frequency
    density[5] = bad
    with pytest.raises(BenchError):
        split_spectrum(frequency, density)


def test_trace_follows_each_stage_back_to_the_edge_that_caused_the_next():
    time = np.linspace(0, 10e-9, 100001)
    clock = ramp(time % 2e-9, 0.5e-9) * (time % 2e-9 < 1e-9)
    divided = ramp(time % 4e-9, 0.6e-9) * (time % 4e-9 < 2e-9)
    waves = {"clock": clock, "divided": divided}
    levels = {"clock": 0.9, "divided": 0.9}
    traced = trace_chain(time, waves, levels, [("clock", "divided"), ("divided", None)], 8.6e-9)
    assert traced["divided"][0] == pytest.approx(8.6e-9, abs=1e-13)
    assert traced["divided"][1] is True
    assert traced["clock"][0] == pytest.approx(8.5e-9, abs=1e-13)
    assert traced["clock"][1] is True


def test_schedule_never_kicks_neighbouring_links_on_one_edge():
    windows = {link.name: (-20e-12, 10e-12) for link in DIVIDER_LINKS}
    kicks = schedule(DIVIDER_LINKS, windows, DIVIDER_KICK_PERIODS)
    groups = {link.name: link.group for link in DIVIDER_LINKS}
    by_edge = {}
    for kick in kicks:
        by_edge.setdefault((kick["period"], kick["slot"]), []).append(groups[kick["link"]])
    for kicked in by_edge.values():
        assert len(kicked) == len(set(kicked))
        assert all(abs(a - b) > 1 for a in kicked for b in kicked if a != b)
    for link in DIVIDER_LINKS:
        own = [kick for kick in kicks if kick["link"] == link.name]
        assert len(own) == link.kicks
        assert all(kick["slot"] % link.spacing == 0 for kick in own)
        if link.partner:
            assert sum(kick["side"] == "n" for kick in own) == len(own) // 2


def test_schedule_keeps_the_front_kicks_2_ns_apart():
    windows = {link.name: (-20e-12, 10e-12) for link in DIVIDER_LINKS}
    front = {link.name for link in DIVIDER_LINKS if link.group == 0}
    kicks = schedule(DIVIDER_LINKS, windows, DIVIDER_KICK_PERIODS)
    order = sorted((kick["period"] + 1) * 16 - kick["slot"] for kick in kicks if kick["link"] in front)
    assert len(order) == len(set(order))
    assert min(np.diff(order)) >= 4


def settling_bias(time, step_time, size):
    return 0.8 + size * (1 - np.exp(-np.maximum(time - step_time, 0) / 10e-9))


@pytest.mark.parametrize("gamma", [-0.3e-9, 0.5e-9])
def test_bias_step_gives_the_edge_shift_per_volt(gamma):
    time = np.linspace(0, 70e-9, 70001)
    end, step_time = 21.3e-9, 24.3e-9
    bias = settling_bias(time, step_time, 10e-3)
    edges = np.array([end + k * PERIOD for k in range(-2, 6)])
    edges = edges + gamma * (np.interp(edges, time, bias) - 0.8)
    found, spread = bias_sensitivity(time, edges, bias, end, step_time)
    assert found == pytest.approx(gamma, rel=1e-3)
    assert spread < 1e-3 * abs(gamma)


def test_bias_step_that_moves_nothing_fails():
    time = np.linspace(0, 70e-9, 70001)
    edges = np.array([21.3e-9 + k * PERIOD for k in range(0, 6)])
    with pytest.raises(BenchError):
        bias_sensitivity(time, edges, np.full(time.size, 0.8), 21.3e-9, 24.3e-9)


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(BenchError):
        read_run(SimpleNamespace(folder=tmp_path), "divider_kicked.dat")


@pytest.mark.parametrize("text", ["time ck fb\n0 0.1 0.2\n1e-12 0.1\n", "time ck fb\n0 0.1 0.2\n1e-12 0.1 x\n",
                                  "time ck fb\n", ""])
def test_garbled_run_file_fails(tmp_path, text):
    (tmp_path / "divider_kicked.dat").write_text(text)
    with pytest.raises(BenchError):
        read_run(SimpleNamespace(folder=tmp_path), "divider_kicked.dat")


# detector

def test_pulse_width_takes_the_next_end():
    assert pulse_width([1.0, 5.0], [0.5, 1.25, 5.5]) == pytest.approx([0.25, 0.5])
    with pytest.raises(BenchError):
        pulse_width([1.0, 5.0], [1.25])


def test_charge_time_is_the_up_source_on_time_less_the_down_source_on_time():
    # upb low from 0 to 340 ps, dn high from 150 to 340 ps
    base = charge_time([0.0], [340e-12], [150e-12], [340e-12])[0]
    assert base == pytest.approx(150e-12)
    # a later fb edge is the same as an earlier reference, and both end with the reset
    later = charge_time([0.0], [350e-12], [160e-12], [350e-12])[0]
    assert later - base == pytest.approx(10e-12)
    earlier_up_end = charge_time([0.0], [335e-12], [150e-12], [340e-12])[0]
    assert earlier_up_end - base == pytest.approx(-5e-12)
    earlier_dn_end = charge_time([0.0], [340e-12], [150e-12], [335e-12])[0]
    assert earlier_dn_end - base == pytest.approx(5e-12)


def test_transition_windows_cover_each_full_swing():
    time = np.linspace(0, 1e-9, 100001)
    wave = ramp(time, 300e-12) - ramp(time, 600e-12)
    windows = transition_windows(time, wave, 1.8, 0.0, 1e-9)
    rise = 300e-12 - 0.8 * 1.8 / SLEW / 2
    assert len(windows) == 2
    assert windows[0] == pytest.approx((rise - 10e-12, rise + 0.8 * 1.8 / SLEW + 5e-12), abs=0.1e-12)
    assert windows[1][0] == pytest.approx(windows[0][0] + 300e-12, abs=0.1e-12)
    assert transition_windows(time, 0.4 * wave, 1.8, 0.0, 1e-9) == []


def test_node_timing_adds_white_in_power_and_slow_in_amplitude_across_windows():
    grid = np.linspace(0, 10e-12, 11)
    frequency = np.array([1e4, 1e5])
    slow = np.column_stack([np.full(11, 4e-18), np.full(11, 1e-18)])
    noise = {0: (grid, np.full(11, 1e-22), slow), 1: (grid + 100e-12, np.full(11, 1e-22), slow)}
    same = {0: np.column_stack([grid, np.full(11, 1e3)]), 1: np.column_stack([grid + 100e-12, np.full(11, 1e3)])}
    opposite = {0: same[0], 1: np.column_stack([grid + 100e-12, np.full(11, -1e3)])}
    variance, timing = node_timing(same, noise, frequency)
    assert variance == pytest.approx(2 * white_variance(grid, np.full(11, 1e3), np.full(11, 1e-22)))
    single = coherent_weight(grid, np.full(11, 1e3), np.full(11, 4e-18))
    assert timing[0] == pytest.approx((2 * single) ** 2)
    assert timing[1] == pytest.approx((2 * single / 2) ** 2)
    variance_opposite, timing_opposite = node_timing(opposite, noise, frequency)
    assert variance_opposite == pytest.approx(variance)
    assert timing_opposite == pytest.approx([0.0, 0.0], abs=1e-60)
