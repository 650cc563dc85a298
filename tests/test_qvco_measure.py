import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

from qvco_measure import MeasureError, load_curves, measure_pushing, measure_starts, measure_tuning  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
MIDDLE = VDD / 2
STEP = 5e-12
KVCO = 250e6
BAND_STEP = 80e6
TOP_CENTRE = 4.28e9
START_NAMES = ["i_plus", "i_minus", "q_plus", "q_minus", "lead_full", "rest_unequal"]


# synthetic waveforms

def write_columns(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[n] for n in names]), fmt="%.12e",
               header=" ".join(names), comments="")
    return path


def linear_band(band, shift=0.0, curvature=0.0):
    centre = TOP_CENTRE - band * BAND_STEP - shift
    return lambda v: centre + KVCO * (v - MIDDLE) + curvature * (v - MIDDLE) ** 2


def ramp_file(path, band, frequency, capacitance=None, flat=1.5e-9, ramp=10e-9):
    """Tank signal whose frequency follows vctrl, which sits at 0.35 V and then ramps to vdd - 0.35 V."""
    time = np.arange(0, flat + ramp + STEP / 2, STEP)
    rate = (VDD - 0.7) / ramp
    vctrl = 0.35 + rate * np.clip(time - flat, 0, ramp)
    instant = frequency(vctrl)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(STEP * (instant[1:] + instant[:-1]) / 2)])
    if capacitance is None:
        capacitance = lambda v: (0.93e-12 - 0.02e-12 * band) - 0.6e-12 * (v - 0.4)  # noqa: E731
    slope = np.where((time > flat) & (time < flat + ramp), rate, 0.0)
    # the varactors pull current at twice the tank frequency, far above the charging current
    current = capacitance(vctrl) * slope + 30e-6 * np.sin(2 * phase)
    return write_columns(path, {"time": time, "di": 0.4 * np.sin(phase), "vctrl": vctrl,
                                "ictrl": current, "supply": np.full(time.size, VDD),
                                "band": np.full(time.size, float(band))})


def ramp_set(folder, bands):
    return [ramp_file(folder / f"ramp_b{b}.dat", b, f) for b, f in enumerate(bands)]


def start_file(path, lag, band=4, frequency=3.96e9, end=9e-9, decay=None):
    """I and Q tank signals with Q lagging I by lag degrees (a function of time or a number)."""
    time = np.arange(0, end + STEP / 2, STEP)
    lag = np.broadcast_to(lag(time) if callable(lag) else lag, time.shape)
    amplitude = 0.4 * (np.exp(-time / decay) if decay else 1.0)
    phase = 2 * np.pi * frequency * time
    return write_columns(path, {"time": time, "di": amplitude * np.sin(phase),
                                "dq": amplitude * np.sin(phase - np.radians(lag)),
                                "band": np.full(time.size, float(band))})


def start_set(folder, lags, band=4):
    return [start_file(folder / f"start_{name}.dat", lag, band)
            for name, lag in zip(START_NAMES, lags)]


def push_file(path, supply, frequency, band=4, end=5e-9, early=None):
    """I tank signal at one supply, at another frequency for the first 2 ns when early is given."""
    time = np.arange(0, end + STEP / 2, STEP)
    instant = np.where(time < 2e-9, early or frequency, frequency)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(STEP * (instant[1:] + instant[:-1]) / 2)])
    return write_columns(path, {"time": time, "di": 0.4 * np.sin(phase), "supply": np.full(time.size, supply),
                                "band": np.full(time.size, float(band))})


def push_pair(folder, low, high, band=4):
    """Runs at vdd - 25 mV and vdd + 25 mV, each given as (supply offset, frequency)."""
    return [push_file(folder / f"push_{name}.dat", VDD + offset, frequency, band)
            for name, (offset, frequency) in (("minus", low), ("plus", high))]


def run_cli(ramps, starts, pushing=None):
    extra = ["--pushing", *map(str, pushing)] if pushing else []
    return subprocess.run([sys.executable, str(SCRIPTS / "qvco_measure.py"), "--ramps", *map(str, ramps),
                           "--starts", *map(str, starts), *extra], capture_output=True, text=True)


def parse(stdout):
    results = {}
    for line in stdout.strip().splitlines():
        name, value = line.split(" = ")
        results[name] = float(value)
    return results


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nominal")
    ramps = ramp_set(folder, [linear_band(b) for b in range(8)])
    starts = start_set(folder, [93.0] * 6)
    pushing = push_pair(folder, (-0.025, 3.964e9), (0.025, 3.956e9))
    result = run_cli(ramps, starts, pushing)
    assert result.returncode == 0, result.stderr
    return parse(result.stdout)


# tuning

def test_coverage_of_overlapping_bands(nominal):
    assert nominal["f_high_ghz"] == pytest.approx(4.405, abs=0.001)
    assert nominal["f_low_ghz"] == pytest.approx(3.595, abs=0.001)
    assert nominal["band_b0_high_ghz"] == pytest.approx(4.405, abs=0.001)
    assert nominal["band_b7_low_ghz"] == pytest.approx(3.595, abs=0.001)


def test_overlap_and_reach(nominal):
    assert nominal["overlap_mhz"] == pytest.approx(170, abs=1)
    assert nominal["reach_mhz"] == pytest.approx(125, abs=1)


def test_kvco_at_middle_and_at_target(nominal):
    for band in range(8):
        assert nominal[f"kvco_b{band}_mhz_per_v"] == pytest.approx(250, rel=0.02)
    reaching = sorted(int(k[len("kvco_4g_b"):].split("_")[0]) for k in nominal if k.startswith("kvco_4g_b"))
    assert reaching == [2, 3, 4, 5]
    assert nominal["kvco_4g_b3_mhz_per_v"] == pytest.approx(250, rel=0.02)


def test_control_capacitance_of_start_band(nominal):
    assert nominal["start_band"] == 4
    # band 4 carries 0.85 pF at 0.4 V in the synthetic set, falling by 0.6 pF/V
    assert nominal["cv_0p4_pf"] == pytest.approx(0.85, abs=0.01)
    assert nominal["cv_0p6_pf"] == pytest.approx(0.73, abs=0.01)
    assert nominal["cv_1p4_pf"] == pytest.approx(0.25, abs=0.01)


def test_gap_gives_negative_overlap(tmp_path):
    bands = [linear_band(b, shift=200e6 if b >= 3 else 0.0) for b in range(8)]
    values = measure_tuning(load_curves(ramp_set(tmp_path, bands)))
    assert values["overlap_mhz"] == pytest.approx(-30, abs=1)
    assert values["f_low_ghz"] == pytest.approx(3.995, abs=0.001)
    assert values["f_high_ghz"] == pytest.approx(4.405, abs=0.001)


@pytest.mark.parametrize("first, second", [(200e6, 220e6), (220e6, 200e6)])
def test_worst_overlap_in_either_pair(tmp_path, first, second):
    shifts = [0, 0, 0, first, first, first, first + second, first + second]
    bands = [linear_band(b, shift=s) for b, s in enumerate(shifts)]
    values = measure_tuning(load_curves(ramp_set(tmp_path, bands)))
    assert values["overlap_mhz"] == pytest.approx(-50, abs=1)


def test_target_in_a_gap(tmp_path, capsys):
    shifts = [0, 0, 250e6, 250e6, 250e6, 250e6, 250e6, 250e6]
    bands = [linear_band(b, shift=s) for b, s in enumerate(shifts)]
    values = measure_tuning(load_curves(ramp_set(tmp_path, bands)))
    assert values["f_low_ghz"] == pytest.approx(4.0)
    assert values["f_high_ghz"] == pytest.approx(4.0)
    assert "lies in no band" in capsys.readouterr().err


@pytest.mark.parametrize("curvature, low, high", [(140e6, -90, 160), (-140e6, -160, 90)])
def test_reach_on_each_side(tmp_path, curvature, low, high):
    bands = [linear_band(b, curvature=curvature if b == 3 else 0.0) for b in range(8)]
    values = measure_tuning(load_curves(ramp_set(tmp_path, bands)))
    centre = (TOP_CENTRE - 3 * BAND_STEP) / 1e9
    assert values["band_b3_low_ghz"] == pytest.approx(centre + low / 1e3, abs=0.001)
    assert values["band_b3_high_ghz"] == pytest.approx(centre + high / 1e3, abs=0.001)
    assert values["reach_mhz"] == pytest.approx(90, abs=1)


@pytest.mark.parametrize("curvatures", [(140e6, -100e6), (100e6, -140e6)])
def test_worst_reach_in_either_band(tmp_path, curvatures):
    bent = {1: curvatures[0], 6: curvatures[1]}
    bands = [linear_band(b, curvature=bent.get(b, 0.0)) for b in range(8)]
    values = measure_tuning(load_curves(ramp_set(tmp_path, bands)))
    assert values["reach_mhz"] == pytest.approx(90, abs=1)


def test_kvco_follows_the_curve(tmp_path):
    bands = [linear_band(b, curvature=200e6 if b == 4 else 0.0) for b in range(8)]
    values = measure_tuning(load_curves(ramp_set(tmp_path, bands)))
    assert values["kvco_b4_mhz_per_v"] == pytest.approx(250, rel=0.02)
    # band 4 reaches 4.0 GHz 40 MHz above its centre, where 250 + 400 (v - 0.9) MHz/V holds
    point = MIDDLE + (-KVCO + np.sqrt(KVCO ** 2 + 4 * 200e6 * 40e6)) / (2 * 200e6)
    assert values["kvco_4g_b4_mhz_per_v"] == pytest.approx(250 + 400 * (point - MIDDLE), rel=0.02)


# quadrature sense

def test_lagging_starts_are_right(tmp_path):
    values, wrong = measure_starts(start_set(tmp_path, [93.0] * 6))
    assert values["wrong_sense_starts"] == 0
    assert wrong == []
    assert values["iq_error_deg"] == pytest.approx(3.0, abs=0.1)
    assert values["lag_q_minus_deg"] == pytest.approx(93.0, abs=0.1)


@pytest.mark.parametrize("lag, error", [(86.0, 4.0), (97.5, 7.5)])
def test_iq_error_either_side(tmp_path, lag, error):
    values, _ = measure_starts(start_set(tmp_path, [lag] + [90.0] * 5))
    assert values["iq_error_deg"] == pytest.approx(error, abs=0.1)


def test_leading_start_is_wrong(tmp_path):
    values, wrong = measure_starts(start_set(tmp_path, [92.0, 92.0, 92.0, -88.0, 92.0, 92.0]))
    assert values["wrong_sense_starts"] == 1
    assert wrong == ["q_minus"]
    assert values["lag_q_minus_deg"] == pytest.approx(-88.0, abs=0.1)


def test_turning_start_judged_at_its_end(tmp_path):
    files = start_set(tmp_path, [92.0] * 5)
    turning = lambda t: np.minimum(-90.0 + 175.0 * t / 7e-9, 85.0)  # noqa: E731
    files.append(start_file(tmp_path / "start_lead_small.dat", turning))
    values, _ = measure_starts(files)
    assert values["wrong_sense_starts"] == 0
    assert values["lag_lead_small_deg"] == pytest.approx(85, abs=0.5)

    files[-1] = start_file(tmp_path / "start_lead_small.dat", lambda t: -turning(t))
    values, _ = measure_starts(files)
    assert values["wrong_sense_starts"] == 1


def test_dying_start_is_wrong(tmp_path):
    files = start_set(tmp_path, [92.0] * 5)
    files.append(start_file(tmp_path / "start_rest_unequal.dat", 92.0, decay=1e-9))
    values, wrong = measure_starts(files)
    assert wrong == ["rest_unequal"]
    assert "lag_rest_unequal_deg" not in values


def test_too_few_starts(tmp_path):
    with pytest.raises(MeasureError, match="need at least 6"):
        measure_starts(start_set(tmp_path, [92.0] * 5))


def test_starts_on_different_bands(tmp_path):
    files = start_set(tmp_path, [92.0] * 5)
    files.append(start_file(tmp_path / "start_rest_unequal.dat", 92.0, band=5))
    with pytest.raises(MeasureError, match="different bands"):
        measure_starts(files)


def test_designed_start_missing(tmp_path):
    files = start_set(tmp_path, [92.0] * 6)[1:]
    files.append(start_file(tmp_path / "start_in_phase.dat", 92.0))
    with pytest.raises(MeasureError, match="no start-up run named 'i_plus'"):
        measure_starts(files)


# supply pushing

def test_pushing_printed(nominal):
    assert nominal["pushing_mhz_per_v"] == pytest.approx(-160, abs=1)


@pytest.mark.parametrize("low, high, expected", [
    ((-0.025, 4.004e9), (0.025, 3.996e9), -160),
    ((-0.025, 3.996e9), (0.025, 4.004e9), 160),
    ((-0.025, 4.000e9), (0.025, 4.0035e9), 70),
])
@pytest.mark.parametrize("order", [1, -1])
def test_pushing_sign_and_size(tmp_path, low, high, expected, order):
    values, band = measure_pushing(push_pair(tmp_path, low, high)[::order])
    assert values["pushing_mhz_per_v"] == pytest.approx(expected, abs=1)
    assert band == 4


def test_pushing_skips_the_start(tmp_path):
    files = [push_file(tmp_path / "push_minus.dat", VDD - 0.025, 4.004e9, early=3.5e9),
             push_file(tmp_path / "push_plus.dat", VDD + 0.025, 3.996e9, early=4.5e9)]
    values, _ = measure_pushing(files)
    assert values["pushing_mhz_per_v"] == pytest.approx(-160, abs=1)


def test_pushing_needs_two_supplies(tmp_path):
    with pytest.raises(MeasureError, match="need two"):
        measure_pushing(push_pair(tmp_path, (-0.025, 4.004e9), (0.025, 3.996e9))[:1])
    with pytest.raises(MeasureError, match="span 0.00 mV"):
        measure_pushing(push_pair(tmp_path, (0.025, 4.004e9), (0.025, 3.996e9)))


def test_pushing_on_different_bands(tmp_path):
    files = [push_file(tmp_path / "push_minus.dat", VDD - 0.025, 4.004e9, band=4),
             push_file(tmp_path / "push_plus.dat", VDD + 0.025, 3.996e9, band=5)]
    with pytest.raises(MeasureError, match="different bands"):
        measure_pushing(files)


def test_pushing_run_too_short(tmp_path):
    files = [push_file(tmp_path / "push_minus.dat", VDD - 0.025, 4.004e9, end=3e-9),
             push_file(tmp_path / "push_plus.dat", VDD + 0.025, 3.996e9)]
    with pytest.raises(MeasureError, match="need 8"):
        measure_pushing(files)


# bad inputs

@pytest.fixture(scope="module")
def good_starts(tmp_path_factory):
    return start_set(tmp_path_factory.mktemp("starts"), [92.0] * 6)


@pytest.mark.parametrize("case, message", [
    ("qvco_empty.txt", "empty file"),
    ("qvco_garbled.txt", "not a number"),
    ("qvco_no_band.txt", "no column 'band'"),
])
def test_bad_ramp_file_fails(tmp_path, good_starts, case, message):
    ramps = ramp_set(tmp_path, [linear_band(b) for b in range(7)]) + [CASES / case]
    result = run_cli(ramps, good_starts)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_missing_ramp_file_fails(tmp_path, good_starts):
    ramps = ramp_set(tmp_path, [linear_band(b) for b in range(7)]) + [tmp_path / "ramp_b7.dat"]
    result = run_cli(ramps, good_starts)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_missing_band_fails(tmp_path, good_starts):
    ramps = ramp_set(tmp_path, [linear_band(b) for b in range(7)])
    result = run_cli(ramps, good_starts)
    assert result.returncode != 0
    assert "no ramp for band(s) 7" in result.stderr


def test_bad_start_file_fails(tmp_path):
    ramps = ramp_set(tmp_path, [linear_band(b) for b in range(8)])
    starts = start_set(tmp_path, [92.0] * 5) + [CASES / "qvco_garbled.txt"]
    result = run_cli(ramps, starts)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_short_ramp_fails(tmp_path, good_starts):
    ramps = ramp_set(tmp_path, [linear_band(b) for b in range(7)])
    ramps.append(ramp_file(tmp_path / "ramp_b7.dat", 7, linear_band(7), ramp=5e-9, flat=1e-9))
    # cut the ramp at 1.2 V by dropping the rows after it
    lines = ramps[-1].read_text().splitlines()
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[2]) <= 1.2]
    ramps[-1].write_text("\n".join(kept) + "\n")
    result = run_cli(ramps, good_starts)
    assert result.returncode != 0
    assert "window is 0.400 to 1.400 V" in result.stderr


def test_dead_band_fails(tmp_path, good_starts):
    ramps = ramp_set(tmp_path, [linear_band(b) for b in range(7)])
    ramps.append(ramp_file(tmp_path / "ramp_b7.dat", 7, linear_band(7)))
    lines = ramps[-1].read_text().splitlines()
    flat = [" ".join(["0.0" if k == 1 else f for k, f in enumerate(line.split())]) for line in lines[1:]]
    ramps[-1].write_text("\n".join([lines[0]] + flat) + "\n")
    result = run_cli(ramps, good_starts)
    assert result.returncode != 0
    assert "tank cycle edge" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("qvco_empty.txt", "empty file"),
    ("qvco_garbled.txt", "not a number"),
    ("qvco_no_band.txt", "no column 'band'"),
])
def test_bad_pushing_file_fails(tmp_path, good_starts, case, message):
    ramps = ramp_set(tmp_path, [linear_band(b) for b in range(8)])
    pushing = push_pair(tmp_path, (-0.025, 4.004e9), (0.025, 3.996e9))[:1] + [CASES / case]
    result = run_cli(ramps, good_starts, pushing)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_missing_pushing_file_fails(tmp_path, good_starts):
    ramps = ramp_set(tmp_path, [linear_band(b) for b in range(8)])
    pushing = [push_file(tmp_path / "push_minus.dat", VDD - 0.025, 4.004e9), tmp_path / "push_plus.dat"]
    result = run_cli(ramps, good_starts, pushing)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_pushing_off_the_start_band_fails(tmp_path, good_starts):
    ramps = ramp_set(tmp_path, [linear_band(b) for b in range(8)])
    pushing = push_pair(tmp_path, (-0.025, 4.004e9), (0.025, 3.996e9), band=3)
    result = run_cli(ramps, good_starts, pushing)
    assert result.returncode != 0
    assert "pushing runs on band 3, start-up runs on band 4" in result.stderr
