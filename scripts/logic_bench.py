#!/usr/bin/env python3
"""Closed-loop cases of the logic around the behavioural loop, and the logic's reset test."""

import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
LOGIC_LIBRARY = Path("build/logic/cadquadclock_logic_cosim.so")
VCO_SOURCE = Path("model/qvco.va")
COMMON_DECK = Path("benches/logic/logic_common.sp")
MONITOR_DECK = Path("benches/logic/logic_monitor.sp")
RESET_TEST = Path("scripts/logic_reset.sh")
# runs simulated side by side
RUNS_AT_ONCE = 4

REFERENCE = 125e6
VCO_NORM = 4e9
TARGET = 256
CLK_LOGIC = 62.5e6
WINDOW_CYCLES = 128
WINDOW = WINDOW_CYCLES / CLK_LOGIC
TRIAL_CYCLES = 144
LOSS_LIMIT = 10e-6
RESET_RELEASE = 200e-9
REG_CLOCK = 20e6
STEP = 80e-12
BAND_STEP = 5.0
YV1 = -0.14
VMID = 0.9

STATUS = 0x2
MONITOR_SKEW = 0x8
CONTROL = 0x0
BAND = 0x1
MANUAL, RELOCK, QMON_START, RECAL = 0x1, 0x2, 0x4, 0x8
PRESENT_EDGES = 200
# A synchronised count sampled at a clk_logic edge holds the reference edges from
# before the edge three cycles earlier, and a window's result shows from its last edge.
SAMPLE_CYCLES = 3
# park rises on the edge that ends the bias wait, the first trial's count is sampled
# from 79 cycles after it, and lock reaches reg_clk within a few of its cycles
FIRST_COUNT_CYCLES = 79
LOCK_LATENCY = 0.5e-6

STIMULUS = ["rst_n", "reference", "reg_clk", "reg_wr", "a3", "a2", "a1", "a0",
            "w7", "w6", "w5", "w4", "w3", "w2", "w1", "w0", "vco_enable"]
RECORDED = ["rst_n", "ref_buf", "clk_logic", "band2", "band1", "band0", "park", "cp_en",
            "lock", "cal_fail", "qmon_en", "qmon_strobe", "qmon_out",
            "r7", "r6", "r5", "r4", "r3", "r2", "r1", "r0"]


class BenchError(RuntimeError):
    pass


class EventError(ValueError):
    pass


# digital traces

class Trace:
    """A piecewise-constant digital signal; -1 marks an unknown value."""

    def __init__(self, name, times, values):
        self.name = name
        self.times = np.asarray(times, dtype=float)
        self.values = np.asarray(values, dtype=int)
        if self.times.size == 0:
            raise EventError(f"{name}: no events")
        if np.any(np.diff(self.times) < 0):
            raise EventError(f"{name}: events out of time order")

    def at(self, time):
        index = int(np.searchsorted(self.times, time, side="right")) - 1
        return int(self.values[index]) if index >= 0 else -1

    def changes(self, before, after, start=-math.inf, stop=math.inf):
        previous = np.concatenate([[-1], self.values[:-1]])
        hit = (previous == before) & (self.values == after)
        hit &= (self.times >= start) & (self.times <= stop)
        return self.times[hit]

    def rises(self, start=-math.inf, stop=math.inf):
        return self.changes(0, 1, start, stop)

    def falls(self, start=-math.inf, stop=math.inf):
        return self.changes(1, 0, start, stop)

    def ever(self, value, start, stop):
        if self.at(start) == value:
            return True
        inside = (self.times > start) & (self.times <= stop)
        return bool(np.any(self.values[inside] == value))

    def held(self, value, start, stop):
        return self.at(start) == value and not np.any(
            self.values[(self.times > start) & (self.times <= stop)] != value)


def combine(name, bits):
    """Bus trace from bit traces given most significant bit first."""
    times = np.unique(np.concatenate([bit.times for bit in bits]))
    values = np.zeros(times.size, dtype=int)
    unknown = np.zeros(times.size, dtype=bool)
    for bit in bits:
        index = np.searchsorted(bit.times, times, side="right") - 1
        level = np.where(index >= 0, bit.values[np.clip(index, 0, None)], -1)
        unknown |= level < 0
        values = 2 * values + np.clip(level, 0, 1)
    return Trace(name, times, np.where(unknown, -1, values))


def read_vcd(path):
    path = Path(path)
    if not path.is_file():
        raise EventError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if "$enddefinitions" not in text:
        raise EventError(f"{path}: no $enddefinitions, not a complete VCD file")

    header, body = text.split("$enddefinitions", 1)
    scale = 1e-15
    names = {}
    tokens = header.split()
    for k, token in enumerate(tokens):
        if token == "$timescale":
            scale = _timescale(path, tokens[k + 1:k + 3])
        if token == "$var":
            if k + 4 >= len(tokens) or tokens[k + 2] != "1":
                raise EventError(f"{path}: only one-bit variables are read")
            names[tokens[k + 3]] = tokens[k + 4]
    if not names:
        raise EventError(f"{path}: no variables")

    level = {"0": 0, "1": 1, "x": -1, "X": -1, "z": -1, "Z": -1, "u": -1, "U": -1}
    events = {name: ([], []) for name in names.values()}
    time = None
    for line in body.split("\n")[1:]:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line.startswith("#"):
            try:
                now = int(line[1:]) * scale
            except ValueError:
                raise EventError(f"{path}: bad time '{line}'") from None
            if time is not None and now < time:
                raise EventError(f"{path}: time goes backwards at '{line}'")
            time = now
            continue
        if line[0] not in level or line[1:] not in names:
            raise EventError(f"{path}: cannot read '{line}'")
        times, values = events[names[line[1:]]]
        times.append(0.0 if time is None else time)
        values.append(level[line[0]])
    return {name: Trace(name, *data) for name, data in events.items()}


def _timescale(path, fields):
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    text = "".join(fields).replace("$end", "")
    digits = text.rstrip("munpfs")
    unit = text[len(digits):]
    if digits not in ("1", "10", "100") or unit not in units:
        raise EventError(f"{path}: unknown timescale '{text}'")
    return int(digits) * units[unit]


class Events:
    def __init__(self, traces, end):
        missing = [name for name in RECORDED if name not in traces]
        if missing:
            raise EventError(f"signals missing from the record: {' '.join(missing)}")
        self.traces = traces
        self.end = end
        self.band = combine("band", [traces[n] for n in ("band2", "band1", "band0")])
        self.rdata = combine("reg_rdata", [traces[f"r{k}"] for k in range(7, -1, -1)])

    def __getitem__(self, name):
        return self.traces[name]

    def loop_closed(self, start=0.0, stop=math.inf):
        """Time at which park last opened in [start, stop]; None when the search never ended."""
        opened = self["park"].falls(start, stop)
        return float(opened[-1]) if opened.size else None

    def edges_before(self, times):
        """Reference rises strictly before each of times."""
        return np.searchsorted(self["ref_buf"].rises(), times, side="left")

    def trial_window(self, index):
        """Count window of trial `index` of the first search, valid while no trial before it was repeated."""
        park = self["park"].rises()
        if park.size == 0:
            raise EventError("park never rose, so there is no search")
        clk = self["clk_logic"].rises()
        base = int(np.searchsorted(clk, park[0], side="left")) - 1
        first = base + FIRST_COUNT_CYCLES - SAMPLE_CYCLES + TRIAL_CYCLES * index
        last = first + WINDOW_CYCLES
        if base < 0 or last >= clk.size:
            raise EventError(f"no clk_logic edges for trial {index}")
        return float(clk[first]), float(clk[last])

    def track_windows(self, closed, stop):
        """End time and reference count of each window after the loop closed at `closed`, as the logic counts them."""
        clk = self["clk_logic"].rises()
        choose = int(np.searchsorted(clk, closed, side="right")) - 1
        if choose < SAMPLE_CYCLES:
            raise EventError(f"no clk_logic edge before the loop closed at {closed * 1e6:.2f} us")
        windows = []
        k = 0
        while True:
            first = choose - SAMPLE_CYCLES + WINDOW_CYCLES * k
            result = choose + WINDOW_CYCLES * (k + 1)
            if result >= clk.size or clk[result] > stop:
                break
            edges = self.edges_before(clk[[first, result - SAMPLE_CYCLES]])
            windows.append((float(clk[result]), int(edges[1] - edges[0])))
            k += 1
        return windows

    def window_count(self, start, stop):
        """Reference edges in 256 feedback cycles, from clk_logic and ref_buf rises in [start, stop]."""
        logic = self["clk_logic"].rises(start, stop)
        reference = self["ref_buf"].rises(start, stop)
        if logic.size < 3 or reference.size < 3:
            raise EventError(f"too few clk_logic or ref_buf edges in "
                             f"{start * 1e6:.2f} to {stop * 1e6:.2f} us")
        f_logic = (logic.size - 1) / (logic[-1] - logic[0])
        f_reference = (reference.size - 1) / (reference[-1] - reference[0])
        return TARGET * f_reference / (2 * f_logic)


# lock rules

@dataclass
class Transition:
    time: float
    level: int
    rule: str
    errors: list


def lock_model(windows):
    """Lock changes that the lock rules give for windows after the loop closed, with relock clear.

    Lock is declared after two successive windows within 1 count of 256, and after a loss
    only once the sum of the last four windows is within 2 as well; the windows before a
    first lock drop out of that sum. It is lost on one window more than 4 off ('window')
    or on the sum beyond 2 ('sum').
    """
    lock = False
    previous_in_band = False
    relocking = False
    history = [0, 0, 0]
    changes = []
    for time, count in windows:
        error = count - TARGET
        in_band = abs(error) <= 1
        near = abs(error) <= 4
        total = error + sum(history)
        sum_ok = abs(total) <= 2
        recent = [error] + history
        history = [error, history[0], history[1]]
        if lock:
            if not (near and sum_ok):
                lock = False
                relocking = True
                changes.append(Transition(time, 0, "sum" if near else "window", recent))
        elif in_band and previous_in_band and (sum_ok or not relocking):
            lock = True
            if not relocking:
                history[2] = 0
            changes.append(Transition(time, 1, "two windows" if not relocking else "relock", recent))
        previous_in_band = in_band
    return changes


def lock_follows_rules(events, closed, stop):
    """Problems where the recorded lock departs from the rules applied to the counted windows."""
    predicted = lock_model(events.track_windows(closed, stop))
    lock = events["lock"]
    recorded = sorted([(t, 1) for t in lock.rises(closed, stop)] + [(t, 0) for t in lock.falls(closed, stop)])
    problems = []
    for k in range(max(len(predicted), len(recorded))):
        if k >= len(predicted):
            time, level = recorded[k]
            problems.append(f"lock {'rose' if level else 'fell'} at {microseconds(time)} against the rules")
            break
        change = predicted[k]
        what = f"lock {'rise' if change.level else 'fall'} due at {microseconds(change.time)} ({change.rule})"
        if k >= len(recorded):
            problems.append(f"{what} never came")
            break
        time, level = recorded[k]
        if level != change.level or not change.time < time <= change.time + LOCK_LATENCY:
            problems.append(f"{what}, lock {'rose' if level else 'fell'} at {microseconds(time)}")
            break
    return predicted, problems


# stimulus

def reference_edges(plan, end):
    """Toggle times of a reference given as (time, frequency) changes, phase-continuous.

    A frequency of zero stops the reference low; it starts again with a rising edge.
    """
    plan = sorted(plan)
    toggles = []
    level = 0
    next_toggle = None
    half = None
    for k, (start, frequency) in enumerate(plan):
        stop = plan[k + 1][0] if k + 1 < len(plan) else end
        if frequency <= 0:
            if level:
                toggles.append((start, 0))
                level = 0
            next_toggle = None
            continue
        new_half = 0.5 / frequency
        if next_toggle is None:
            next_toggle = start
        elif next_toggle > start:
            next_toggle = start + (next_toggle - start) * new_half / half
        half = new_half
        while next_toggle < stop:
            level ^= 1
            toggles.append((next_toggle, level))
            next_toggle += half
        if next_toggle is not None and next_toggle >= end:
            break
    return toggles


@dataclass
class Access:
    time: float
    address: int
    data: int | None = None


def schedule_accesses(accesses, period):
    """Cycle of each access, in order, one reg_clk cycle each; writes carry data."""
    slots = []
    last = -1
    for access in sorted(accesses, key=lambda a: a.time):
        cycle = max(math.ceil(access.time / period - 0.5), last + 1, 1)
        slots.append((cycle, access))
        last = cycle
    return slots


def host_events(accesses, period, end):
    events = []
    cycle = 0
    while cycle * period < end:
        events.append((cycle * period, "reg_clk", 0))
        events.append(((cycle + 0.5) * period, "reg_clk", 1))
        cycle += 1

    samples = []
    for cycle, access in schedule_accesses(accesses, period):
        # inputs change on the falling edge ahead of the rising edge that takes them
        begin = cycle * period
        finish = (cycle + 1) * period
        events.append((begin, "reg_wr", int(access.data is not None)))
        events.append((finish, "reg_wr", 0))
        for bit in range(4):
            events.append((begin, f"a{bit}", (access.address >> bit) & 1))
        if access.data is not None:
            for bit in range(8):
                events.append((begin, f"w{bit}", (access.data >> bit) & 1))
        else:
            samples.append((finish - 1e-9, access.address))
    return events, samples


def stimulus_table(events, end):
    state = {name: 0 for name in STIMULUS}
    state["vco_enable"] = 1
    rows = [(0.0, dict(state))]
    # times on a 1 fs grid, so rounding in the file never reorders two rows
    for time, name, value in sorted(((round(t * 1e15) / 1e15, n, v) for t, n, v in events),
                                    key=lambda e: e[0]):
        if name not in state:
            raise BenchError(f"no stimulus column '{name}'")
        if time > end:
            break
        state[name] = value
        if time == rows[-1][0]:
            rows[-1] = (time, dict(state))
        else:
            rows.append((time, dict(state)))
    return rows


def write_stimulus(path, rows):
    lines = ["* " + " ".join(STIMULUS)]
    for time, state in rows:
        lines.append(f"{time:.15e} " + " ".join(f"{state[name]}s" for name in STIMULUS))
    Path(path).write_text("\n".join(lines) + "\n")


# band plans

def band_parameters(code, count, step=BAND_STEP, rail=None):
    """QVCO parameters for bands whose count at the park level puts band `code` at `count`.

    rail is the count that band reaches at the end of its control range toward the target;
    it sets the clamp of the control voltage, and None keeps the model's own range.
    """
    scale = TARGET * 32 * REFERENCE / VCO_NORM
    y_code = (count / scale) ** 2
    yband = ((count + step) / scale) ** 2 - y_code
    y0 = y_code - code * yband
    # the whole tuning law is set here, so a refit of model/nominal.sp cannot move a case
    parameters = {"vco_fnorm": VCO_NORM, "vco_vmid": VMID, "vco_y0": y0, "vco_yband": yband,
                  "vco_yv1": YV1, "vco_yv2": 0.0, "vco_yv3": 0.0, "vco_yv4": 0.0}
    if rail is not None:
        swing = ((rail / scale) ** 2 - y_code) / YV1
        key = "vco_vmax" if swing > 0 else "vco_vmin"
        parameters[key] = VMID + swing
    return parameters


def band_counts(parameters):
    scale = TARGET * 32 * REFERENCE / VCO_NORM
    return [scale * math.sqrt(parameters["vco_y0"] + parameters["vco_yband"] * code)
            for code in range(8)]


def nearest_band(counts):
    distances = [abs(c - TARGET) for c in counts]
    return int(np.argmin(distances)), min(distances)


# runs

@dataclass
class Run:
    name: str
    length: float
    code: int
    count: float
    rail: float | None = None
    step: float = BAND_STEP
    reference: list = field(default_factory=lambda: [(50e-9, REFERENCE)])
    reg_clock: float = REG_CLOCK
    accesses: list = field(default_factory=list)
    vco_stop: float | None = None
    stop_on_loss: float | None = None
    qmon: dict = field(default_factory=dict)
    checks: list = field(default_factory=list)

    @property
    def parameters(self):
        return band_parameters(self.code, self.count, self.step, self.rail)

    @property
    def counts(self):
        return band_counts(self.parameters)

    @property
    def expected_band(self):
        return nearest_band(self.counts)[0]

    def stimulus(self):
        events = [(0.0, "rst_n", 0), (RESET_RELEASE, "rst_n", 1)]
        events += [(time, "reference", level) for time, level in reference_edges(self.reference, self.length)]
        host, samples = host_events(self.accesses, 1 / self.reg_clock, self.length)
        events += host
        if self.vco_stop is not None:
            events.append((self.vco_stop, "vco_enable", 0))
        return stimulus_table(events, self.length), samples


def deck_text(run, root, osdi, library):
    lines = [f"cadquadclock logic bench, run {run.name}",
             f".include {root / 'model/nominal.sp'}"]
    lines += [f".param {name}={value:.9g}" for name, value in run.parameters.items()]
    lines += [f".include {root / 'model/loop_model.sp'}",
              f".include {root / COMMON_DECK}",
              f'.model logic_core d_cosim simulation="{library}" delay=100p',
              '.model host_stimulus d_source(input_file="stimulus.txt")']
    if run.qmon:
        lines.append(f".include {root / MONITOR_DECK}")
        lines += [f".param qmon_{name}={value:.9g}" for name, value in run.qmon.items()]
    else:
        lines += ["atie qmon_out tie_low", ".model tie_low d_pulldown(load=1f)"]
    saved = "vctrl"
    stop = []
    if run.stop_on_loss is not None:
        lines += ["alock [lock] [lock_level] lock_level",
                  ".model lock_level dac_bridge(out_low=0 out_high=1 out_undef=0)"]
        saved += " lock_level"
        stop = [f"stop when v(lock_level) < 0.5 when time > {run.stop_on_loss:.6g}"]
    lines += [".control",
              f"pre_osdi {osdi}",
              "set num_threads=1",
              f"save {saved}"]
    lines += stop
    lines += [f"tran {STEP:.3g} {run.length:.6g} 0 {STEP:.3g} uic",
              "let stop_time = time[length(time) - 1]",
              "print stop_time",
              f"eprvcd {' '.join(RECORDED)} > events.vcd",
              "quit 0",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(run, root, folder, osdi, library):
    folder.mkdir(parents=True, exist_ok=True)
    rows, samples = run.stimulus()
    write_stimulus(folder / "stimulus.txt", rows)
    (folder / "run.sp").write_text(deck_text(run, root, osdi, library))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"run {run.name}: ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    try:
        end = run_end(text, run.length)
    except BenchError as error:
        raise BenchError(f"run {run.name}: {error}") from None
    return Events(read_vcd(folder / "events.vcd"), end), samples


def run_end(text, length):
    """End time of a run from its ngspice log, which must be clean and reach length unless stopped."""
    end = None
    stopped = False
    for line in text.splitlines():
        lowered = line.lower()
        # ngspice goes on after a code model fails to load or to read its file
        if any(word in lowered for word in ("error", "fatal", "cannot open", "failed")):
            raise BenchError(line.strip())
        if "condition met: stop" in lowered:
            stopped = True
        if lowered.startswith("stop_time = "):
            end = float(line.split("=")[1])
    if end is None:
        raise BenchError("no stop_time in the log")
    if not stopped and end < length - 1e-12:
        raise BenchError(f"stopped at {end * 1e6:.3f} us, short of {length * 1e6:.3f} us")
    return end


def reads(events, samples, address):
    return [(time, events.rdata.at(time)) for time, a in samples if a == address]


# case checks: each returns (passed, detail)

def microseconds(time):
    return f"{time * 1e6:.2f} us"


def check_search(run, events, samples, start=0.0, until=None):
    """The last search after start chose the nearer band and the loop holds lock until then."""
    until = events.end if until is None else until
    expected = run.expected_band
    closed = events.loop_closed(start, until)
    if closed is None:
        return False, "the band search never opened park"
    band = events.band.at(closed + 1e-9)
    lock = events["lock"]
    rises = lock.rises(closed, until)
    problems = []
    if band != expected:
        problems.append(f"band {band} chosen, expected {expected}")
    if rises.size == 0:
        problems.append("lock never asserted")
    elif lock.falls(rises[0], until).size:
        problems.append(f"lock fell at {microseconds(lock.falls(rises[0], until)[0])}")
    if lock.at(until) != 1:
        problems.append(f"lock low at {microseconds(until)}")
    if events["cal_fail"].at(until) != 0:
        problems.append(f"cal_fail set at {microseconds(until)}")
    count = events.window_count(until - 1e-6, until)
    if abs(count - TARGET) > 0.5:
        problems.append(f"the loop counts {count:.2f} at {microseconds(until)}")
    for time, value in reads(events, samples, STATUS):
        if rises.size and rises[0] + 1e-6 < time < until:
            seen = (value & 1, (value >> 1) & 1, (value >> 4) & 7)
            if value < 0 or seen != (1, 0, expected):
                problems.append(f"status reads 0x{value & 0xff:02x} at {microseconds(time)}")
    if problems:
        return False, "; ".join(problems)
    return True, (f"band {band} chosen, lock {microseconds(rises[0] - RESET_RELEASE)} after rst_n, "
                  f"count {count:.2f}")


def check_reference_return(run, events, samples, lost, back):
    """No band is chosen while the reference is missing, and the loop locks once it is back."""
    closed = events["park"].falls(lost, back)
    if closed.size:
        return False, (f"loop closed on band {events.band.at(closed[0] + 1e-9)} at "
                       f"{microseconds(closed[0])} without a reference")
    if not events["cal_fail"].ever(1, lost, back + WINDOW):
        return False, "cal_fail not shown while the reference was missing"
    passed, detail = check_search(run, events, samples, start=back)
    if not passed:
        return passed, detail
    lock = events["lock"].rises(back)
    return True, f"cal_fail shown meanwhile, {detail}, {microseconds(lock[0] - back)} after the reference"


def check_out_of_range(run, events, samples):
    expected = run.expected_band
    closed = events.loop_closed()
    if closed is None:
        return False, "the band search never opened park"
    band = events.band.at(closed + 1e-9)
    problems = []
    if band != expected:
        problems.append(f"band {band} chosen, expected {expected}")
    if not events["cal_fail"].held(1, closed + 1e-6, events.end):
        problems.append("cal_fail not held from 1 us after the choice")
    if events["lock"].ever(1, 0.0, events.end):
        problems.append("lock asserted")
    detail = f"band {band} chosen, counting {run.counts[band]:.1f}, cal_fail held, lock never asserted"
    return not problems, "; ".join(problems) or detail


def check_slip(run, events, samples):
    expected = run.expected_band
    closed = events.loop_closed()
    if closed is None:
        return False, "the band search never opened park"
    band = events.band.at(closed + 1e-9)
    count = events.window_count(closed + 2 * WINDOW, events.end)
    problems = []
    if band != expected:
        problems.append(f"band {band} chosen, expected {expected}")
    if abs(count - TARGET) < 0.3:
        problems.append(f"the loop does not slip (count {count:.2f})")
    if events["cal_fail"].at(events.end) != 0:
        problems.append("cal_fail set, the slip should show as loss of lock alone")
    lock = events["lock"]
    high = 0.0
    for rise in lock.rises(closed):
        falls = lock.falls(rise)
        high = max(high, (falls[0] if falls.size else events.end) - rise)
    if high > 4 * WINDOW + 1e-6:
        problems.append(f"lock held for {microseconds(high)}")
    if not lock.held(0, events.end - 2 * WINDOW, events.end):
        problems.append("lock high in the last two windows")
    slip = WINDOW / abs(count - TARGET) if count != TARGET else math.inf
    detail = f"band {band}, a cycle slipped every {microseconds(slip)}, lock high for at most {microseconds(high)}"
    return not problems, "; ".join(problems) or detail


def check_timeout(run, events, samples):
    expected = run.expected_band
    closed = events.loop_closed()
    if closed is None:
        return False, "the band search never opened park"
    band = events.band.at(closed + 1e-9)
    problems = []
    if band != expected:
        problems.append(f"band {band} chosen, expected {expected}")
    if events["cal_fail"].ever(1, closed, closed + 1e-6):
        problems.append("cal_fail set by the choice itself")
    rises = events["cal_fail"].rises(closed)
    windows = (rises[0] - closed) / WINDOW if rises.size else math.inf
    if not 7 <= windows <= 9:
        problems.append(f"cal_fail {windows:.1f} windows after the loop closed")
    if events["lock"].ever(1, closed, events.end):
        problems.append("lock asserted")
    detail = f"band {band}, cal_fail {windows:.1f} windows after the loop closed, lock never asserted"
    return not problems, "; ".join(problems) or detail


def check_manual(run, events, samples, code, written):
    ready = written + 2e-6
    problems = []
    park = events["park"]
    for rise in park.rises():
        falls = park.falls(rise)
        width = (falls[0] if falls.size else events.end) - rise
        problems.append(f"park asserted at {microseconds(rise)} for {width * 1e9:.0f} ns")
    if not events.band.held(code, ready, events.end):
        problems.append(f"band left code {code}")
    if not events["cp_en"].held(1, ready, events.end):
        problems.append("pump disabled")
    for time, value in reads(events, samples, STATUS):
        if time > ready and (value < 0 or (value >> 2) & 1):
            problems.append(f"search running at {microseconds(time)}")
    rises = events["lock"].rises()
    if rises.size == 0:
        problems.append("lock never asserted")
    detail = f"band {code} held, park open, pump on" + (
        f", lock {microseconds(rises[0] - RESET_RELEASE)} after rst_n" if rises.size else "")
    return not problems, "; ".join(problems) or detail


def check_loss(run, events, samples, event, what):
    lock = events["lock"]
    if lock.at(event) != 1:
        return False, f"lock low when the {what}"
    falls = lock.falls(event)
    if falls.size == 0 or falls[0] - event > LOSS_LIMIT:
        return False, f"lock not cleared within {microseconds(LOSS_LIMIT)} of the {what}"
    return True, f"lock cleared {microseconds(falls[0] - event)} after the {what}"


def check_lock_rule(run, events, samples, rule, level, stop=None):
    """Lock follows the rules after the loop closed, and one of its changes comes from `rule`."""
    stop = events.end if stop is None else stop
    closed = events.loop_closed(0.0, stop)
    if closed is None:
        return False, "the band search never opened park"
    predicted, problems = lock_follows_rules(events, closed, stop)
    shown = [change for change in predicted if change.rule == rule and change.level == level]
    if not shown:
        problems.append(f"no lock {'rise' if level else 'fall'} from the {rule} rule, windows "
                        + " ".join(f"{change.errors[0]:+d}" for change in predicted[:4]))
    if problems:
        return False, "; ".join(problems)
    change = shown[0]
    errors = " ".join(f"{error:+d}" for error in change.errors)
    return True, (f"lock {'rose' if level else 'fell'} at the window ending {microseconds(change.time)}, "
                  f"last windows {errors} counts from 256")


def check_trial_disturbed(run, events, samples, trial, start=None, stop=None):
    """The reference started or stopped inside a trial window that still counted over PRESENT_EDGES."""
    first, last = events.trial_window(trial)
    edge = start if start is not None else stop
    if not first < edge < last:
        return False, (f"the reference {'started' if start is not None else 'stopped'} at {microseconds(edge)}, "
                       f"outside trial {trial + 1} ({microseconds(first)} to {microseconds(last)})")
    span = (edge, last) if start is not None else (first, edge)
    counted = int(np.diff(events.edges_before(np.array(span)))[0])
    if counted <= PRESENT_EDGES:
        return False, f"trial {trial + 1} counted only {counted} edges, not a partial window"
    return True, f"trial {trial + 1} counted {counted} edges"


def check_partial_trial(run, events, samples, trial, start=None, stop=None, back=None):
    passed, detail = check_trial_disturbed(run, events, samples, trial, start, stop)
    if not passed:
        return passed, detail
    passed, more = check_search(run, events, samples, start=start if start is not None else back)
    return passed, f"{detail}, {more}" if passed else more


def check_gap(run, events, samples, lost, back):
    """With relock clear, the loop locks again after a gap in the reference without a search or cal_fail."""
    passed, detail = check_loss(run, events, samples, lost, "reference stopped")
    if not passed:
        return passed, detail
    problems = []
    if events["park"].rises(lost).size:
        problems.append("a search ran")
    if events["cal_fail"].ever(1, lost, events.end):
        problems.append(f"cal_fail set at {microseconds(events['cal_fail'].rises(lost)[0])}")
    lock = events["lock"]
    rises = lock.rises(back)
    if rises.size == 0:
        problems.append("no lock after the reference returned")
    elif not lock.held(1, rises[0], events.end):
        problems.append("lock fell again")
    count = events.window_count(events.end - 1e-6, events.end)
    if abs(count - TARGET) > 0.5:
        problems.append(f"the loop counts {count:.2f} at the end")
    if problems:
        return False, "; ".join(problems)
    return True, f"{detail}, lock {microseconds(rises[0] - back)} after the reference returned, cal_fail low"


def check_monitor(run, events, samples, skew):
    values = reads(events, samples, MONITOR_SKEW)
    if not values or values[-1][1] < 0:
        return False, "no monitor reading"
    raw = values[-1][1]
    reading = (raw - 256 if raw >= 128 else raw) / 4
    if abs(reading - skew) > 1:
        return False, f"reading {reading:.2f} codes against an injected {skew:.2f}"
    return True, f"reading {reading:.2f} codes against an injected {skew:.2f}"


# the cases

FIRST_WRITE = 0.6e-6
EVENT = 14.5e-6
LATE = 6.2e-6
LOSS = 30e-6
RETURN = 25e-6
GAP = 20e-6
# reference start inside the first trial of band_1_2_partial_start, and pause inside
# the third trial of band_2_3_partial_pause, from the trial times of those tunings
PARTIAL_START = 2.85e-6
PARTIAL_PAUSE = 8.95e-6
PAUSE = 3e-6
# a burst of 16 extra reference edges in the window that ends 17.29 us after the start
JUMP = 16.2e-6
JUMP_LENGTH = 128e-9


def status_at(time):
    return Access(time - 0.3e-6, STATUS)


def both(first, second):
    def check(run, events, samples):
        passed, detail = first(run, events, samples)
        if not passed:
            return passed, detail
        passed, more = second(run, events, samples)
        return passed, f"{detail}, {more}" if passed else more
    return check


def with_arguments(function, **arguments):
    return lambda run, events, samples: function(run, events, samples, **arguments)


def plain_pair(code, count, length=17.5e-6):
    name = f"band_{code}_{code + 1}"
    return Run(name, length, code, count, accesses=[status_at(length)],
               checks=[(name, check_search)])


def runs():
    stop = [(50e-9, REFERENCE), (EVENT, 0.0)]
    monitor_skew = -4.6
    return [
        plain_pair(0, 252.5),
        Run("band_1_2_slow_host", EVENT + 10.5e-6, 1, 254.5, reg_clock=5e6, reference=stop,
            stop_on_loss=EVENT,
            accesses=[status_at(EVENT)],
            checks=[("band_1_2", with_arguments(check_search, until=EVENT)),
                    ("reg_clk_5mhz", both(with_arguments(check_search, until=EVENT),
                                          with_arguments(check_loss, event=EVENT,
                                                         what="reference stopped")))]),
        Run("band_2_3_late_reference", LATE + 17e-6, 2, 252.5,
            reference=[(LATE, REFERENCE)],
            accesses=[Access(FIRST_WRITE, CONTROL, RELOCK), status_at(LATE + 17e-6)],
            checks=[("band_2_3", with_arguments(check_search, start=LATE)),
                    ("reference_late", with_arguments(check_reference_return, lost=0.0,
                                                      back=LATE))]),
        Run("band_3_4_reference_loss", EVENT + LOSS + RETURN, 3, 251.5,
            reference=stop + [(EVENT + LOSS, REFERENCE)],
            accesses=[Access(FIRST_WRITE, CONTROL, RELOCK), status_at(EVENT),
                      status_at(EVENT + LOSS + RETURN)],
            checks=[("band_3_4", with_arguments(check_search, until=EVENT)),
                    ("reference_stop", with_arguments(check_loss, event=EVENT,
                                                      what="reference stopped")),
                    ("reference_loss_relock", with_arguments(check_reference_return, lost=EVENT,
                                                             back=EVENT + LOSS))]),
        plain_pair(4, 252.5),
        Run("band_5_6_reference_step", EVENT + 10.5e-6, 5, 254.5,
            reference=[(50e-9, REFERENCE), (EVENT, 1.1 * REFERENCE)], stop_on_loss=EVENT,
            accesses=[status_at(EVENT)],
            checks=[("band_5_6", with_arguments(check_search, until=EVENT)),
                    ("reference_step", with_arguments(check_loss, event=EVENT,
                                                      what="reference stepped by 10 %"))]),
        Run("band_6_7_vco_stop", EVENT + 10.5e-6, 6, 254.5, vco_stop=EVENT, stop_on_loss=EVENT,
            accesses=[status_at(EVENT)],
            checks=[("band_6_7", with_arguments(check_search, until=EVENT)),
                    ("vco_stop", with_arguments(check_loss, event=EVENT, what="VCO stopped"))]),
        Run("vco_stop_reg_clk_50mhz", EVENT + 10.5e-6, 6, 253.5, reg_clock=50e6, vco_stop=EVENT,
            stop_on_loss=EVENT, accesses=[status_at(EVENT)],
            checks=[("reg_clk_50mhz", both(with_arguments(check_search, until=EVENT),
                                           with_arguments(check_loss, event=EVENT, what="VCO stopped")))]),
        Run("band_1_2_partial_start", PARTIAL_START + 20e-6, 1, 254.5,
            reference=[(PARTIAL_START, REFERENCE)], accesses=[status_at(PARTIAL_START + 20e-6)],
            checks=[("partial_first_trial", with_arguments(check_partial_trial, trial=0,
                                                           start=PARTIAL_START))]),
        Run("band_2_3_partial_pause", PARTIAL_PAUSE + PAUSE + 19e-6, 2, 254.5,
            reference=[(50e-9, REFERENCE), (PARTIAL_PAUSE, 0.0), (PARTIAL_PAUSE + PAUSE, REFERENCE)],
            accesses=[status_at(PARTIAL_PAUSE + PAUSE + 19e-6)],
            checks=[("partial_last_trial", with_arguments(check_partial_trial, trial=2, stop=PARTIAL_PAUSE,
                                                          back=PARTIAL_PAUSE + PAUSE))]),
        Run("band_4_5_reference_gap", EVENT + GAP + 14e-6, 4, 254.5,
            reference=stop + [(EVENT + GAP, REFERENCE)], accesses=[status_at(EVENT + GAP + 14e-6)],
            checks=[("reference_gap", with_arguments(check_gap, lost=EVENT, back=EVENT + GAP))]),
        Run("band_4_5_jump", JUMP + 4.5e-6, 4, 252.5, stop_on_loss=JUMP,
            reference=[(50e-9, REFERENCE), (JUMP, 2 * REFERENCE), (JUMP + JUMP_LENGTH, REFERENCE)],
            checks=[("two_window_lock", with_arguments(check_lock_rule, rule="two windows", level=1)),
                    ("one_window_loss", with_arguments(check_lock_rule, rule="window", level=0))]),
        Run("beyond_band_0", 17.5e-6, 0, 258.0, accesses=[status_at(17.5e-6)],
            checks=[("beyond_band_0", check_search)]),
        Run("beyond_band_7", 15e-6, 7, 254.0, accesses=[status_at(15e-6)],
            checks=[("beyond_band_7", check_search)]),
        Run("out_of_range_high", 14.5e-6, 0, 276.0,
            checks=[("out_of_range_high", check_out_of_range)]),
        Run("out_of_range_low", 12e-6, 7, 236.0,
            checks=[("out_of_range_low", check_out_of_range)]),
        Run("slip", 24e-6, 5, 258.5, rail=256.8, step=6.0,
            checks=[("slip", check_slip),
                    ("running_sum_loss", with_arguments(check_lock_rule, rule="sum", level=0))]),
        Run("lock_timeout", 27e-6, 3, 253.4, rail=254.0, step=7.0,
            checks=[("lock_timeout", check_timeout)]),
        Run("manual_monitor", 16e-6, 6, 255.5,
            accesses=[Access(FIRST_WRITE, BAND, 6), Access(FIRST_WRITE, CONTROL, MANUAL),
                      Access(3e-6, STATUS), Access(6e-6, CONTROL, MANUAL | QMON_START),
                      Access(15.5e-6, MONITOR_SKEW), status_at(16e-6)],
            qmon={"lsb": 10e-3, "skew": monitor_skew, "port": 0.7, "offset": 1.45},
            checks=[("manual", with_arguments(check_manual, code=6, written=FIRST_WRITE)),
                    ("monitor", with_arguments(check_monitor, skew=monitor_skew))]),
    ]


def reset_test(root, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run(["sh", str(root / RESET_TEST)], cwd=root, env=environment,
                            capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if line.startswith("unknown_outputs = ") and result.returncode == 0:
            return int(line.split("=")[1])
    raise BenchError(f"reset test failed: {(result.stdout + result.stderr).strip()[-400:]}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", nargs="+", metavar="RUN", help="run only these runs")
    parser.add_argument("--list", action="store_true", help="list the runs and their cases")
    options = parser.parse_args(argv)

    selected = runs()
    if options.list:
        for run in selected:
            print(run.name, " ".join(name for name, _ in run.checks))
        return 0
    if options.only:
        unknown = set(options.only) - {run.name for run in selected}
        if unknown:
            parser.error(f"no run {' '.join(sorted(unknown))}")
        selected = [run for run in selected if run.name in options.only]

    for tool in ("ngspice", "openvaf", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"error: {tool} is not on the PATH", file=sys.stderr)
            return 1
    if not (ROOT / LOGIC_LIBRARY).is_file():
        print(f"error: {LOGIC_LIBRARY} is missing, run make logic-cosim", file=sys.stderr)
        return 1

    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_bench_"))
    # every run loads the same copy, so a rebuild of the library during the bench changes nothing
    library = folder / LOGIC_LIBRARY.name
    shutil.copyfile(ROOT / LOGIC_LIBRARY, library)
    osdi = folder / "qvco.osdi"
    built = subprocess.run(["openvaf", str(ROOT / VCO_SOURCE), "-o", str(osdi)],
                           capture_output=True, text=True)
    if built.returncode != 0 or not osdi.is_file():
        print(f"error: openvaf failed on {VCO_SOURCE}\n{built.stdout}{built.stderr}", file=sys.stderr)
        return 1

    broken = False
    try:
        print(f"unknown_outputs = {reset_test(ROOT, folder)}", flush=True)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        broken = True

    failures = 0
    cases = 0
    # the runs are independent, so RUNS_AT_ONCE of them simulate side by side, each in its own
    # folder on one thread; their cases are judged and printed in the order of the runs
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        simulated = [pool.submit(simulate, run, ROOT, folder / run.name, osdi, library) for run in selected]
    for run, future in zip(selected, simulated):
        try:
            events, samples = future.result()
        except (BenchError, EventError) as error:
            print(f"error: {error}", file=sys.stderr)
            broken = True
            results = [(name, False, "run failed") for name, _ in run.checks]
        else:
            results = []
            for name, check in run.checks:
                try:
                    passed, detail = check(run, events, samples)
                except EventError as error:
                    passed, detail = False, str(error)
                results.append((name, passed, detail))
        for name, passed, detail in results:
            cases += 1
            failures += not passed
            print(f"case {name}: {'pass' if passed else 'FAIL'}, {detail}", flush=True)

    print(f"failures = {failures}")
    print(f"cases = {cases}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
