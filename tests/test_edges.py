import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from edges import (WaveformError, differential_crossings, falling_edges,  # noqa: E402
                   read_wrdata, rising_edges)

CASES = Path(__file__).resolve().parent / "cases"


# reading

def test_columns_by_name_and_node():
    waveform = read_wrdata(CASES / "ramp.txt")
    assert waveform.names == ["time", "v(ref)", "v(fb)"]
    assert np.allclose(waveform.time, [0, 1e-9, 3e-9, 4e-9, 5e-9])
    assert np.allclose(waveform.column("v(ref)"), [0, 0.6, 1.2, 1.8, 1.8])
    assert np.allclose(waveform.column("fb"), [1.8, 1.8, 1.2, 0.6, 0])
    assert np.allclose(waveform.column("V(FB)"), waveform.column("fb"))


def test_missing_file():
    with pytest.raises(WaveformError, match="no such file"):
        read_wrdata(CASES / "not_there.txt")


def test_missing_column():
    waveform = read_wrdata(CASES / "missing_column.txt")
    with pytest.raises(WaveformError, match="no column 'vctrl'"):
        waveform.column("vctrl")


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty file"),
    ("header_only.txt", "fewer than two time points"),
    ("text_in_row.txt", ":4: not a number"),
    ("short_row.txt", ":3: 2 fields, header has 3"),
    ("time_backwards.txt", ":5: time goes backwards"),
    ("no_time_column.txt", "expected time"),
])
def test_garbled_file(name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name)


def test_non_finite_value(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" time v(a)\n 0 0\n 1e-9 nan\n 2e-9 1\n")
    with pytest.raises(WaveformError, match=":3: non-finite"):
        read_wrdata(path)


# edges

def test_interpolated_rising_and_falling():
    waveform = read_wrdata(CASES / "ramp.txt")
    ref, fb = waveform.column("ref"), waveform.column("fb")
    assert rising_edges(waveform.time, ref, 0.9) == pytest.approx([2e-9], abs=1e-15)
    assert falling_edges(waveform.time, ref, 0.9).size == 0
    assert falling_edges(waveform.time, fb, 0.9) == pytest.approx([3.5e-9], abs=1e-15)
    assert rising_edges(waveform.time, fb, 0.9).size == 0


def test_threshold_moves_crossing():
    waveform = read_wrdata(CASES / "ramp.txt")
    ref = waveform.column("ref")
    assert rising_edges(waveform.time, ref, 0.3) == pytest.approx([0.5e-9], abs=1e-15)
    assert rising_edges(waveform.time, ref, 1.5) == pytest.approx([3.5e-9], abs=1e-15)


def test_ringing_counts_once():
    waveform = read_wrdata(CASES / "ringing.txt")
    time, ref = waveform.time, waveform.column("ref")
    assert rising_edges(time, ref, 0.9) == pytest.approx([1.0e-9 + 0.2e-9 * 0.1 / 0.12], abs=1e-15)
    assert falling_edges(time, ref, 0.9) == pytest.approx([3.0e-9 + 0.2e-9 * 0.9 / 0.92], abs=1e-15)


def test_ringing_without_hysteresis_counts_each_crossing():
    waveform = read_wrdata(CASES / "ringing.txt")
    assert rising_edges(waveform.time, waveform.column("ref"), 0.9, hysteresis=0).size == 4


def test_edge_needs_to_clear_the_band():
    time = np.array([0, 1, 2, 3, 4]) * 1e-9
    value = np.array([0.0, 0.93, 0.0, 1.8, 1.8])
    assert rising_edges(time, value, 0.9) == pytest.approx([2.5e-9], abs=1e-15)


def test_square_wave_on_uneven_steps():
    rng = np.random.default_rng(7)
    period, edge = 8e-9, 40e-12
    rises = 1e-9 + period * np.arange(20) + rng.uniform(-50e-12, 50e-12, 20)
    falls = rises + period / 2

    corners = np.sort(np.concatenate([rises - edge / 2, rises + edge / 2,
                                      falls - edge / 2, falls + edge / 2]))
    levels = np.tile([0.0, 1.8, 1.8, 0.0], 20)
    time = np.unique(np.concatenate([np.cumsum(rng.uniform(5e-12, 60e-12, 6000)), corners]))
    value = np.interp(time, corners, levels)

    assert rising_edges(time, value, 0.9) == pytest.approx(rises, abs=1e-16)
    assert falling_edges(time, value, 0.9) == pytest.approx(falls, abs=1e-16)


def test_differential_crossings():
    frequency = 4e9
    time = np.sort(np.random.default_rng(3).uniform(0, 2e-9, 4000))
    positive = 0.9 + 0.45 * np.sin(2 * np.pi * frequency * time)
    negative = 0.9 - 0.45 * np.sin(2 * np.pi * frequency * time)

    rising = differential_crossings(time, positive, negative)
    falling = differential_crossings(time, positive, negative, rising=False)
    assert rising == pytest.approx(np.arange(1, 8) / frequency, abs=0.05e-12)
    assert falling == pytest.approx((np.arange(0, 8) + 0.5) / frequency, abs=0.05e-12)
    assert differential_crossings(time, negative, positive) == pytest.approx(falling, abs=0.05e-12)


def test_unequal_lengths():
    with pytest.raises(WaveformError):
        rising_edges(np.arange(4.0), np.arange(3.0), 0.5)
