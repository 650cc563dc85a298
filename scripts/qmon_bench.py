#!/usr/bin/env python3
"""Reading error of the quadrature monitor at injected skews, converted by the monitor sequencer, with the
clocks from ideal drivers or from the clock buffers on running tanks."""

import argparse
import math
import resource
import shutil
import sys
import textwrap
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from bench_run import ROOT, BenchError, Corner, log, ngspice, printed  # noqa: E402
from edges import WaveformError, read_wrdata, rising_edges  # noqa: E402
from logic_bench import EventError, combine, read_vcd  # noqa: E402

MONITOR = Path("spice/qmon.spice")
BENCH_DECK = Path("benches/qmon_bench.sp")
BUFFERED_DECK = Path("benches/qmon_buffered.sp")
LIBRARY = Path("build/qmon/qmon_bench_cosim.so")

FREQUENCY = 4e9
EDGE = 30e-12
STEP = 10e-12
MAX_STEP = 200e-12
SKEWS = (-10, 10, -5, 5, 0)
LSB_DEG = 1.0

# sequencer timing, as set in rtl/qmon_bench_cosim.v
LOGIC_PERIOD = 2e-9
ENABLE_CYCLES = 12
SWITCH_CYCLES = 15
CODE_CYCLES = 4
STROBE_CYCLES = 3
START_CYCLE = 4

# conversions in the order the sequencer runs them, named by chop and exchange
CONVERSIONS = ("c00", "c01", "c10", "c11")
CHOP_SIGN = {"c00": 1, "c01": 1, "c10": -1, "c11": -1}
CODE_BITS = 5

# settling, read on the monitor's own held filter and ladder nets
FILTER = ("xmonitor.filt_p", "xmonitor.filt_n")
LADDER = ("xmonitor.ref_p", "xmonitor.ref_n")
WINDOW = 1e-9
TRACK_WINDOW = 2e-9
SETTLED_CODES = 0.2
# Settled, the detector's average still wanders by up to 0.16 codes between two windows
# at ff; 0.25 codes bounds the filter's residual at the hold to about 0.2 codes.
TRACKED_CODES = 0.25

# The clock sources run from CLOCK_LEAD before each track phase to CLOCK_TAIL after the
# edge that closes the hold, and rest high otherwise, which leaves every clock input low.
CLOCK_LEAD = 1e-9
CLOCK_TAIL = 1e-9

# Each clock source is a smooth wave, high - high/2 (1 + tanh(SHARPNESS sin(phase))), because
# a piecewise-linear source puts eight breakpoints in every 4 GHz cycle, and with it a run took
# half as many time points again. A sharpness of 3 gave the held detector levels of the former
# 30 ps linear edges within 0.3 % at tt. The source is gated on and off by tanh steps of
# GATE_TIME in the middle of a high phase, so it never jumps.
SHARPNESS = 3.0
GATE_TIME = 10e-12

# tanks of the buffered bench, each a side about its common mode
TANK_COMMON = 0.9
TANK_AMPLITUDE = 0.4

# With the clocks running, the steps that the truncation error allowed, 10 to 15 ps, left the
# held detector level up to 0.6 codes and the clock skew 0.25 deg off a run at 2 ps. At 5 ps
# both stay within 0.01 of it, and the strobe guard adds nothing. KLU takes the same steps as
# Sparse in about a quarter less CPU.
BUFFERED_MAX_STEP = 5e-12
BUFFERED_SOLVER = "klu"

# clock pairs whose rising edges give the skew that the buffers deliver
CLOCKS = ("ck_i", "ck_ib", "ck_q", "ck_qb")
CLOCK_PAIRS = (("ck_i", "ck_q"), ("ck_ib", "ck_qb"))
# a lagging edge further than this from a quarter period behind its leading edge is not its partner
PAIR_SLACK_DEG = 45
PERIOD_TOLERANCE = 0.05

# monitor supply with qmon_en low, before the start; the buffered clocks run through it
OFF_WINDOW = (-5e-9, -1e-9)

# The comparator regenerates in a few tens of ps, which steps of up to MAX_STEP resolve
# wrongly: a -9 code input once decided high. A source on its own node puts a corner
# every GUARD_STEP for GUARD_SPAN after each strobe edge, and ngspice steps on every corner.
GUARD_SPAN = 0.5e-9
GUARD_STEP = 10e-12


# conversion sequence

def strobe_cycles(enable=ENABLE_CYCLES, switch=SWITCH_CYCLES, code=CODE_CYCLES, strobe=STROBE_CYCLES):
    """Logic cycles from the start edge to each rising strobe, conversion by conversion.

    Each conversion tracks with code 0, loads code 16 and strobes after code cycles; after
    each strobe one edge sets the next trial bit and the next clears a rejected bit.
    """
    rows = []
    first = enable + code
    for _ in CONVERSIONS:
        rows.append([first + bit * (strobe + 1 + code) for bit in range(CODE_BITS)])
        first = rows[-1][-1] + strobe + switch + code
    return rows


def sequence_cycles(enable=ENABLE_CYCLES, switch=SWITCH_CYCLES, code=CODE_CYCLES, strobe=STROBE_CYCLES):
    """Logic cycles from the start edge to the edge that loads the skew register."""
    return strobe_cycles(enable, switch, code, strobe)[-1][-1] + strobe + 1


def track_cycles(enable=ENABLE_CYCLES, switch=SWITCH_CYCLES, code=CODE_CYCLES, strobe=STROBE_CYCLES):
    """For each conversion, the edge that sets code 0 (track) and the edge that sets code 16 (hold)."""
    rows = strobe_cycles(enable, switch, code, strobe)
    starts = [0] + [row[-1] + strobe for row in rows[:-1]]
    return [(begin, row[0] - code) for begin, row in zip(starts, rows)]


def start_time(period=LOGIC_PERIOD):
    return (START_CYCLE + 0.5) * period


def stop_time(period=LOGIC_PERIOD):
    return start_time(period) + (sequence_cycles() + 2) * period


def edge_time(cycle, period=LOGIC_PERIOD):
    return start_time(period) + cycle * period


def track_windows(period=LOGIC_PERIOD):
    """From the edge that sets code 0 to the edge that closes the hold, conversion by conversion."""
    return [(edge_time(begin, period), edge_time(hold, period)) for begin, hold in track_cycles()]


def clock_windows(period=LOGIC_PERIOD):
    return [(begin - CLOCK_LEAD, end + CLOCK_TAIL) for begin, end in track_windows(period)]


def clock_gates(delay, period, edge, windows):
    """Times at which a gated clock source opens and closes, one pair a window.

    Inside a window the source runs from its first falling edge, at delay + period/2 + k period,
    to its last complete rising edge, half a period later plus edge, and it opens and closes a
    quarter period outside those edges, in the middle of a high phase.
    """
    if period <= 0 or not 0 < edge < period / 2:
        raise BenchError(f"clock period {period} and edge {edge} do not make a pulse train")
    gates = []
    previous = 0.0
    for begin, end in windows:
        if not previous <= begin < end:
            raise BenchError(f"clock windows out of order at {begin:.4g} s")
        previous = end
        first = delay + period / 2 + math.ceil((begin - delay - period / 2) / period) * period
        count = math.floor((end - first - period / 2 - edge) / period) + 1
        if count < 1:
            raise BenchError(f"clock window at {begin:.4g} s holds no whole cycle")
        last = first + (count - 1) * period
        gates.append((first - period / 4, last + period / 2 + edge + period / 4))
    return gates


def clock_expression(delay, period, edge, windows, high):
    """Level of a gated clock source as a B-source expression of time.

    The wave crosses high/2 falling at delay + period/2 + edge/2 + k period and rising half a
    period later, the mid-points of the linear edges of a pulse train, and rests high outside
    the gates of clock_gates.
    """
    gates = clock_gates(delay, period, edge, windows)
    gate = " + ".join(f"tanh((time - {opened:.12g}) / {GATE_TIME:.6g}) - tanh((time - {closed:.12g}) / {GATE_TIME:.6g})"
                      for opened, closed in gates)
    fall = delay + period / 2 + edge / 2
    return (f"{high:.6g} - ({gate}) * {high / 4:.6g} * "
            f"(1 + tanh({SHARPNESS:g} * sin(2 * pi * (time - {fall:.12g}) / {period:.12g})))")


def clock_source(name, node, expression):
    """A B-source card, continued between words, since ngspice joins continuation lines with a space."""
    lines = textwrap.wrap(f"b{name} {node} 0 v = {expression}", 120, break_long_words=False, break_on_hyphens=False)
    return "\n+ ".join(lines)


def guard_points(edges, span=GUARD_SPAN, step=GUARD_STEP):
    """Corners every step for span after each edge, alternating 0 and 1 mV."""
    count = int(round(span / step))
    times = sorted({edge + k * step for edge in edges for k in range(count + 1)})
    if not times or times[0] <= 0:
        raise BenchError("step guard: no edges, or an edge at or before zero")
    return [(0.0, 0.0)] + [(time, 1e-3 * (index % 2)) for index, time in enumerate(times)]


def pwl_text(name, node, points):
    pairs = [f"{time:.12g} {level:.6g}" for time, level in points]
    lines = [f"{name} {node} 0 pwl("]
    for k in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[k:k + 8]))
    lines.append("+ )")
    return "\n".join(lines)


# buffered clocks

def tank_sources(skew):
    """Sine sources of the four tank nodes, the Q tank 90 + skew degrees behind the I tank."""
    phases = (("tank_ip", 0.0), ("tank_in", 180.0), ("tank_qp", -90.0 - skew), ("tank_qn", 90.0 - skew))
    return [f"v{node} {node} 0 sin({TANK_COMMON:g} {TANK_AMPLITUDE:g} {FREQUENCY:.6g} 0 0 {phase:.6g})"
            for node, phase in phases]


def edge_skews(lead, lag, period, windows):
    """Delay from each rising edge of lead inside the windows to the edge of lag nearest a quarter
    period later, in degrees of the period past 90, one value an edge."""
    lead = np.asarray(lead, dtype=float)
    lag = np.asarray(lag, dtype=float)
    if lead.ndim != 1 or lag.ndim != 1 or lag.size < 2:
        raise BenchError("clock skew needs two lists of edge times")
    if not (np.all(np.isfinite(lead)) and np.all(np.isfinite(lag))):
        raise BenchError("clock skew: an edge time is not finite")
    if np.any(np.diff(lead) <= 0) or np.any(np.diff(lag) <= 0):
        raise BenchError("clock skew: edge times out of order")
    if not period > 0 or not windows:
        raise BenchError(f"clock skew: period {period} or windows {windows!r} unusable")

    skews = []
    for begin, end in windows:
        inside = lead[(lead >= begin) & (lead <= end - period / 2)]
        expected = (end - period / 2 - begin) / period
        if inside.size < max(2, expected - 1):
            raise BenchError(f"{inside.size} clock edges between {begin * 1e9:.2f} and {end * 1e9:.2f} ns, "
                             f"expected {expected:.0f}")
        cycles = np.diff(inside)
        if np.any(np.abs(cycles - period) > PERIOD_TOLERANCE * period):
            worst = cycles[np.argmax(np.abs(cycles - period))]
            raise BenchError(f"a clock cycle of {worst * 1e12:.1f} ps against a period of {period * 1e12:.1f} ps")

        target = inside + period / 4
        after = np.searchsorted(lag, target).clip(1, lag.size - 1)
        nearer = np.abs(lag[after] - target) < np.abs(lag[after - 1] - target)
        partner = np.where(nearer, lag[after], lag[after - 1])
        skew = (partner - inside) / period * 360 - 90
        if np.any(np.abs(skew) > PAIR_SLACK_DEG):
            raise BenchError(f"the lagging clock has no edge within {PAIR_SLACK_DEG} deg of a quarter period "
                             f"after the edge at {inside[np.argmax(np.abs(skew))] * 1e9:.3f} ns")
        skews.append(skew)
    return np.concatenate(skews)


def clock_skews(path, threshold, windows, period=1 / FREQUENCY):
    """Mean skew of ck_q against ck_i and of ck_qb against ck_ib over the windows, in degrees."""
    try:
        waveform = read_wrdata(path)
        edges = {name: rising_edges(waveform.time, waveform.column(name), threshold) for name in CLOCKS}
    except WaveformError as error:
        raise BenchError(str(error)) from None
    return tuple(float(np.mean(edge_skews(edges[lead], edges[lag], period, windows))) for lead, lag in CLOCK_PAIRS)


# reading

def reading(codes):
    """Skew in degrees from the four codes; the chop-high conversions count negative."""
    missing = [name for name in CONVERSIONS if name not in codes]
    if missing:
        raise BenchError(f"no code for {' '.join(missing)}")
    for name in CONVERSIONS:
        value = codes[name]
        if not isinstance(value, int) or not 0 <= value < 2 ** CODE_BITS:
            raise BenchError(f"code {name} = {value!r} is not a {CODE_BITS}-bit code")
    return sum(CHOP_SIGN[name] * codes[name] for name in CONVERSIONS) / len(CONVERSIONS) * LSB_DEG


def worst_error(readings):
    """Largest |reading - injected skew| and the skew at which it occurs."""
    if not readings:
        raise BenchError("no readings")
    worst = None
    for skew, value in readings.items():
        if not (math.isfinite(skew) and math.isfinite(value)):
            raise BenchError(f"reading {value} at skew {skew} is not finite")
        error = abs(value - skew)
        if worst is None or error > worst[0]:
            worst = (error, skew)
    return worst


def worst_buffered_error(results):
    """Largest difference between a reading and the skew of either clock pair, and the injected
    skew at which it occurs; results map each injected skew to its reading and both clock skews."""
    if not results:
        raise BenchError("no readings")
    worst = None
    for injected, (value, *skews) in results.items():
        if len(skews) != len(CLOCK_PAIRS) or not all(math.isfinite(figure) for figure in (injected, value, *skews)):
            raise BenchError(f"reading {value} against clock skews {skews} at skew {injected} is not usable")
        error = max(abs(value - skew) for skew in skews)
        if worst is None or error > worst[0]:
            worst = (error, injected)
    return worst


def read_codes(path):
    return read_record(path)[0]


def read_record(path):
    """The four codes at the end of a record of the sequencer's outputs, the codes presented at
    every strobe (a row a conversion) and the times at which the strobes rose."""
    try:
        traces = read_vcd(path)
        names = ["busy", "strobe"] + [f"code{k}" for k in range(CODE_BITS)]
        names += [f"{name}_{k}" for name in CONVERSIONS for k in range(CODE_BITS)]
        missing = [name for name in names if name not in traces]
        if missing:
            raise BenchError(f"{path}: signals missing from the record: {' '.join(missing)}")
        end = max(float(trace.times[-1]) for trace in traces.values())

        busy = traces["busy"]
        if busy.rises().size == 0 or busy.falls().size == 0 or busy.at(end) != 0:
            raise BenchError(f"{path}: the conversion sequence did not run to its end")
        strobes = traces["strobe"].falls()
        if strobes.size != len(CONVERSIONS) * CODE_BITS:
            raise BenchError(f"{path}: {strobes.size} strobes, expected {len(CONVERSIONS) * CODE_BITS}")

        trial = combine("code", [traces[f"code{k}"] for k in range(CODE_BITS - 1, -1, -1)])
        presented = [[trial.at(time - 1e-13) for time in strobes[k:k + CODE_BITS]]
                     for k in range(0, strobes.size, CODE_BITS)]
        rises = traces["strobe"].rises()
        if rises.size != strobes.size:
            raise BenchError(f"{path}: {rises.size} strobes rose and {strobes.size} fell")

        # the monitor tracks while the code is 0, so from the first strobe of a conversion
        # to a cycle after its last, which covers the last decision, the code never may be
        for first, last in zip(rises[::CODE_BITS], rises[CODE_BITS - 1::CODE_BITS] + LOGIC_PERIOD):
            if trial.ever(0, first, last):
                raise BenchError(f"{path}: the code passed through 0 between {first * 1e9:.2f} and "
                                 f"{last * 1e9:.2f} ns, which opens the hold")
        codes = {}
        for index, name in enumerate(CONVERSIONS):
            bits = [traces[f"{name}_{k}"] for k in range(CODE_BITS - 1, -1, -1)]
            codes[name] = combine(name, bits).at(end)
            if codes[name] < 0:
                raise BenchError(f"{path}: unknown code {name}")

            # the last trial of a conversion differs from its result in bit 0 at most,
            # which catches a code read back in the wrong bit order
            last = strobes[(index + 1) * CODE_BITS - 1]
            tried = trial.at(last - 1e-13)
            if tried < 0 or codes[name] | 1 != tried:
                raise BenchError(f"{path}: code {name} = {codes[name]} does not follow its last trial {tried}")
    except EventError as error:
        raise BenchError(str(error)) from None
    return codes, presented, rises


def settling(filter_levels, ladder_levels, trial_codes):
    """Worst drift of the held filter within a conversion and worst ladder error, both in codes.

    Each argument holds one row a conversion and one column a strobe. The ladder's step comes from
    a straight line through its levels against the codes presented, so a tap that has not settled
    since the last code change stands off the line.
    """
    filter_levels = np.asarray(filter_levels, dtype=float)
    ladder_levels = np.asarray(ladder_levels, dtype=float).ravel()
    trial_codes = np.asarray(trial_codes, dtype=float).ravel()
    if filter_levels.ndim != 2 or filter_levels.shape[1] < 2 or ladder_levels.size != trial_codes.size:
        raise BenchError("settling needs a filter level and a ladder level at every strobe")
    if not (np.all(np.isfinite(filter_levels)) and np.all(np.isfinite(ladder_levels))):
        raise BenchError("settling: a level is not finite")
    if np.unique(trial_codes).size < 2:
        raise BenchError("settling: the ladder was read at one code only")
    step, offset = np.polyfit(trial_codes, ladder_levels, 1)
    if step <= 0:
        raise BenchError(f"the ladder falls with the code ({step * 1e3:.3f} mV a code)")
    ladder_error = np.max(np.abs(ladder_levels - (offset + step * trial_codes))) / step
    filter_drift = np.max(np.abs(filter_levels[:, -1] - filter_levels[:, 0])) / step
    return float(filter_drift), float(ladder_error), float(step)


def tracking(early, late, step):
    """Worst change of the filter between the last two TRACK_WINDOW before each hold, in codes."""
    early = np.asarray(early, dtype=float)
    late = np.asarray(late, dtype=float)
    if early.size != len(CONVERSIONS) or late.size != early.size:
        raise BenchError("tracking needs two filter levels before every hold")
    if not (np.all(np.isfinite(early)) and np.all(np.isfinite(late))) or not step > 0:
        raise BenchError("tracking: a level or the step is not finite")
    return float(np.max(np.abs(late - early)) / step)


def off_current(text):
    """Monitor supply current with qmon_en low, in uA; the supply source sinks it."""
    try:
        return -printed(text, "monitor_off") * 1e6
    except ValueError:
        raise BenchError("monitor_off is not a number") from None


# simulation

def gated_clocks(corner, skew):
    period = 1 / FREQUENCY
    phase_i = period
    phase_q = period * (1 + (90 + skew) / 360)
    windows = clock_windows()
    # the drivers invert, so each source runs half a period ahead of its clock
    sources = [("vi", "in_i", phase_i + period / 2), ("vib", "in_ib", phase_i),
               ("vq", "in_q", phase_q + period / 2), ("vqb", "in_qb", phase_q)]
    lines = [f"* clock sources, Q {90 + skew:g} deg behind I, resting high while the hold is closed"]
    lines += [clock_source(name, node, clock_expression(delay, period, EDGE, windows, corner.vdd))
              for name, node, delay in sources]
    return lines


def deck_text(corner, monitor, library, skew, buffered=False):
    recorded = ["busy", "strobe"] + [f"code{k}" for k in range(CODE_BITS)]
    recorded += [f"{name}_{k}" for name in CONVERSIONS for k in range(CODE_BITS)]
    if buffered:
        title = f"quadrature monitor on its clock buffers, skew {skew:+g} deg"
        bench = BUFFERED_DECK
        sources = [f"* tank sources, Q {90 + skew:g} deg behind I, running through every conversion"]
        sources += tank_sources(skew)
        clocks = [f"v({name})" for name in CLOCKS]
    else:
        title = f"quadrature monitor bench, skew {skew:+g} deg"
        bench = BENCH_DECK
        sources = gated_clocks(corner, skew)
        clocks = []
    lines = [title,
             f'.include "{corner.header}"',
             f'.include "{corner.netlist}"',
             f'.include "{monitor}"',
             f".param logic_period={LOGIC_PERIOD:.6g} start_time={start_time():.6g}",
             f'.include "{ROOT / bench}"']
    lines += sources
    if not buffered:
        strobes = [edge_time(cycle) for cycles in strobe_cycles() for cycle in cycles]
        lines += ["* step guard at every strobe, on a node of its own",
                  pwl_text("vguard", "guard", guard_points(strobes))]
    lines += [f'.model monitor_logic d_cosim simulation="{library}" delay=100p',
              # xspice lowers trtol to 1 for the whole circuit; the default of 7 takes
              # about 30% fewer analog steps and matches the benches without xspice
              ".option method=trap xtrtol=7" + (f" {BUFFERED_SOLVER}" if buffered else ""),
              ".control",
              f"save v(qmon_out) i(vmonitor) {' '.join([f'v({net})' for net in FILTER + LADDER] + clocks)}",
              f"tran {STEP:.3g} {stop_time():.6g} 0 {BUFFERED_MAX_STEP if buffered else MAX_STEP:.3g}",
              f"eprvcd {' '.join(recorded)} > {vcd_name(skew)}"]
    if clocks:
        lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {clocks_name(skew)} {' '.join(clocks)}"]
    lines += [f"let filter = v({FILTER[0]}) - v({FILTER[1]})",
              f"let ladder = v({LADDER[0]}) - v({LADDER[1]})",
              f"meas tran monitor_off avg i(vmonitor) from={start_time() + OFF_WINDOW[0]:.6g} "
              f"to={start_time() + OFF_WINDOW[1]:.6g}"]
    for index, (_, hold) in enumerate(track_cycles()):
        edge = edge_time(hold)
        # the detector's average wanders by about 0.5 mV from one ns to the next at ff, so
        # each window spans two
        lines += [f"meas tran tracked_{index}_early avg filter from={edge - 2 * TRACK_WINDOW:.6g} "
                  f"to={edge - TRACK_WINDOW:.6g}",
                  f"meas tran tracked_{index}_late avg filter from={edge - TRACK_WINDOW:.6g} to={edge:.6g}"]
    for index, cycles in enumerate(strobe_cycles()):
        for bit, cycle in enumerate(cycles):
            # the window closes on the clock edge, ahead of the strobe and its kickback
            edge = edge_time(cycle)
            span = f"from={edge - WINDOW:.6g} to={edge:.6g}"
            lines += [f"meas tran filter_{index}_{bit} avg filter {span}",
                      f"meas tran ladder_{index}_{bit} avg ladder {span}"]
    lines += [".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run_name(skew):
    return f"skew{'m' if skew < 0 else 'p'}{abs(skew):g}"


def vcd_name(skew):
    return f"codes_{run_name(skew)}.vcd"


def clocks_name(skew):
    return f"clocks_{run_name(skew)}.dat"


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def check_settling(text, presented, rises):
    edges = [edge_time(cycle) for cycles in strobe_cycles() for cycle in cycles]
    if len(rises) != len(edges) or any(not edge < rise < edge + LOGIC_PERIOD / 2
                                       for edge, rise in zip(edges, rises)):
        raise BenchError("the strobes do not rise on the cycles that the settling windows assume")
    shape = (len(CONVERSIONS), CODE_BITS)
    filter_levels = [[printed(text, f"filter_{i}_{b}") for b in range(shape[1])] for i in range(shape[0])]
    ladder_levels = [[printed(text, f"ladder_{i}_{b}") for b in range(shape[1])] for i in range(shape[0])]
    drift, error, step = settling(filter_levels, ladder_levels, presented)
    moved = tracking([printed(text, f"tracked_{i}_early") for i in range(shape[0])],
                     [printed(text, f"tracked_{i}_late") for i in range(shape[0])], step)
    if drift > SETTLED_CODES or error > SETTLED_CODES or moved > TRACKED_CODES:
        raise BenchError(f"not settled: the filter moved {moved:.2f} codes between the last two "
                         f"{TRACK_WINDOW * 1e9:g} ns of tracking (against {TRACKED_CODES}) and "
                         f"{drift:.2f} codes while held, and the ladder stood {error:.2f} codes off "
                         f"its line (both against {SETTLED_CODES})")
    return drift, error, step, moved


def measure(corner, monitor, library, skews, buffered=False):
    """Reading at each skew, or with buffered the reading and the skews of both clock pairs."""
    results = {}
    currents = []
    steps = []
    for skew in skews:
        before = children_seconds()
        text = ngspice(corner, run_name(skew), deck_text(corner, monitor, library, skew, buffered))
        codes, presented, rises = read_record(corner.folder / vcd_name(skew))
        drift, error, step, moved = check_settling(text, presented, rises)
        currents.append(off_current(text))
        steps.append(step)
        value = reading(codes)
        listed = " ".join(f"{name} {codes[name]}" for name in CONVERSIONS)
        print(f"skew {skew:+g} deg: {listed}, reads {value:+.2f} deg, "
              f"cpu {children_seconds() - before:.0f} s; filter moved {moved:.3f} codes before the hold "
              f"and {drift:.3f} codes while held, ladder {error:.3f} codes off its line of "
              f"{step * 1e3:.3f} mV a code", flush=True)
        if not buffered:
            results[skew] = value
            continue

        clocks = clock_skews(corner.folder / clocks_name(skew), corner.vdd / 2, track_windows())
        results[skew] = (value, *clocks)
        print(f"skew {skew:+g} deg at the tanks: reads {value:+.2f} deg against clock skews of "
              f"{clocks[0]:+.3f} deg from I to Q and {clocks[1]:+.3f} deg from Ib to Qb, "
              f"{max(abs(value - clock) for clock in clocks):.2f} deg off", flush=True)
    return results, max(currents), float(np.mean(steps))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--monitor", type=Path, default=MONITOR,
                        help="hand-written monitor top above its leaf cells")
    parser.add_argument("--library", type=Path, default=LIBRARY, help="d_cosim library of the sequencer")
    parser.add_argument("--skews", type=float, nargs="+", default=SKEWS, help="injected skews in degrees")
    parser.add_argument("--buffered", action="store_true",
                        help="drive the monitor from the clock buffers on running tanks")
    args = parser.parse_args(argv)

    try:
        corner = Corner()
        monitor = (ROOT / args.monitor).resolve()
        library = (ROOT / args.library).resolve()
        for path in (monitor, library):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")

        # every skew runs the same library and top, even if either is rebuilt meanwhile
        for path in (monitor, library):
            shutil.copyfile(path, corner.folder / path.name)
        results, current, step = measure(corner, corner.folder / monitor.name, corner.folder / library.name,
                                         args.skews, args.buffered)
        error, skew = (worst_buffered_error if args.buffered else worst_error)(results)
    except BenchError as error:
        log(f"qmon_bench: {error}")
        return 1

    log(f"worst reading error at skew {skew:+g} deg, cpu {children_seconds():.0f} s in all")
    print(f"read_error_deg = {error:.3f}")
    print(f"off_current_ua = {current:.4f}")
    print(f"ladder_step_mv = {step * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
