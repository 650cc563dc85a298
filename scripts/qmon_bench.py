#!/usr/bin/env python3
"""Reading error of the quadrature monitor at injected skews, converted by the monitor sequencer."""

import argparse
import math
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from bench_run import ROOT, BenchError, Corner, log, ngspice, printed  # noqa: E402
from logic_bench import EventError, combine, read_vcd  # noqa: E402

MONITOR = Path("spice/qmon.spice")
BENCH_DECK = Path("benches/qmon_bench.sp")
LIBRARY = Path("build/qmon/qmon_bench_cosim.so")

FREQUENCY = 4e9
EDGE = 30e-12
STEP = 5e-12
SKEWS = (-10, 10, -5, 5, 0)
LSB_DEG = 1.0

# sequencer timing, as set in rtl/qmon_bench_cosim.v
LOGIC_PERIOD = 2e-9
ENABLE_CYCLES = 150
SWITCH_CYCLES = 150
CODE_CYCLES = 13
STROBE_CYCLES = 3
START_CYCLE = 4

# conversions in the order the sequencer runs them, named by chop and exchange
CONVERSIONS = ("c00", "c01", "c10", "c11")
CHOP_SIGN = {"c00": 1, "c01": 1, "c10": -1, "c11": -1}
CODE_BITS = 5

# settling, read on the monitor's own filter and ladder nets before each strobe
FILTER = ("xmonitor.filt_p", "xmonitor.filt_n")
LADDER = ("xmonitor.ref_p", "xmonitor.ref_n")
WINDOW = 1e-9
SETTLED_CODES = 0.2


# conversion sequence

def sequence_cycles(enable=ENABLE_CYCLES, switch=SWITCH_CYCLES, code=CODE_CYCLES, strobe=STROBE_CYCLES):
    """Logic cycles from the start edge to the edge that loads the skew register."""
    conversion = strobe + (CODE_BITS - 1) * (code + strobe)
    return enable + conversion + (len(CONVERSIONS) - 1) * (switch + conversion) + 1


def strobe_cycles(enable=ENABLE_CYCLES, switch=SWITCH_CYCLES, code=CODE_CYCLES, strobe=STROBE_CYCLES):
    """Logic cycles from the start edge to each rising strobe, conversion by conversion."""
    conversion = strobe + (CODE_BITS - 1) * (code + strobe)
    first = [enable + index * (conversion + switch) for index in range(len(CONVERSIONS))]
    return [[start + bit * (code + strobe) for bit in range(CODE_BITS)] for start in first]


def start_time(period=LOGIC_PERIOD):
    return (START_CYCLE + 0.5) * period


def stop_time(period=LOGIC_PERIOD):
    return start_time(period) + (sequence_cycles() + 2) * period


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
    """Worst drift of the filter within a conversion and worst ladder error, both in codes.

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


# simulation

def deck_text(corner, monitor, library, skew):
    recorded = ["busy", "strobe"] + [f"code{k}" for k in range(CODE_BITS)]
    recorded += [f"{name}_{k}" for name in CONVERSIONS for k in range(CODE_BITS)]
    lines = [f"quadrature monitor bench, skew {skew:+g} deg",
             f'.include "{corner.header}"',
             f'.include "{corner.netlist}"',
             f'.include "{monitor}"',
             f".param skew={skew:g} period={1 / FREQUENCY:.6g} edge={EDGE:.6g}",
             f".param logic_period={LOGIC_PERIOD:.6g} start_time={start_time():.6g}",
             f'.include "{ROOT / BENCH_DECK}"',
             f'.model monitor_logic d_cosim simulation="{library}" delay=100p',
             # xspice lowers trtol to 1 for the whole circuit; the default of 7 takes
             # about 30% fewer analog steps and matches the benches without xspice
             ".option method=trap xtrtol=7",
             ".control",
             f"save v(qmon_out) {' '.join(f'v({net})' for net in FILTER + LADDER)}",
             f"tran {STEP:.3g} {stop_time():.6g}",
             f"eprvcd {' '.join(recorded)} > {vcd_name(skew)}",
             f"let filter = v({FILTER[0]}) - v({FILTER[1]})",
             f"let ladder = v({LADDER[0]}) - v({LADDER[1]})"]
    for index, cycles in enumerate(strobe_cycles()):
        for bit, cycle in enumerate(cycles):
            # the window closes on the clock edge, ahead of the strobe and its kickback
            edge = start_time() + cycle * LOGIC_PERIOD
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


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def check_settling(text, presented, rises):
    edges = [start_time() + cycle * LOGIC_PERIOD for cycles in strobe_cycles() for cycle in cycles]
    if len(rises) != len(edges) or any(not edge < rise < edge + LOGIC_PERIOD / 2
                                       for edge, rise in zip(edges, rises)):
        raise BenchError("the strobes do not rise on the cycles that the settling windows assume")
    shape = (len(CONVERSIONS), CODE_BITS)
    filter_levels = [[printed(text, f"filter_{i}_{b}") for b in range(shape[1])] for i in range(shape[0])]
    ladder_levels = [[printed(text, f"ladder_{i}_{b}") for b in range(shape[1])] for i in range(shape[0])]
    drift, error, step = settling(filter_levels, ladder_levels, presented)
    if drift > SETTLED_CODES or error > SETTLED_CODES:
        raise BenchError(f"not settled at the strobes: the filter moved {drift:.2f} codes within a conversion "
                         f"and the ladder stood {error:.2f} codes off its line, against {SETTLED_CODES}")
    return drift, error, step


def measure(corner, monitor, library, skews):
    readings = {}
    for skew in skews:
        before = children_seconds()
        text = ngspice(corner, run_name(skew), deck_text(corner, monitor, library, skew))
        codes, presented, rises = read_record(corner.folder / vcd_name(skew))
        drift, error, step = check_settling(text, presented, rises)
        readings[skew] = reading(codes)
        listed = " ".join(f"{name} {codes[name]}" for name in CONVERSIONS)
        print(f"skew {skew:+g} deg: {listed}, reads {readings[skew]:+.2f} deg, "
              f"cpu {children_seconds() - before:.0f} s; filter drift {drift:.3f} codes, "
              f"ladder {error:.3f} codes off its line of {step * 1e3:.3f} mV a code", flush=True)
    return readings


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--monitor", type=Path, default=MONITOR,
                        help="hand-written monitor top above its leaf cells")
    parser.add_argument("--library", type=Path, default=LIBRARY, help="d_cosim library of the sequencer")
    parser.add_argument("--skews", type=float, nargs="+", default=SKEWS, help="injected skews in degrees")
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
        readings = measure(corner, corner.folder / monitor.name, corner.folder / library.name, args.skews)
        error, skew = worst_error(readings)
    except BenchError as error:
        log(f"qmon_bench: {error}")
        return 1

    log(f"worst reading error at skew {skew:+g} deg, cpu {children_seconds():.0f} s in all")
    print(f"read_error_deg = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
