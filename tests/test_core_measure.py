import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

from core_measure import coverage_margin, measure_core  # noqa: E402
from qvco_measure import load_curves  # noqa: E402
from test_qvco_measure import CASES, linear_band, ramp_set  # noqa: E402


def run_cli(ramps):
    return subprocess.run([sys.executable, str(SCRIPTS / "core_measure.py"), *map(str, ramps)],
                          capture_output=True, text=True)


def parse(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.strip().splitlines())}


# the synthetic bands cover 3.595 to 4.405 GHz, each 250 MHz wide and 80 MHz from the next

@pytest.mark.parametrize("shift, low, high, margin", [
    (60e6, 3.535, 4.345, 245),
    (-40e6, 3.635, 4.445, 265),
])
def test_margin_on_the_smaller_side(tmp_path, shift, low, high, margin):
    result = run_cli(ramp_set(tmp_path, [linear_band(b, shift=shift) for b in range(8)]))
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert values["f_low_ghz"] == pytest.approx(low, abs=0.001)
    assert values["f_high_ghz"] == pytest.approx(high, abs=0.001)
    assert values["coverage_margin_mhz"] == pytest.approx(margin, abs=1)


@pytest.mark.parametrize("low, high, margin", [
    (3.75e9, 4.30e9, 150e6),
    (3.70e9, 4.25e9, 150e6),
    (3.95e9, 4.40e9, -50e6),
    (3.60e9, 4.05e9, -50e6),
])
def test_margin_of_known_coverage(low, high, margin):
    assert coverage_margin(low, high) == pytest.approx(margin)


def test_gap_below_the_target(tmp_path):
    bands = [linear_band(b, shift=200e6 if b >= 3 else 0.0) for b in range(8)]
    values = measure_core(load_curves(ramp_set(tmp_path, bands)))
    assert values["f_low_ghz"] == pytest.approx(3.995, abs=0.001)
    assert values["coverage_margin_mhz"] == pytest.approx(-95, abs=1)


def test_gap_above_the_target(tmp_path):
    bands = [linear_band(b, shift=-200e6 if b <= 2 else 0.0) for b in range(8)]
    values = measure_core(load_curves(ramp_set(tmp_path, bands)))
    assert values["f_low_ghz"] == pytest.approx(3.595, abs=0.001)
    assert values["f_high_ghz"] == pytest.approx(4.165, abs=0.001)
    assert values["coverage_margin_mhz"] == pytest.approx(65, abs=1)


def test_target_in_no_band(tmp_path, capsys):
    shifts = [0, 0, 250e6, 250e6, 250e6, 250e6, 250e6, 250e6]
    bands = [linear_band(b, shift=s) for b, s in enumerate(shifts)]
    values = measure_core(load_curves(ramp_set(tmp_path, bands)))
    assert values["coverage_margin_mhz"] == pytest.approx(-100)
    assert "lies in no band" in capsys.readouterr().err


# bad inputs

@pytest.mark.parametrize("case, message", [
    ("qvco_empty.txt", "empty file"),
    ("qvco_garbled.txt", "not a number"),
    ("qvco_no_band.txt", "no column 'band'"),
])
def test_bad_ramp_file_fails(tmp_path, case, message):
    result = run_cli(ramp_set(tmp_path, [linear_band(b) for b in range(7)]) + [CASES / case])
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_missing_ramp_file_fails(tmp_path):
    result = run_cli(ramp_set(tmp_path, [linear_band(b) for b in range(7)]) + [tmp_path / "ramp_b7.dat"])
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_missing_band_fails(tmp_path):
    result = run_cli(ramp_set(tmp_path, [linear_band(b) for b in range(7)]))
    assert result.returncode != 0
    assert "no ramp for band(s) 7" in result.stderr


def test_unexpanded_pattern_fails(tmp_path):
    result = run_cli([tmp_path / "ramp_b*.dat"])
    assert result.returncode != 0
    assert "no such file" in result.stderr
