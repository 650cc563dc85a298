import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

import logic_bench as bench  # noqa: E402
from logic_bench import Access, EventError, Events, Run, Trace  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
US = 1e-6


# synthetic records

def trace(name, changes):
    times, values = zip(*changes)
    return Trace(name, times, values)


def clock(name, frequency, start, stop):
    edges = np.arange(start, stop, 0.5 / frequency)
    return Trace(name, np.concatenate([[0.0], edges]),
                 np.concatenate([[0], np.arange(edges.size) % 2 == 0]).astype(int))


def record(end, count=256.0, **changes):
    """Events with every recorded signal; the loop counts `count` over the whole record."""
    traces = {name: trace(name, [(0.0, 0)]) for name in bench.RECORDED}
    traces["ref_buf"] = clock("ref_buf", bench.REFERENCE, 1e-9, end)
    traces["clk_logic"] = clock("clk_logic", bench.REFERENCE / 2 * bench.TARGET / count, 3e-9, end)
    for name, values in changes.items():
        traces[name] = trace(name, values)
    return Events(traces, end)


def band_bits(changes):
    bits = {}
    for bit in range(3):
        bits[f"band{bit}"] = [(t, (code >> bit) & 1) for t, code in changes]
    return bits


def locked_record(band=4, close=9 * US, end=20 * US, count=256.0, **extra):
    changes = dict(band_bits([(0.0, 0), (1 * US, 4), (close - 1 * US, band)]),
                   park=[(0.0, 0), (1 * US, 1), (close, 0)],
                   lock=[(0.0, 0), (13 * US, 1)])
    changes.update(extra)
    return record(end, count, **changes)


def pair_run(code=3, count=251.5):
    return Run("pair", 20 * US, code, count)


# traces and the record file

def test_reads_known_record():
    traces = bench.read_vcd(CASES / "logic_events.vcd")
    lock = traces["lock"]
    assert lock.at(0.5e-9) == -1
    assert lock.at(2e-9) == 0
    assert lock.rises().tolist() == pytest.approx([3.5 * US])
    assert lock.falls().tolist() == pytest.approx([7.25 * US])


def test_bus_is_most_significant_bit_first():
    traces = bench.read_vcd(CASES / "logic_events.vcd")
    band = bench.combine("band", [traces[n] for n in ("band2", "band1", "band0")])
    assert band.at(2.5 * US) == 4
    assert band.at(4 * US) == 3


def test_unknown_bit_makes_bus_unknown():
    bits = [trace("a", [(0.0, 1)]), trace("b", [(0.0, -1), (1.0, 0)])]
    bus = bench.combine("bus", bits)
    assert bus.at(0.5) == -1
    assert bus.at(1.5) == 2


@pytest.mark.parametrize("name", ["logic_no_definitions.vcd", "logic_time_backwards.vcd",
                                  "logic_bad_value.vcd", "logic_vector.vcd",
                                  "logic_unknown_id.vcd", "missing.vcd", "empty.txt"])
def test_broken_record_fails(name):
    with pytest.raises(EventError):
        bench.read_vcd(CASES / name)


def test_record_without_a_signal_fails():
    traces = {name: trace(name, [(0.0, 0)]) for name in bench.RECORDED if name != "lock"}
    with pytest.raises(EventError, match="lock"):
        Events(traces, 1e-6)


def test_rises_and_falls_are_not_swapped():
    signal = trace("s", [(0.0, 0), (1.0, 1), (3.0, 0), (4.0, 1)])
    assert signal.rises().tolist() == [1.0, 4.0]
    assert signal.falls().tolist() == [3.0]
    assert signal.held(1, 1.5, 2.5)
    assert not signal.held(1, 1.5, 3.5)


@pytest.mark.parametrize("count", [250.0, 256.0, 262.0])
def test_window_count_known_answer(count):
    events = record(4 * US, count)
    assert events.window_count(1 * US, 4 * US) == pytest.approx(count, abs=0.05)


def test_window_count_without_edges_fails():
    events = record(4 * US)
    events.traces["clk_logic"] = trace("clk_logic", [(0.0, 0)])
    with pytest.raises(EventError):
        events.window_count(1 * US, 4 * US)


# stimulus

def test_reference_step_keeps_phase_and_changes_period():
    edges = bench.reference_edges([(0.0, 100e6), (52e-9, 110e6)], 200e-9)
    rises = np.array([t for t, level in edges if level == 1])
    assert np.diff(rises[rises < 50e-9]) == pytest.approx(10e-9)
    assert np.diff(rises[rises > 60e-9]) == pytest.approx(1 / 110e6)
    # the half period running at the step is finished at the new rate
    assert rises[rises > 52e-9][0] == pytest.approx(52e-9 + 3e-9 * 100 / 110 + 5e-9 / 1.1)


def test_reference_stop_holds_low_and_restarts_rising():
    edges = bench.reference_edges([(0.0, 100e6), (23e-9, 0.0), (100e-9, 100e6)], 130e-9)
    assert (23e-9, 0) in edges
    assert not [t for t, _ in edges if 23e-9 < t < 100e-9]
    assert (100e-9, 1) in edges


def test_write_lands_on_the_rising_edge_after_its_time():
    period = 50e-9
    events, samples = bench.host_events([Access(130e-9, bench.STATUS), Access(100e-9, 0x1, 0x81)],
                                        period, 1e-6)
    writes = [(t, v) for t, n, v in events if n == "reg_wr"]
    assert writes[:2] == [(pytest.approx(100e-9), 1), (pytest.approx(150e-9), 0)]
    assert (pytest.approx(100e-9), "w7", 1) in events
    assert (pytest.approx(100e-9), "w0", 1) in events
    assert (pytest.approx(100e-9), "a0", 1) in events
    assert (pytest.approx(150e-9), "a1", 1) in events
    assert samples == [(pytest.approx(200e-9 - 1e-9), bench.STATUS)]


def test_stimulus_rows_increase_and_merge():
    events = [(1e-9, "rst_n", 1), (1e-9 + 1e-19, "reference", 1), (3e-9, "reference", 0)]
    rows = bench.stimulus_table(events, 1e-6)
    times = [t for t, _ in rows]
    assert times == sorted(set(times))
    assert rows[1][1]["rst_n"] == 1 and rows[1][1]["reference"] == 1


def test_unknown_stimulus_column_fails():
    with pytest.raises(bench.BenchError):
        bench.stimulus_table([(1e-9, "reg_addr", 1)], 1e-6)


# band plans

def test_band_counts_round_trip():
    counts = bench.band_counts(bench.band_parameters(3, 251.5))
    assert counts[3] == pytest.approx(251.5)
    assert counts[4] == pytest.approx(256.5)
    assert counts[0] < counts[7]


def test_rail_clamps_the_side_toward_the_target():
    slow = bench.band_parameters(5, 258.5, rail=256.8)
    fast = bench.band_parameters(3, 253.4, rail=254.0)
    assert slow["vco_vmax"] > bench.VMID and "vco_vmin" not in slow
    assert fast["vco_vmin"] < bench.VMID and "vco_vmax" not in fast


@pytest.mark.parametrize("counts, band", [([251.5, 256.5], 1), ([254.5, 259.5], 0),
                                          ([259.5, 254.5], 1), ([256.5, 251.5], 0)])
def test_nearest_band_in_both_orders(counts, band):
    assert bench.nearest_band(counts)[0] == band


# case checks

def test_search_passes_on_the_nearer_band():
    passed, detail = bench.check_search(pair_run(), locked_record(band=4), [])
    assert passed, detail
    assert "band 4" in detail


def test_search_fails_on_the_other_band():
    passed, detail = bench.check_search(pair_run(), locked_record(band=3), [])
    assert not passed
    assert "band 3 chosen, expected 4" in detail


def test_search_fails_when_the_loop_is_off_frequency():
    passed, detail = bench.check_search(pair_run(), locked_record(count=258.0), [])
    assert not passed
    assert "counts 258" in detail


def test_search_fails_when_lock_falls():
    events = locked_record(lock=[(0.0, 0), (13 * US, 1), (16 * US, 0), (17 * US, 1)])
    passed, detail = bench.check_search(pair_run(), events, [])
    assert not passed
    assert "lock fell" in detail


@pytest.mark.parametrize("status, passed", [(0x41, True), (0x31, False), (0x43, False), (0x40, False)])
def test_search_reads_the_status_register(status, passed):
    bits = {f"r{k}": [(0.0, 0), (18 * US, (status >> k) & 1)] for k in range(8)}
    events = locked_record(**bits)
    result, detail = bench.check_search(pair_run(), events, [(18.5 * US, bench.STATUS)])
    assert result == passed, detail


def test_search_without_park_fails():
    events = record(20 * US, lock=[(0.0, 0), (13 * US, 1)])
    assert not bench.check_search(pair_run(), events, [])[0]


@pytest.mark.parametrize("delay, passed", [(2 * US, True), (9.9 * US, True), (10.5 * US, False)])
def test_loss_limit(delay, passed):
    events = record(30 * US, lock=[(0.0, 0), (5 * US, 1), (15 * US + delay, 0)])
    assert bench.check_loss(None, events, [], event=15 * US, what="x")[0] == passed


def test_loss_needs_lock_before_the_event():
    events = record(30 * US, lock=[(0.0, 0), (16 * US, 1), (18 * US, 0)])
    assert not bench.check_loss(None, events, [], event=15 * US, what="x")[0]


def test_out_of_range_fails_on_any_lock():
    run = Run("out", 14 * US, 7, 236.0)
    good = locked_record(band=7, lock=[(0.0, 0)], cal_fail=[(0.0, 0), (9.1 * US, 1)], end=14 * US)
    bad = locked_record(band=7, lock=[(0.0, 0), (12 * US, 1), (12.5 * US, 0)],
                        cal_fail=[(0.0, 0), (9.1 * US, 1)], end=14 * US)
    assert bench.check_out_of_range(run, good, [])[0]
    assert not bench.check_out_of_range(run, bad, [])[0]


def test_slip_needs_lock_to_clear():
    run = Run("slip", 24 * US, 5, 258.5, rail=256.8, step=6.0)
    caught = locked_record(band=5, count=256.8, end=24 * US,
                           lock=[(0.0, 0), (13 * US, 1), (15 * US, 0)])
    held = locked_record(band=5, count=256.8, end=24 * US)
    assert bench.check_slip(run, caught, [])[0]
    passed, detail = bench.check_slip(run, held, [])
    assert not passed and "lock held" in detail


def test_slip_case_must_slip():
    run = Run("slip", 24 * US, 5, 258.5, rail=256.8, step=6.0)
    events = locked_record(band=5, end=24 * US, lock=[(0.0, 0)])
    passed, detail = bench.check_slip(run, events, [])
    assert not passed and "does not slip" in detail


@pytest.mark.parametrize("windows, passed", [(8.1, True), (4.0, False), (12.0, False)])
def test_timeout_window(windows, passed):
    run = Run("timeout", 30 * US, 3, 253.4, rail=254.0, step=7.0)
    close = 9 * US
    events = locked_record(band=3, close=close, end=30 * US, lock=[(0.0, 0)],
                           cal_fail=[(0.0, 0), (close + windows * bench.WINDOW, 1)])
    assert bench.check_timeout(run, events, [])[0] == passed


def test_manual_fails_when_park_closes():
    run = Run("manual", 16 * US, 4, 255.5)
    held = record(16 * US, **band_bits([(0.0, 0), (1.2 * US, 4)]),
                  cp_en=[(0.0, 0), (1.2 * US, 1)], lock=[(0.0, 0), (6 * US, 1)])
    assert bench.check_manual(run, held, [], code=4, written=0.35 * US)[0]
    parked = record(16 * US, **band_bits([(0.0, 0), (1.2 * US, 4)]),
                    cp_en=[(0.0, 0), (1.2 * US, 1)], lock=[(0.0, 0), (6 * US, 1)],
                    park=[(0.0, 0), (1.2 * US, 1), (2 * US, 0)])
    assert not bench.check_manual(run, parked, [], code=4, written=0.35 * US)[0]


@pytest.mark.parametrize("raw, skew, passed", [(0xEE, -4.6, True), (0x12, -4.6, False),
                                               (0x12, 4.6, True), (0xDC, -4.6, False)])
def test_monitor_reading_sign_and_scale(raw, skew, passed):
    bits = {f"r{k}": [(0.0, 0), (10 * US, (raw >> k) & 1)] for k in range(8)}
    events = record(16 * US, **bits)
    result = bench.check_monitor(None, events, [(15 * US, bench.MONITOR_SKEW)], skew=skew)
    assert result[0] == passed


def test_monitor_without_reading_fails():
    assert not bench.check_monitor(None, record(16 * US), [], skew=1.0)[0]


# lock rules

def windows(*errors, start=10 * US):
    return [(start + k * bench.WINDOW, 256 + error) for k, error in enumerate(errors)]


def changes(predicted):
    return [(change.level, change.rule) for change in predicted]


def test_lock_after_two_windows_within_one_count():
    assert changes(bench.lock_model(windows(3, 2, 1, 0))) == [(1, "two windows")]
    assert changes(bench.lock_model(windows(3, 1, 2, 1))) == []
    assert changes(bench.lock_model(windows(-1, 1))) == [(1, "two windows")]


def test_first_lock_ignores_the_older_sum():
    assert changes(bench.lock_model(windows(3, 3, 1, 1))) == [(1, "two windows")]


@pytest.mark.parametrize("error, expected", [(4, []), (5, [(0, "window")]), (-5, [(0, "window")])])
def test_one_window_more_than_4_off_loses(error, expected):
    # the three windows before sum to -3, so the sum of four stays within 2
    predicted = bench.lock_model(windows(0, 0, 1, -1, -1, -1, error))
    assert changes(predicted)[1:] == expected


@pytest.mark.parametrize("errors, rule", [((1, 1, 1), "sum"), ((-1, -1, -1), "sum"), ((1, 1, -1), None)])
def test_running_sum_loses(errors, rule):
    predicted = bench.lock_model(windows(0, 0, *errors))
    assert changes(predicted)[1:] == ([(0, rule)] if rule else [])


def test_relock_needs_the_sum():
    predicted = bench.lock_model(windows(0, 0, 9, 1, 1, 0, 0, 0))
    assert changes(predicted) == [(1, "two windows"), (0, "window"), (1, "relock")]
    assert predicted[2].time == pytest.approx(10 * US + 6 * bench.WINDOW)


def closed_record(count=256.0, end=20 * US, close=2 * US, lock=None):
    clk = clock("clk_logic", bench.REFERENCE / 2 * bench.TARGET / count, 3e-9, end)
    events = record(end, count, park=[(0.0, 0), (1 * US, 1), (close, 0)],
                    lock=lock or [(0.0, 0)])
    events.traces["clk_logic"] = clk
    return events


@pytest.mark.parametrize("count", [252.0, 256.0, 259.0])
def test_track_windows_count_known_answer(count):
    events = closed_record(count)
    found = events.track_windows(2 * US, 20 * US)
    assert len(found) >= 7
    assert all(n == count for _, n in found)
    spacing = np.diff([t for t, _ in found])
    assert spacing == pytest.approx(bench.WINDOW_CYCLES * 2 * count / (bench.TARGET * bench.REFERENCE), rel=1e-3)


def test_lock_rule_passes_on_the_due_window_only():
    events = closed_record()
    due = events.track_windows(2 * US, 20 * US)[1][0]
    good = closed_record(lock=[(0.0, 0), (due + 0.1 * US, 1)])
    passed, detail = bench.check_lock_rule(None, good, [], rule="two windows", level=1)
    assert passed, detail
    late = closed_record(lock=[(0.0, 0), (due + bench.WINDOW + 0.1 * US, 1)])
    assert not bench.check_lock_rule(None, late, [], rule="two windows", level=1)[0]
    early = closed_record(lock=[(0.0, 0), (due - 0.1 * US, 1)])
    assert not bench.check_lock_rule(None, early, [], rule="two windows", level=1)[0]


def test_lock_rule_needs_its_rule_shown():
    events = closed_record()
    due = events.track_windows(2 * US, 20 * US)[1][0]
    events = closed_record(lock=[(0.0, 0), (due + 0.1 * US, 1)])
    passed, detail = bench.check_lock_rule(None, events, [], rule="window", level=0)
    assert not passed and "no lock fall" in detail


def test_trial_window_follows_park():
    events = closed_record(close=9 * US)
    first, last = events.trial_window(0)
    period = 2 * 256.0 / (bench.TARGET * bench.REFERENCE)
    assert first == pytest.approx(1 * US + (bench.FIRST_COUNT_CYCLES - bench.SAMPLE_CYCLES) * period, abs=period)
    assert last - first == pytest.approx(bench.WINDOW, rel=1e-3)
    assert events.trial_window(2)[0] - first == pytest.approx(2 * bench.TRIAL_CYCLES * period, rel=1e-3)


@pytest.mark.parametrize("offset, passed", [(0.3 * US, True), (0.6 * US, False), (-0.1 * US, False)])
def test_partial_start_must_leave_over_200_edges(offset, passed):
    events = closed_record(close=9 * US)
    first, _ = events.trial_window(0)
    result, detail = bench.check_trial_disturbed(None, events, [], trial=0, start=first + offset)
    assert result == passed, detail


@pytest.mark.parametrize("offset, passed", [(1.8 * US, True), (1.2 * US, False)])
def test_partial_pause_must_leave_over_200_edges(offset, passed):
    events = closed_record(close=9 * US)
    first, _ = events.trial_window(2)
    assert bench.check_trial_disturbed(None, events, [], trial=2, stop=first + offset)[0] == passed


def gap_record(**extra):
    changes = dict(band_bits([(0.0, 0), (1 * US, 4), (8 * US, 4)]),
                   park=[(0.0, 0), (1 * US, 1), (9 * US, 0)],
                   lock=[(0.0, 0), (13 * US, 1), (15 * US, 0), (36 * US, 1)])
    changes.update(extra)
    return record(48 * US, **changes)


def test_gap_passes_on_relock_without_cal_fail():
    passed, detail = bench.check_gap(pair_run(), gap_record(), [], lost=14.5 * US, back=34.5 * US)
    assert passed, detail


@pytest.mark.parametrize("extra, message", [
    (dict(cal_fail=[(0.0, 0), (30 * US, 1)]), "cal_fail set"),
    (dict(lock=[(0.0, 0), (13 * US, 1), (15 * US, 0)]), "no lock after"),
    (dict(park=[(0.0, 0), (1 * US, 1), (9 * US, 0), (40 * US, 1)]), "a search ran"),
    (dict(lock=[(0.0, 0), (13 * US, 1), (15 * US, 0), (36 * US, 1), (40 * US, 0)]), "lock fell again"),
])
def test_gap_fails(extra, message):
    passed, detail = bench.check_gap(pair_run(), gap_record(**extra), [], lost=14.5 * US, back=34.5 * US)
    assert not passed and message in detail


# run logs

def test_clean_log_gives_the_end():
    text = (CASES / "logic_run_clean.log").read_text()
    assert bench.run_end(text, 17.5 * US) == pytest.approx(17.5 * US)


def test_stopped_log_may_end_early():
    text = (CASES / "logic_run_stopped.log").read_text()
    assert bench.run_end(text, 25 * US) == pytest.approx(15.23 * US)


@pytest.mark.parametrize("name", ["logic_run_no_library.log", "logic_run_short.log",
                                  "logic_run_no_end.log", "empty.txt"])
def test_broken_log_fails(name):
    with pytest.raises(bench.BenchError):
        bench.run_end((CASES / name).read_text(), 17.5 * US)


def test_search_takes_the_search_before_until():
    changes = dict(band_bits([(0.0, 0), (8 * US, 4), (15 * US, 6), (30 * US, 5)]),
                   park=[(0.0, 0), (1 * US, 1), (9 * US, 0), (16 * US, 1), (31 * US, 0)],
                   lock=[(0.0, 0), (13 * US, 1), (16 * US, 0)])
    events = record(40 * US, **changes)
    passed, detail = bench.check_search(pair_run(), events, [], until=15.5 * US)
    assert passed, detail
    assert not bench.check_search(pair_run(), events, [])[0]


def test_reference_return_fails_on_a_band_chosen_without_reference():
    changes = dict(band_bits([(0.0, 0), (8 * US, 4)]),
                   park=[(0.0, 0), (1 * US, 1), (4 * US, 0), (5 * US, 1), (9 * US, 0)],
                   lock=[(0.0, 0), (13 * US, 1)], cal_fail=[(0.0, 0), (3 * US, 1), (8 * US, 0)])
    events = record(20 * US, **changes)
    passed, detail = bench.check_reference_return(pair_run(), events, [], lost=0.0, back=6 * US)
    assert not passed and "without a reference" in detail
    changes["park"] = [(0.0, 0), (1 * US, 1), (9 * US, 0)]
    events = record(20 * US, **changes)
    passed, detail = bench.check_reference_return(pair_run(), events, [], lost=0.0, back=6 * US)
    assert passed, detail


# bench set-up

def test_missing_library_stops_the_bench(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "LOGIC_LIBRARY", Path("build/logic/missing.so"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main([]) == 1


def test_missing_reset_test_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "RESET_TEST", Path("scripts/missing_reset.sh"))
    with pytest.raises(bench.BenchError):
        bench.reset_test(bench.ROOT, tmp_path)


def test_unknown_run_is_refused():
    with pytest.raises(SystemExit):
        bench.main(["--only", "no_such_run"])


def test_every_case_has_a_unique_name():
    names = [name for run in bench.runs() for name, _ in run.checks]
    assert len(names) == len(set(names)) >= 8
