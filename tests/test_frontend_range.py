import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import frontend_range  # noqa: E402
from bench_run import BenchError  # noqa: E402
from edges import WaveformError  # noqa: E402
from frontend_range import halving_fault, highest_passing, measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 200e-12
CYCLES = 32
START = 4e-9
STOP = START + CYCLES * PERIOD
DELAY = 70e-12


# synthetic edge lists

def input_edges():
    return np.arange(0, STOP + 3 * PERIOD, PERIOD)


def output_edges(toggles):
    """Rising and falling output edges, one toggle after each listed input edge."""
    times = input_edges()[np.asarray(toggles)] + DELAY
    return times[0::2], times[1::2]


def check(rising, falling):
    return halving_fault(input_edges(), rising, falling, START, STOP, CYCLES)


def test_exact_halving_passes():
    assert check(*output_edges(np.arange(input_edges().size))) is None


def test_uneven_duty_cycle_passes():
    rising, falling = output_edges(np.arange(input_edges().size))
    assert check(rising, falling + 0.3 * PERIOD) is None


def test_skipped_cycle_fails():
    toggles = np.arange(input_edges().size)
    toggles = np.concatenate([toggles[:30], toggles[31:]])
    assert "spans 3.00 input cycles" in check(*output_edges(toggles))


def test_divide_by_three_fails():
    edges = input_edges()
    rising = edges[0::3] + DELAY
    falling = rising + 1.5 * PERIOD
    assert "output edges in 32 input cycles" in check(rising, falling)


def test_output_at_input_frequency_fails():
    rising = input_edges() + DELAY
    falling = rising + PERIOD / 2
    assert "32 rising output edges" in check(rising, falling)


@pytest.mark.parametrize("ratio, message", [(2.12, "spans 2.12"), (2.06, "drift by 0.90")])
def test_free_running_halver_fails(ratio, message):
    rising = np.arange(0, STOP + 3 * PERIOD, ratio * PERIOD) + DELAY
    falling = rising + ratio * PERIOD / 2
    assert message in check(rising, falling)


def test_two_rising_edges_in_a_row_fail():
    rising, falling = output_edges(np.arange(input_edges().size))
    falling = np.delete(falling, 15)
    assert "do not alternate" in check(rising, falling)


def test_output_that_stops_fails():
    rising, falling = output_edges(np.arange(input_edges().size))
    assert "rising output edges" in check(rising[rising < START + 10 * PERIOD], falling)


def test_window_outside_input_is_an_error():
    with pytest.raises(BenchError, match="do not cover"):
        halving_fault(input_edges(), [], [], START, STOP + 10 * PERIOD, CYCLES)


# choice of the highest frequency

@pytest.mark.parametrize("order", [1, -1])
def test_highest_contiguous_pass(order):
    results = [(3600, True), (3700, True), (3800, False), (3900, True)][::order]
    assert highest_passing(results, top=4000) == (3700, False)


@pytest.mark.parametrize("order", [1, -1])
def test_start_fails(order):
    results = [(3600, False), (3700, True)][::order]
    assert highest_passing(results, top=4000) == (0, False)


def test_top_reached_is_capped():
    results = {3600: True, 3700: True, 3800: True}
    assert highest_passing(results, top=3800) == (3800, True)


def test_gap_stops_the_run():
    assert highest_passing({3600: True, 3800: True}, top=4000) == (3600, False)


def test_no_result_at_start():
    with pytest.raises(BenchError, match="no result at 3600"):
        highest_passing({3700: True}, top=4000)


# waveform files

def write_run(path, frequency, low=0.0, high=1.8, stop=None, ratio=2):
    _, start, window_stop, _ = frontend_range.timing(frequency)
    stop = window_stop + 2 / frequency if stop is None else stop
    time = np.arange(0, stop, 1e-12)
    tank = 0.4 * np.sin(2 * np.pi * frequency * time)
    out = np.where(np.sin(2 * np.pi * frequency / ratio * (time - 30e-12)) > 0, high, low)
    columns = np.column_stack([time, tank, tank, tank, out])
    np.savetxt(path, columns, fmt="%.12e", header="time tank clock halved out", comments="")
    return path


def test_file_with_known_answer(tmp_path):
    path = write_run(tmp_path / "run.dat", 4.4e9)
    fault, swing = measure(path, 4.4e9, 1.8)
    assert fault is None
    assert swing == pytest.approx(0.2, rel=0.01)


def test_partial_swing_fails(tmp_path):
    path = write_run(tmp_path / "run.dat", 4.4e9, low=0.3, high=1.5)
    fault, _ = measure(path, 4.4e9, 1.8)
    assert "0 rising output edges" in fault


@pytest.mark.parametrize("ratio, message", [(1, "32 rising"), (4, "8 rising")])
def test_wrong_ratio_in_file_fails(tmp_path, ratio, message):
    path = write_run(tmp_path / "run.dat", 4.4e9, ratio=ratio)
    fault, _ = measure(path, 4.4e9, 1.8)
    assert message in fault


def test_short_run_fails(tmp_path):
    path = write_run(tmp_path / "run.dat", 4.4e9, stop=6e-9)
    with pytest.raises(BenchError, match="before the window"):
        measure(path, 4.4e9, 1.8)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        measure(tmp_path / "absent.dat", 4.4e9, 1.8)


@pytest.mark.parametrize("name", ["text_in_row.txt", "short_row.txt", "empty.txt", "time_backwards.txt"])
def test_garbled_file_fails(name):
    with pytest.raises(WaveformError):
        measure(CASES / name, 4.4e9, 1.8)


def test_missing_column_fails(tmp_path):
    path = write_run(tmp_path / "run.dat", 4.4e9)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:4]) for line in lines) + "\n")
    with pytest.raises(WaveformError, match="no column 'out'"):
        measure(path, 4.4e9, 1.8)


# netlists and exit status

class FakeCorner:
    def __init__(self, folder, netlist_text):
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(netlist_text)


def test_netlist_without_halver_fails(tmp_path):
    corner = FakeCorner(tmp_path, ".subckt div_inbuf vdd vss inp inn outp outn vbn\n.ends\n")
    with pytest.raises(BenchError, match="no div2_cml"):
        frontend_range.support_includes(corner)


def test_missing_schematic_netlists_fail(tmp_path, monkeypatch):
    corner = FakeCorner(tmp_path, ".subckt div_inbuf a\n.ends\n.subckt div2_cml a\n.ends\n")
    monkeypatch.setattr(frontend_range, "ROOT", tmp_path)
    with pytest.raises(BenchError, match="make netlists"):
        frontend_range.support_includes(corner)


def test_failed_simulation_exits_non_zero(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt div_inbuf a\n.ends\n.subckt div2_cml a\n.ends\n")
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, str(value))

    def broken(corner, name, deck):
        raise BenchError(f"{name}: ngspice failed: timestep too small")

    monkeypatch.setattr(frontend_range, "ngspice", broken)
    assert frontend_range.main() == 1
    assert "max_input_ghz" not in capsys.readouterr().out
