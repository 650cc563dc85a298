import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from model_fit import (FitError, closed_loop_bandwidth, crossings, cycle_frequency, cycle_means, divide_ratio,
                       divider_delay,  # noqa: E402
                       fit_polynomial, fit_tuning, first_after, local_fit, phase_margin, ramp_capacitance,
                       read_table, response_error_pct, stage_delay, tuning_frequency, worst)

NDIV = 32
KVCO = 250e6
R1 = 5e3
C1 = 70e-12
C2 = 1.75e-12


def textbook_loop():
    """Icp that puts the crossover at the geometric mean of the zero and the pole."""
    ratio = 1 + C1 / C2
    zero = R1 * C1
    pole = R1 * C1 * C2 / (C1 + C2)
    omega = 1 / math.sqrt(zero * pole)
    icp = NDIV * omega ** 2 * (C1 + C2) / (KVCO * math.sqrt(ratio))
    margin = math.degrees(math.atan((ratio - 1) / (2 * math.sqrt(ratio))))
    return icp, omega / (2 * math.pi), margin


# phase margin

def test_margin_known_answer():
    icp, crossover, expected = textbook_loop()
    margin, found = phase_margin(icp, R1, C1, C2, 0.0, 0.0, KVCO, NDIV)
    assert expected == pytest.approx(72.25, abs=0.01)
    assert margin == pytest.approx(expected, abs=0.5)
    assert found == pytest.approx(crossover, rel=0.01)


def test_margin_catches_factor_of_two():
    icp, crossover, expected = textbook_loop()
    for scaled in (2 * icp, icp / 2):
        margin, found = phase_margin(scaled, R1, C1, C2, 0.0, 0.0, KVCO, NDIV)
        assert abs(margin - expected) > 0.5
        assert abs(found / crossover - 1) > 0.3


def test_margin_delay_costs_its_phase():
    icp, crossover, expected = textbook_loop()
    delay = 4e-9
    margin, found = phase_margin(icp, R1, C1, C2, 0.0, 0.0, KVCO, NDIV, delay)
    assert found == pytest.approx(crossover, rel=0.01)
    assert margin == pytest.approx(expected - 360 * crossover * delay, abs=0.5)


def test_margin_falls_with_third_pole():
    icp, _, expected = textbook_loop()
    margin, _ = phase_margin(icp, R1, C1, C2, 1.5e3, 1.2e-12, KVCO, NDIV)
    assert 0 < margin < expected - 1


# closed-loop bandwidth

def second_order_loop(damping, natural):
    """R1-C1 filter alone (C2 negligible), so G = (2 zeta wn s + wn^2)/s^2."""
    c1 = 100e-12
    omega = 2 * math.pi * natural
    r1 = 2 * damping / (omega * c1)
    icp = 100e-6
    kvco = omega ** 2 * c1 * NDIV / icp
    return dict(icp=icp, r1=r1, c1=c1, c2=1e-18, r3=0.0, c3=0.0, kvco=kvco, ndiv=NDIV)


def test_bandwidth_known_answer():
    # second-order type-2 loop, 3 dB at wn*sqrt(1 + 2z^2 + sqrt((1 + 2z^2)^2 + 1)), and unity gain
    # at wn*sqrt(2z^2 + sqrt(4z^4 + 1))
    damping = 1 / math.sqrt(2)
    loop = second_order_loop(damping, 1e6)
    squared = 1 + 2 * damping ** 2
    assert closed_loop_bandwidth(**loop) == pytest.approx(1e6 * math.sqrt(squared + math.sqrt(squared ** 2 + 1)),
                                                          rel=0.005)
    _, crossover = phase_margin(**loop)
    assert crossover == pytest.approx(1e6 * math.sqrt(2 * damping ** 2 + math.sqrt(4 * damping ** 4 + 1)),
                                      rel=0.005)


def test_bandwidth_catches_factor_of_two():
    loop = second_order_loop(1 / math.sqrt(2), 1e6)
    nominal = closed_loop_bandwidth(**loop)
    for scale in (2.0, 0.5):
        scaled = dict(loop, kvco=loop["kvco"] * scale)
        assert abs(closed_loop_bandwidth(**scaled) / nominal - 1) > 0.2


def test_bandwidth_above_crossover_with_peaking():
    icp, crossover, _ = textbook_loop()
    bandwidth = closed_loop_bandwidth(icp, R1, C1, C2, 0.0, 0.0, KVCO, NDIV)
    assert crossover < bandwidth < 3 * crossover


def test_bandwidth_refuses_a_loop_that_never_falls():
    loop = second_order_loop(1 / math.sqrt(2), 1e6)
    with pytest.raises(FitError, match="does not fall"):
        closed_loop_bandwidth(**loop, high=1e5)


@pytest.mark.parametrize("function", [phase_margin, closed_loop_bandwidth])
@pytest.mark.parametrize("name", ["icp", "r1", "c1", "kvco"])
def test_loop_figures_refuse_bad_values(function, name):
    values = dict(icp=400e-6, r1=R1, c1=C1, c2=C2, r3=1.5e3, c3=1e-12, kvco=KVCO, ndiv=NDIV)
    for bad in (0.0, -1.0, float("nan")):
        values[name] = bad
        with pytest.raises(FitError):
            function(**values)


# fits

def test_line_through_known_points():
    x = np.array([0.4, 0.6, 0.9, 1.1, 1.4])
    coefficients = fit_polynomial(x, 2.0 - 3.0 * x, 1)
    assert coefficients == pytest.approx([2.0, -3.0], abs=1e-9)


def test_fit_needs_enough_points():
    with pytest.raises(FitError):
        fit_polynomial([0.4, 0.4, 0.9], [1, 2, 3], 2)


def test_fit_refuses_garbled_points():
    with pytest.raises(FitError):
        fit_polynomial([0.1, 0.2, float("nan")], [1, 2, 3], 1)
    with pytest.raises(FitError):
        fit_polynomial([0.1, 0.2, 0.3], [1, 2], 1)


def test_tuning_fit_recovers_bands():
    vmid, fnorm = 0.9, 4e9
    control = np.linspace(0.3, 1.5, 40)
    truth = (0.84, 0.04, [-0.14, 0.02, 0.0, 0.0])
    bands = {code: (control, tuning_frequency(*truth[:2], truth[2], fnorm, vmid, code, control))
             for code in (0, 4, 7)}
    y0, yband, yv, error = fit_tuning(bands, fnorm, vmid)
    assert y0 == pytest.approx(0.84, abs=1e-9)
    assert yband == pytest.approx(0.04, abs=1e-9)
    assert yv[0] == pytest.approx(-0.14, abs=1e-9)
    assert error < 1.0
    assert tuning_frequency(y0, yband, yv, fnorm, vmid, 4, 0.9) == pytest.approx(fnorm / math.sqrt(1.0))


# waveform measurements

def test_cycle_frequency_of_a_sine():
    time = np.linspace(0, 5e-9, 5001)
    middle, frequency = cycle_frequency(time, np.sin(2 * np.pi * 4e9 * time + 0.3))
    assert frequency == pytest.approx(np.full(frequency.size, 4e9), rel=1e-4)


def test_cycle_frequency_needs_cycles():
    time = np.linspace(0, 0.3e-9, 301)
    with pytest.raises(FitError):
        cycle_frequency(time, np.sin(2 * np.pi * 4e9 * time))


def test_ramp_capacitance_removes_ripple():
    time = np.linspace(0, 40e-9, 400001)
    slope = 2e7
    control = 0.4 + slope * time
    current = 0.8e-12 * slope + 1e-3 * np.cos(2 * np.pi * 8e9 * time)
    edges = np.arange(0.2e-9, 39e-9, 0.25e-9)
    voltage, capacitance = ramp_capacitance(time, control, current, edges, 8)
    assert capacitance == pytest.approx(np.full(capacitance.size, 0.8e-12), rel=0.01)
    assert voltage[0] < voltage[-1]


def test_stage_delay_known_and_swapped():
    inputs = np.arange(10) * 1e-9
    outputs = inputs + 0.3e-9
    assert stage_delay(inputs, outputs) == pytest.approx(0.3e-9)
    assert stage_delay(outputs, inputs[1:]) == pytest.approx(0.7e-9)
    with pytest.raises(FitError):
        stage_delay(outputs[5:], inputs[:7], skip=0)


def test_first_after_both_directions():
    time = np.array([0, 1, 2, 3, 4, 5, 6.0])
    level = np.array([0, 0, 1, 1, 0, 0, 1.0])
    assert first_after(time, level, 0, True) == pytest.approx(1.5)
    assert first_after(time, level, 2, False) == pytest.approx(3.5)
    assert first_after(time, level, 2, True) == pytest.approx(5.5)
    with pytest.raises(FitError):
        first_after(time, level, 4, False)


def test_crossing_direction():
    time = np.array([0, 1, 2.0])
    value = np.array([1, -1, 1.0])
    assert crossings(time, value, 0, True) == pytest.approx([1.5])
    assert crossings(time, value, 0, False) == pytest.approx([0.5])


# worst case and comparison

def test_worst_in_both_orders():
    pairs = [("band 0 at 0.4 V", 61.0), ("band 7 at 1.4 V", 52.5)]
    assert worst(pairs) == (52.5, "band 7 at 1.4 V")
    assert worst(reversed(pairs)) == (52.5, "band 7 at 1.4 V")


def test_worst_refuses_missing_or_garbled():
    with pytest.raises(FitError):
        worst([])
    with pytest.raises(FitError):
        worst([("band 0", 55.0), ("band 7", float("nan"))])
    with pytest.raises(FitError):
        worst([("band 0", "55")])


def test_response_error_known_and_doubled():
    reference = np.array([0.0, 0.5, 1.0, 0.8, 0.6])
    assert response_error_pct(reference * 1.1, reference) == pytest.approx(10.0)
    assert response_error_pct(reference * 2, reference) == pytest.approx(100.0)
    assert response_error_pct(reference, reference * 2) == pytest.approx(50.0)


def test_response_error_refuses_bad_input():
    with pytest.raises(FitError):
        response_error_pct([1.0, 2.0], [1.0])
    with pytest.raises(FitError):
        response_error_pct([1.0, 2.0], [0.0, 0.0])
    with pytest.raises(FitError):
        response_error_pct([1.0, float("nan")], [1.0, 2.0])


def test_cycle_means_of_a_ramp():
    time = np.linspace(0, 100e-9, 1001)
    means = cycle_means(time, time * 1e9, 0, 8e-9, 10)
    assert means == pytest.approx(4 + 8 * np.arange(10), rel=1e-6)
    with pytest.raises(FitError):
        cycle_means(time, time, 0, 8e-9, 20)


# tables, divider delay, local fit

CASES = Path(__file__).resolve().parent / "cases"


def test_table_reads_any_scale(tmp_path):
    path = tmp_path / "pump.dat"
    path.write_text("v-sweep iup idn\n0.4 3.9e-04 4.0e-04\n0.9 3.96e-04 4.02e-04\n")
    table = read_table(path)
    assert table.scale == pytest.approx([0.4, 0.9])
    assert table.column("idn") == pytest.approx([4.0e-4, 4.02e-4])
    with pytest.raises(FitError):
        table.column("iout")


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "header_only.txt",
                                  "model_table_text.txt", "model_table_short_row.txt", "time_backwards.txt"])
def test_table_refuses_missing_or_garbled(name):
    with pytest.raises(FitError):
        read_table(CASES / name)


def test_divider_delay_whole_cycles():
    period, other = 250e-12, 250e-12 / 0.92
    for delay in (0.3e-9, 0.658e-9, 1.21e-9, 2.0e-9):
        assert divider_delay(delay % period, period, delay % other, other) == pytest.approx(delay)


def test_divider_delay_refuses_bad_residues():
    with pytest.raises(FitError):
        divider_delay(300e-12, 250e-12, 10e-12, 270e-12)
    with pytest.raises(FitError):
        divider_delay(100e-12, 250e-12, 100e-12, 250e-12)


def test_local_fit_slope_and_value():
    x = np.linspace(0.3, 1.5, 61)
    value, slope = local_fit(x, 4e9 + 300e6 * (x - 0.9) - 200e6 * (x - 0.9) ** 2, 1.1, 0.1)
    assert value == pytest.approx(4e9 + 60e6 - 8e6, rel=1e-9)
    assert slope == pytest.approx(300e6 - 80e6, rel=1e-6)
    with pytest.raises(FitError):
        local_fit(x, x, 3.0, 0.1)


def test_divide_ratio_leaves_out_the_start():
    frequency = 3.68e9
    edges = 1e-9 + np.array([0.0, 32.45, 64.45, 96.45]) / frequency
    assert divide_ratio(edges, frequency) == pytest.approx(32.0, abs=1e-9)
    assert divide_ratio(edges[::-1], frequency) == pytest.approx(32.0, abs=1e-9)


def test_divide_ratio_sees_a_halved_count():
    frequency = 4e9
    edges = np.arange(4) * 16 / frequency
    assert divide_ratio(edges, frequency) == pytest.approx(16.0)
    assert divide_ratio(edges * 2, frequency) == pytest.approx(32.0)


def test_divide_ratio_needs_three_edges():
    with pytest.raises(FitError):
        divide_ratio([0.0, 8e-9], 4e9)
