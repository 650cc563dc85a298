import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import qmon_bench as bench  # noqa: E402
from bench_run import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def codes(c00, c01, c10, c11):
    return {"c00": c00, "c01": c01, "c10": c10, "c11": c11}


# synthetic records of the sequencer's outputs

def trials(final):
    """Codes the successive approximation presents on its way to final."""
    presented = []
    code = 0b10000
    for bit in range(bench.CODE_BITS - 1, -1, -1):
        presented.append(code)
        kept = code if final & (1 << bit) else code & ~(1 << bit)
        code = kept | ((1 << bit) >> 1)
    return presented


def write_record(path, finals, finish=True, glitch=False):
    names = ["busy", "strobe"] + [f"code{k}" for k in range(bench.CODE_BITS)]
    names += [f"{name}_{k}" for name in bench.CONVERSIONS for k in range(bench.CODE_BITS)]
    symbols = {name: chr(33 + index) for index, name in enumerate(names)}
    events = [(0, name, 0) for name in names]

    def bus(time, prefix, value):
        events.extend((time, f"{prefix}{k}", (value >> k) & 1) for k in range(bench.CODE_BITS))

    time = 10
    events.append((time, "busy", 1))
    for name, final in zip(bench.CONVERSIONS, finals):
        for index, code in enumerate(trials(final)):
            time += 4
            bus(time, "code", code)
            if glitch and name == "c10" and index == 2:
                bus(time + 2, "code", 0)
                bus(time + 3, "code", code)
            events.append((time + 1, "strobe", 1))
            events.append((time + 4, "strobe", 0))
            time += 4
        bus(time, f"{name}_", final)
    if finish:
        events.append((time + 2, "busy", 0))

    lines = ["$timescale 1 ns $end"]
    lines += [f"$var wire 1 {symbols[name]} {name} $end" for name in names]
    lines += ["$enddefinitions $end"]
    current = None
    for time, name, level in sorted(events, key=lambda event: event[0]):
        if time != current:
            lines.append(f"#{time}")
            current = time
        lines.append(f"{level}{symbols[name]}")
    path.write_text("\n".join(lines) + "\n")
    return path


# reading

def test_reading_of_known_codes():
    assert bench.reading(codes(21, 19, 11, 9)) == pytest.approx(5.0)
    assert bench.reading(codes(26, 26, 6, 6)) == pytest.approx(10.0)
    assert bench.reading(codes(16, 16, 16, 16)) == pytest.approx(0.0)


def test_offsets_and_port_term_cancel():
    skew, offset, port = -3, 2, 1
    c00 = 16 + skew + offset + port
    c01 = 16 + skew + offset - port
    c10 = 16 - skew + offset + port
    c11 = 16 - skew + offset - port
    assert bench.reading(codes(c00, c01, c10, c11)) == pytest.approx(skew)


def test_swapped_chop_sign_reads_differently():
    right = bench.reading(codes(21, 19, 11, 9))
    swapped = bench.reading(codes(11, 9, 21, 19))
    assert swapped == pytest.approx(-5.0)
    assert bench.worst_error({5: right})[0] == pytest.approx(0.0)
    assert bench.worst_error({5: swapped})[0] == pytest.approx(10.0)


@pytest.mark.parametrize("bad", [
    {"c00": 16, "c01": 16, "c10": 16},
    codes(16, 32, 16, 16),
    codes(16, -1, 16, 16),
    codes(16, 16.5, 16, 16),
])
def test_bad_codes_fail(bad):
    with pytest.raises(BenchError):
        bench.reading(bad)


def test_worst_error_in_both_orders():
    readings = [(-10, -9.5), (5, 6.25), (0, 0.0)]
    assert bench.worst_error(dict(readings)) == (pytest.approx(1.25), 5)
    assert bench.worst_error(dict(reversed(readings))) == (pytest.approx(1.25), 5)


def test_worst_error_needs_readings():
    with pytest.raises(BenchError):
        bench.worst_error({})
    with pytest.raises(BenchError):
        bench.worst_error({5: float("nan")})


# records

def test_record_in_ngspice_form():
    assert bench.read_codes(CASES / "qmon_codes.vcd") == codes(27, 17, 8, 15)


def test_synthetic_record_reads_back(tmp_path):
    finals = [21, 19, 11, 9]
    assert bench.read_codes(write_record(tmp_path / "codes.vcd", finals)) == codes(*finals)


def test_missing_record_fails(tmp_path):
    with pytest.raises(BenchError):
        bench.read_codes(tmp_path / "absent.vcd")


def test_garbled_record_fails(tmp_path):
    text = (CASES / "qmon_codes.vcd").read_text()
    garbled = tmp_path / "garbled.vcd"
    garbled.write_text(text.replace("#", "@", 3))
    with pytest.raises(BenchError):
        bench.read_codes(garbled)

    cut = tmp_path / "cut.vcd"
    cut.write_text(text[:text.index("$enddefinitions")])
    with pytest.raises(BenchError):
        bench.read_codes(cut)


def test_unknown_code_fails(tmp_path):
    path = write_record(tmp_path / "codes.vcd", [21, 19, 11, 9])
    symbol = re.search(r"\$var wire 1 (\S+) c10_2 ", path.read_text()).group(1)
    path.write_text(path.read_text() + f"#999\nx{symbol}\n")
    with pytest.raises(BenchError, match="unknown"):
        bench.read_codes(path)


def test_missing_signal_fails(tmp_path):
    path = write_record(tmp_path / "codes.vcd", [21, 19, 11, 9])
    text = path.read_text()
    symbol = re.search(r"\$var wire 1 (\S+) c11_4 ", text).group(1)
    lines = [line for line in text.splitlines() if " c11_4 " not in line and line[1:] != symbol]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="c11_4"):
        bench.read_codes(path)


def test_unfinished_sequence_fails(tmp_path):
    with pytest.raises(BenchError, match="end"):
        bench.read_codes(write_record(tmp_path / "codes.vcd", [21, 19, 11, 9], finish=False))


def test_code_through_zero_in_a_conversion_fails(tmp_path):
    with pytest.raises(BenchError, match="through 0"):
        bench.read_codes(write_record(tmp_path / "codes.vcd", [21, 19, 11, 9], glitch=True))


def test_reversed_bit_order_fails(tmp_path):
    path = write_record(tmp_path / "codes.vcd", [22, 19, 11, 9])
    text = path.read_text()
    for k in range(bench.CODE_BITS):
        text = text.replace(f" c00_{k} ", f" c00_tmp{bench.CODE_BITS - 1 - k} ")
    path.write_text(text.replace("c00_tmp", "c00_"))
    with pytest.raises(BenchError, match="last trial"):
        bench.read_codes(path)


# sequence

def test_bench_timing_matches_wrapper():
    text = (ROOT / "rtl" / "qmon_bench_cosim.v").read_text()
    for name in ("ENABLE_CYCLES", "SWITCH_CYCLES", "CODE_CYCLES", "STROBE_CYCLES"):
        found = re.search(rf"\.{name}\((\d+)\)", text)
        assert found, name
        assert int(found.group(1)) == getattr(bench, name), name


def test_sequence_cycles():
    # tracking 10, code 2, then per conversion 4 * (3 + 1 + 2) and the last strobe of 3;
    # switch 6 and code 2 between conversions, one finishing cycle
    assert bench.sequence_cycles(enable=10, switch=6, code=2, strobe=3) == 145


def test_strobe_cycles():
    cycles = bench.strobe_cycles(enable=10, switch=6, code=2, strobe=3)
    assert cycles[0] == [12, 18, 24, 30, 36]
    assert [row[0] for row in cycles] == [12, 47, 82, 117]
    assert cycles[-1][-1] + 3 + 1 == bench.sequence_cycles(enable=10, switch=6, code=2, strobe=3)


def test_track_cycles():
    assert bench.track_cycles(enable=10, switch=6, code=2, strobe=3) == [(0, 10), (39, 45), (74, 80), (109, 115)]


# gated clock sources

def level(expression, time):
    names = {"time": time, "pi": math.pi, "tanh": math.tanh, "sin": math.sin}
    return eval(expression, {"__builtins__": {}}, names)


def crossings(expression, begin, end, high, falling=True):
    """Times at which the source crosses high/2, found on a 0.1 ps grid."""
    times = np.arange(begin, end, 0.1e-12)
    levels = np.array([level(expression, time) for time in times]) - high / 2
    found = np.flatnonzero((levels[:-1] > 0) & (levels[1:] <= 0) if falling else (levels[:-1] < 0) & (levels[1:] >= 0))
    return times[found]


PERIOD = 250e-12
EDGE = 30e-12


def test_clock_runs_whole_cycles_in_its_window():
    expression = bench.clock_expression(0.0, PERIOD, EDGE, [(1e-9, 2e-9)], 1.8)
    # first fall at 1.125 ns, the mid-point of each linear edge 15 ps later
    assert crossings(expression, 0.5e-9, 2.5e-9, 1.8) == pytest.approx([1.140e-9, 1.390e-9, 1.640e-9], abs=0.2e-12)
    assert crossings(expression, 0.5e-9, 2.5e-9, 1.8, falling=False) == pytest.approx(
        [1.265e-9, 1.515e-9, 1.765e-9], abs=0.2e-12)
    assert level(expression, 1.2025e-9) < 0.01
    assert level(expression, 1.3275e-9) > 1.79


def test_clock_follows_its_phase():
    early = bench.clock_expression(0.0, PERIOD, EDGE, [(1e-9, 2e-9)], 1.8)
    late = bench.clock_expression(50e-12, PERIOD, EDGE, [(1e-9, 2e-9)], 1.8)
    assert crossings(late, 0.5e-9, 2.5e-9, 1.8) == pytest.approx(
        crossings(early, 0.5e-9, 2.5e-9, 1.8) + 50e-12, abs=0.2e-12)


def test_clock_rests_high_between_windows():
    expression = bench.clock_expression(0.0, PERIOD, EDGE, [(1e-9, 2e-9), (5e-9, 6e-9)], 1.0)
    for time in (0.0, 0.9e-9, 3e-9, 4.9e-9, 7e-9):
        assert level(expression, time) == pytest.approx(1.0, abs=1e-6)
    assert len(crossings(expression, 0.0, 7e-9, 1.0)) == 6


def test_clock_gates_sit_in_high_phases():
    windows = [(1e-9, 2e-9), (5.01e-9, 6.2e-9)]
    gates = bench.clock_gates(10e-12, PERIOD, EDGE, windows)
    free = bench.clock_expression(10e-12, PERIOD, EDGE, [(0.0, 1e-6)], 1.8)
    for opened, closed in gates:
        assert level(free, opened) > 1.79 and level(free, closed) > 1.79
    assert all(begin < opened and closed < end for (begin, end), (opened, closed) in zip(windows, gates))


@pytest.mark.parametrize("windows", [[(2e-9, 1e-9)], [(3e-9, 4e-9), (1e-9, 2e-9)], [(1e-9, 1.2e-9)]])
def test_clock_windows_out_of_order_or_short_fail(windows):
    with pytest.raises(BenchError):
        bench.clock_expression(0.0, PERIOD, EDGE, windows, 1.8)


@pytest.mark.parametrize("period, edge", [(0.0, EDGE), (PERIOD, 0.0), (PERIOD, PERIOD)])
def test_clock_without_a_pulse_train_fails(period, edge):
    with pytest.raises(BenchError):
        bench.clock_expression(0.0, period, edge, [(1e-9, 2e-9)], 1.8)


def test_clock_source_continues_between_words():
    expression = bench.clock_expression(0.0, PERIOD, EDGE, bench.clock_windows(), 1.8)
    card = bench.clock_source("vi", "in_i", expression)
    lines = card.splitlines()
    assert len(lines) > 1 and all(line.startswith("+ ") for line in lines[1:])
    assert " ".join(line.removeprefix("+ ") for line in lines) == f"bvi in_i 0 v = {expression}"


def test_clock_windows_hold_every_hold_edge():
    for (begin, end), (start, hold) in zip(bench.clock_windows(), bench.track_cycles()):
        assert begin < bench.edge_time(start) < bench.edge_time(hold) < end
        assert bench.edge_time(hold) - 2 * bench.TRACK_WINDOW > bench.edge_time(start)
    windows = bench.clock_windows()
    assert all(first[1] < second[0] for first, second in zip(windows, windows[1:]))


def test_pwl_text_keeps_every_point():
    # a Q edge late in the run, where six digits would round 69.4 ps of phase to whole ps
    points = [(3e-7 + 69.444e-12 + k * 125e-12, k % 2 * 1.8) for k in range(19)]
    text = bench.pwl_text("vi", "in_i", points)
    numbers = [float(word) for line in text.splitlines()[1:-1] for word in line[2:].split()]
    assert numbers[0::2] == pytest.approx([time for time, _ in points], rel=0, abs=1e-16)
    assert numbers[1::2] == pytest.approx([level for _, level in points])


def test_record_gives_presented_codes(tmp_path):
    finals = [21, 19, 11, 9]
    _, presented, rises = bench.read_record(write_record(tmp_path / "codes.vcd", finals))
    assert presented == [trials(final) for final in finals]
    assert len(rises) == 20


# settling

STEP_V = 4.4e-3


def ladder_for(presented, offset=0.1):
    return [[offset + STEP_V * code for code in row] for row in presented]


def test_settled_levels():
    presented = [trials(final) for final in (21, 19, 11, 9)]
    filter_levels = [[0.05 + 0.3 * STEP_V * bit / 4 for bit in range(5)] for _ in range(4)]
    drift, error, step = bench.settling(filter_levels, ladder_for(presented), presented)
    assert drift == pytest.approx(0.3)
    assert error == pytest.approx(0.0, abs=1e-9)
    assert step == pytest.approx(STEP_V)


@pytest.mark.parametrize("where", [(0, 1), (3, 4)])
def test_ladder_off_its_line(where):
    presented = [trials(final) for final in (21, 19, 11, 9)]
    ladder = ladder_for(presented)
    ladder[where[0]][where[1]] += 0.5 * STEP_V
    filter_levels = [[0.05] * 5 for _ in range(4)]
    _, error, _ = bench.settling(filter_levels, ladder, presented)
    assert 0.4 < error < 0.5


def test_filter_drift_in_either_conversion():
    presented = [trials(final) for final in (21, 19, 11, 9)]
    for index in (0, 3):
        filter_levels = [[0.05] * 5 for _ in range(4)]
        filter_levels[index][-1] -= 0.25 * STEP_V
        drift, _, _ = bench.settling(filter_levels, ladder_for(presented), presented)
        assert drift == pytest.approx(0.25)


def test_bad_settling_levels_fail():
    presented = [trials(final) for final in (21, 19, 11, 9)]
    flat = [[0.05] * 5 for _ in range(4)]
    falling = [[0.1 - STEP_V * code for code in row] for row in presented]
    with pytest.raises(BenchError, match="falls"):
        bench.settling(flat, falling, presented)
    with pytest.raises(BenchError, match="one code"):
        bench.settling(flat, flat, [[16] * 5] * 4)
    broken = ladder_for(presented)
    broken[2][2] = float("nan")
    with pytest.raises(BenchError):
        bench.settling(flat, broken, presented)


def test_strobes_off_the_windows_fail():
    with pytest.raises(BenchError, match="cycles"):
        bench.check_settling("", [[16] * 5] * 4, [])


# tracking before the hold

def test_tracking_in_both_orders():
    early = [0.010, 0.020, -0.030, 0.000]
    late = [0.010 + 0.05 * STEP_V, 0.020, -0.030 - 0.12 * STEP_V, 0.000]
    assert bench.tracking(early, late, STEP_V) == pytest.approx(0.12)
    assert bench.tracking(early[::-1], late[::-1], STEP_V) == pytest.approx(0.12)


def test_bad_tracking_levels_fail():
    with pytest.raises(BenchError):
        bench.tracking([0.0] * 3, [0.0] * 3, STEP_V)
    with pytest.raises(BenchError):
        bench.tracking([0.0, float("nan"), 0.0, 0.0], [0.0] * 4, STEP_V)
    with pytest.raises(BenchError):
        bench.tracking([0.0] * 4, [0.0] * 4, 0.0)


# supply current with the monitor off

def test_off_current_from_the_log():
    assert bench.off_current("monitor_off = -2.500000e-08\n") == pytest.approx(0.025)


@pytest.mark.parametrize("text", ["", "monitor_off = nan\n", "monitor_off = failed\n"])
def test_missing_off_current_fails(text):
    with pytest.raises(BenchError):
        bench.off_current(text)


# step guard

def test_guard_points_cover_each_strobe():
    points = bench.guard_points([10e-9, 20e-9], span=1e-10, step=5e-12)
    times = [time for time, _ in points]
    assert times == sorted(times)
    assert len(points) == 1 + 2 * 21
    assert times[1] == pytest.approx(10e-9) and times[21] == pytest.approx(10.1e-9)
    assert times[22] == pytest.approx(20e-9)
    assert max(b - a for a, b in zip(times[1:21], times[2:22])) == pytest.approx(5e-12)
    assert {level for _, level in points} == {0.0, 1e-3}


def test_guard_without_edges_fails():
    with pytest.raises(BenchError):
        bench.guard_points([])


# buffered clocks

PERIOD_4G = 1 / bench.FREQUENCY


def tank_level(card, times):
    common, amplitude, frequency, _, _, phase = (float(word) for word in card[card.index("(") + 1:-1].split())
    return common + amplitude * np.sin(2 * np.pi * frequency * times + math.radians(phase))


def test_tank_sources_lag_by_the_skew():
    for skew in (-10, 10):
        cards = {card.split()[1]: card for card in bench.tank_sources(skew)}
        assert set(cards) == {"tank_ip", "tank_in", "tank_qp", "tank_qn"}
        times = np.arange(0, 2 * PERIOD_4G, 0.01e-12)
        swing = {name: tank_level(card, times) for name, card in cards.items()}
        assert swing["tank_ip"] + swing["tank_in"] == pytest.approx(1.8)
        assert swing["tank_qp"] + swing["tank_qn"] == pytest.approx(1.8)
        assert swing["tank_ip"].max() == pytest.approx(1.3, abs=1e-6)
        i_edges = np.flatnonzero((swing["tank_ip"][:-1] < 0.9) & (swing["tank_ip"][1:] >= 0.9))
        q_edges = np.flatnonzero((swing["tank_qp"][:-1] < 0.9) & (swing["tank_qp"][1:] >= 0.9))
        lag = (times[q_edges[q_edges > i_edges[0]][0]] - times[i_edges[0]]) / PERIOD_4G * 360
        assert lag == pytest.approx(90 + skew, abs=0.02)


def paired_edges(skew, count=200, start=0.0):
    lead = start + np.arange(count) * PERIOD_4G
    return lead, lead + (90 + skew) / 360 * PERIOD_4G


WINDOWS = [(2e-9, 12e-9), (20e-9, 40e-9)]


@pytest.mark.parametrize("skew", [-9.25, 4.5])
def test_edge_skews_of_known_edges(skew):
    lead, lag = paired_edges(skew)
    skews = bench.edge_skews(lead, lag, PERIOD_4G, WINDOWS)
    assert skews == pytest.approx(np.full(skews.size, skew), abs=1e-9)
    assert skews.size == 40 + 80


def test_edge_skews_count_only_the_windows():
    lead, lag = paired_edges(5.0)
    outside = (lead < WINDOWS[1][0]) | (lead > WINDOWS[1][1])
    lag[outside] += 20 / 360 * PERIOD_4G
    assert np.mean(bench.edge_skews(lead, lag, PERIOD_4G, [WINDOWS[1]])) == pytest.approx(5.0)
    assert np.mean(bench.edge_skews(lead, lag, PERIOD_4G, WINDOWS)) > 10


def test_swapped_clock_pair_fails():
    lead, lag = paired_edges(3.0)
    with pytest.raises(BenchError, match="quarter period"):
        bench.edge_skews(lag, lead, PERIOD_4G, WINDOWS)
    # the complement of the lagging clock, half a period later
    with pytest.raises(BenchError, match="quarter period"):
        bench.edge_skews(lead, lag + PERIOD_4G / 2, PERIOD_4G, WINDOWS)


def test_period_off_by_two_fails():
    lead, lag = paired_edges(3.0)
    with pytest.raises(BenchError, match="cycle"):
        bench.edge_skews(lead, lag, 2 * PERIOD_4G, WINDOWS)
    with pytest.raises(BenchError, match="clock edges"):
        bench.edge_skews(lead[::2], lag[::2], PERIOD_4G, WINDOWS)
    with pytest.raises(BenchError, match="cycle"):
        bench.edge_skews(np.delete(lead, 100), lag, PERIOD_4G, WINDOWS)


def test_too_few_clock_edges_fail():
    lead, lag = paired_edges(3.0, count=100)
    with pytest.raises(BenchError, match="clock edges"):
        bench.edge_skews(lead, lag, PERIOD_4G, WINDOWS)
    with pytest.raises(BenchError):
        bench.edge_skews(lead, lag[:1], PERIOD_4G, WINDOWS)
    with pytest.raises(BenchError):
        bench.edge_skews(lead, lag, PERIOD_4G, [])


@pytest.mark.parametrize("spoil", ["nan", "order", "shape"])
def test_garbled_clock_edges_fail(spoil):
    lead, lag = paired_edges(3.0)
    if spoil == "nan":
        lag[50] = float("nan")
    elif spoil == "order":
        lead[[60, 61]] = lead[[61, 60]]
    else:
        lead = np.vstack([lead, lead])
    with pytest.raises(BenchError):
        bench.edge_skews(lead, lag, PERIOD_4G, WINDOWS)


def clock_wave(times, delay, high=1.8):
    """Smooth clock that rises through high/2 at delay + k period."""
    return high / 2 * (1 + np.tanh(3 * np.sin(2 * np.pi * (times - delay) / PERIOD_4G)))


def write_clocks(path, skew_iq, skew_ibqb, rows=None):
    times = np.arange(0, 14e-9, 0.5e-12)
    delays = {"ck_i": 0.0, "ck_ib": PERIOD_4G / 2, "ck_q": (90 + skew_iq) / 360 * PERIOD_4G,
              "ck_qb": PERIOD_4G / 2 + (90 + skew_ibqb) / 360 * PERIOD_4G}
    columns = [times] + [clock_wave(times, delays[name]) for name in bench.CLOCKS]
    lines = [" ".join(["time"] + [f"v({name})" for name in bench.CLOCKS])]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(rows(lines) if rows else lines) + "\n")
    return path


CLOCK_WINDOWS = [(1e-9, 6e-9), (8e-9, 13e-9)]


def test_clock_skews_from_a_record(tmp_path):
    path = write_clocks(tmp_path / "clocks.dat", -9.5, -8.0)
    assert bench.clock_skews(path, 0.9, CLOCK_WINDOWS) == pytest.approx((-9.5, -8.0), abs=0.01)
    path = write_clocks(tmp_path / "clocks.dat", 8.0, 9.5)
    assert bench.clock_skews(path, 0.9, CLOCK_WINDOWS) == pytest.approx((8.0, 9.5), abs=0.01)


def test_missing_or_garbled_clock_record_fails(tmp_path):
    with pytest.raises(BenchError):
        bench.clock_skews(tmp_path / "absent.dat", 0.9, CLOCK_WINDOWS)
    cut = write_clocks(tmp_path / "cut.dat", 1.0, 1.0, rows=lambda lines: lines[:-5000] + [lines[-1][:30]])
    with pytest.raises(BenchError):
        bench.clock_skews(cut, 0.9, CLOCK_WINDOWS)
    renamed = write_clocks(tmp_path / "renamed.dat", 1.0, 1.0,
                           rows=lambda lines: [lines[0].replace("ck_qb", "ck_x")] + lines[1:])
    with pytest.raises(BenchError, match="ck_qb"):
        bench.clock_skews(renamed, 0.9, CLOCK_WINDOWS)
    stopped = write_clocks(tmp_path / "stopped.dat", 1.0, 1.0, rows=lambda lines: lines[:20001])
    with pytest.raises(BenchError, match="clock edges"):
        bench.clock_skews(stopped, 0.9, CLOCK_WINDOWS)


def test_buffered_error_takes_the_worse_pair():
    assert bench.worst_buffered_error({10: (10.5, 9.2, 9.4)}) == (pytest.approx(1.3), 10)
    assert bench.worst_buffered_error({10: (10.5, 9.4, 9.2)}) == (pytest.approx(1.3), 10)
    assert bench.worst_buffered_error({-10: (-8.0, -9.5, -9.0)}) == (pytest.approx(1.5), -10)


def test_buffered_error_in_both_orders():
    results = [(-10, (-10.5, -9.2, -9.1)), (10, (12.0, 9.3, 9.1))]
    assert bench.worst_buffered_error(dict(results)) == (pytest.approx(2.9), 10)
    assert bench.worst_buffered_error(dict(reversed(results))) == (pytest.approx(2.9), 10)


@pytest.mark.parametrize("results", [{}, {10: (10.5, float("nan"), 9.0)}, {10: (10.5, 9.0)}])
def test_unusable_buffered_results_fail(results):
    with pytest.raises(BenchError):
        bench.worst_buffered_error(results)


# buffered deck

class FakeCorner:
    header = Path("/corner/header.spice")
    netlist = Path("/corner/cells.spice")
    vdd = 1.8


def test_buffered_deck_runs_the_tanks_and_records_the_clocks():
    deck = bench.deck_text(FakeCorner(), "/run/qmon.spice", "/run/logic.so", -10, buffered=True)
    assert f'.include "{ROOT / bench.BUFFERED_DECK}"' in deck
    assert all(card in deck for card in bench.tank_sources(-10))
    assert "bvi " not in deck and str(bench.BENCH_DECK) not in deck
    assert re.search(r"(?m)^wrdata clocks_skewm10\.dat v\(ck_i\) v\(ck_ib\) v\(ck_q\) v\(ck_qb\)$", deck)
    assert re.search(r"(?m)^save .* v\(ck_qb\)$", deck)
    plain = bench.deck_text(FakeCorner(), "/run/qmon.spice", "/run/logic.so", -10)
    assert "wrdata" not in plain and "tank" not in plain


def test_buffered_deck_steps_at_its_ceiling_without_the_guard():
    deck = bench.deck_text(FakeCorner(), "/run/qmon.spice", "/run/logic.so", 10, buffered=True)
    assert re.search(r"(?m)^tran \S+ \S+ 0 5e-12$", deck)
    assert re.search(r"(?m)^\.option .*\bklu\b", deck)
    assert "vguard" not in deck
    plain = bench.deck_text(FakeCorner(), "/run/qmon.spice", "/run/logic.so", 10)
    assert re.search(r"(?m)^tran \S+ \S+ 0 2e-10$", plain) and "vguard" in plain and "klu" not in plain


def circuit(path, first):
    """Element lines of a deck from the first one that starts with first, comments left out."""
    lines = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]
    start = next(index for index, words in enumerate(lines) if words[0] == first)
    return lines[start:]


def test_buffered_deck_shares_the_sequencer_of_bench_qmon():
    assert circuit(ROOT / bench.BUFFERED_DECK, "vclk") == circuit(ROOT / bench.BENCH_DECK, "vclk")


def test_buffered_deck_wires_the_buffers_as_the_analog_top():
    def buffers(path):
        lines = [line.split() for line in path.read_text().splitlines() if line.startswith("xbuf_")]
        return [["0" if node == "vss" else node for node in words] for words in lines]

    found = buffers(ROOT / bench.BUFFERED_DECK)
    assert len(found) == 4
    assert found == buffers(ROOT / "spice" / "analog_top.spice")
