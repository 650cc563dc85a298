#!/usr/bin/env python3
"""Highest tank frequency that div_inbuf and div2_cml divide by exactly two, loaded by cml2cmos."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from bench_run import ROOT, BenchError, Corner, log, ngspice  # noqa: E402
from edges import WaveformError, falling_edges, read_wrdata, rising_edges  # noqa: E402

# a sweep of the extracted cells takes about 20 s a step, so it ends at 6.0 GHz
START_MHZ = 3600
STEP_MHZ = 100
TOP_MHZ = 6000

TANK_SWING = 0.2
TANK_RESISTANCE = 250.0
TANK_INDUCTANCE = 1e-9
SWING_TOLERANCE = 0.1
# div_inbuf's input capacitance (about 5.8 fF a side) comes off the tank capacitor,
# which keeps the tank tuned to the drive
INPUT_LOAD = 6e-15

# tspc_div16's clock input draws the charge of 7.3 to 7.4 fF from cml2cmos at tt, ss and ff.
# A MIM stands in for it because it halves the run time. It is 7.6 fF at tt, 6.1 fF at ff and
# 9.3 fF at ss, where it reads about 0.2 GHz below a bench with tspc_div16 itself.
CLOCK_LOAD_SIDE = 1.8

SETTLE = 4e-9
WINDOW_CYCLES = 32
MAX_STEP = 1e-12
MIN_STEPS_PER_CYCLE = 50
SPAN_TOLERANCE = 0.1
INPUT_HYSTERESIS = 0.05
# an output edge counts only once cml2cmos has swung from below 10 % to above 90 % of vdd
OUTPUT_HYSTERESIS = 0.4

SUPPORT_CELLS = ("bias_cgm", "cml2cmos")
TESTED_CELLS = ("div_inbuf", "div2_cml")


def defined_cells(path):
    text = Path(path).read_text(errors="replace")
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def support_includes(corner):
    """Include lines for the schematic netlists of the cells around the two under test."""
    defined = defined_cells(corner.netlist)
    missing = [cell for cell in TESTED_CELLS if cell not in defined]
    if missing:
        raise BenchError(f"{corner.netlist} defines no {' or '.join(missing)}")

    # ngspice keeps the first of two definitions without a warning, so a cell that the
    # corner's netlist already holds is not included a second time
    lines = []
    for cell in SUPPORT_CELLS:
        if cell in defined:
            continue
        path = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"{path} is missing; write it with make netlists")
        lines.append(f'.include "{path}"')
    return "\n".join(lines)


def timing(frequency):
    period = 1.0 / frequency
    start = SETTLE
    stop = start + WINDOW_CYCLES * period
    step = min(MAX_STEP, period / MIN_STEPS_PER_CYCLE)
    return period, start, stop, step


def deck(corner, frequency, includes, data):
    period, start, stop, step = timing(frequency)
    capacitance = 1.0 / ((2 * np.pi * frequency) ** 2 * TANK_INDUCTANCE) - INPUT_LOAD
    current = TANK_SWING / TANK_RESISTANCE
    tank = []
    for side, phase in (("p", 0), ("n", 180)):
        node = f"tank_{side}"
        tank += [f"i{node} cm {node} sin(0 {current:.6g} {frequency:.6g} 0 0 {phase})",
                 f"r{node} {node} cm {TANK_RESISTANCE:g}",
                 f"l{node} {node} cm {TANK_INDUCTANCE:g}",
                 f"c{node} {node} cm {capacitance:.6g}"]
    tank = "\n".join(tank)

    # a noiseless run of the symmetric halver would stay on its balanced state, so its
    # outputs start 0.1 V apart, around the common mode that cml2cmos's coupling
    # capacitors are charged to, which avoids a slow start of cml2cmos
    return f"""div_inbuf, div2_cml and cml2cmos on a {TANK_SWING} V tank at {frequency / 1e9:.1f} GHz
{corner.includes()}
{includes}
.option method=trap
vdd vdd 0 {{vdd}}
vcm cm 0 {{vdd/2}}
xbias vdd 0 vbn vbp bias_cgm
{tank}
xbuf vdd 0 tank_p tank_n ck_p ck_n vbn div_inbuf
xhalf vdd 0 ck_p ck_n half_p half_n vbn div2_cml
xconv vdd 0 half_p half_n half vbn cml2cmos
xclock half 0 sky130_fd_pr__cap_mim_m3_1 W={CLOCK_LOAD_SIDE} L={CLOCK_LOAD_SIDE} MF=1 m=1
.ic v(half_p)={corner.vdd - 0.2:.4g} v(half_n)={corner.vdd - 0.3:.4g}
.control
tran {step:.3g} {stop + 2 * period:.6g} 0 {step:.3g}
set wr_singlescale
set wr_vecnames
let tank = v(tank_p) - v(tank_n)
let clock = v(ck_p) - v(ck_n)
let halved = v(half_p) - v(half_n)
let out = v(half)
wrdata {data} tank clock halved out
.endc
.end
"""


def halving_fault(input_edges, rising, falling, start, stop, cycles, tolerance=SPAN_TOLERANCE):
    """Why the output does not divide the input by exactly two within [start, stop), or None.

    Every output period, from either edge, is measured in input periods by
    interpolating the count of input edges, and must span two of them. The
    whole train must also keep its phase, and each edge must appear once for
    every two input cycles of the window.
    """
    input_edges = np.sort(np.asarray(input_edges, dtype=float))
    rising = np.sort(np.asarray(rising, dtype=float))
    falling = np.sort(np.asarray(falling, dtype=float))

    # input edges must cover the window
    if input_edges.size < 2 or input_edges[0] > start or input_edges[-1] < stop:
        raise BenchError("the input edges do not cover the window")
    inside = np.count_nonzero((input_edges >= start) & (input_edges < stop))
    if abs(inside - cycles) > 1:
        raise BenchError(f"{inside} input edges in a window of {cycles} cycles")

    rising = rising[(rising >= start) & (rising < stop)]
    falling = falling[(falling >= start) & (falling < stop)]
    expected = cycles / 2
    for name, edges in (("rising", rising), ("falling", falling)):
        if abs(edges.size - expected) > 1:
            return f"{edges.size} {name} output edges in {cycles} input cycles"

    # both edges in turn
    merged = np.concatenate([rising, falling])
    kinds = np.concatenate([np.ones(rising.size), np.zeros(falling.size)])[np.argsort(merged, kind="stable")]
    if np.any(kinds[1:] == kinds[:-1]):
        return "rising and falling output edges do not alternate"

    count = np.arange(input_edges.size, dtype=float)
    for name, edges in (("rising", rising), ("falling", falling)):
        phase = np.interp(edges, input_edges, count)
        spans = np.diff(phase)
        worst = spans[np.argmax(np.abs(spans - 2))]
        if abs(worst - 2) > tolerance:
            return f"a period between {name} output edges spans {worst:.2f} input cycles"
        drift = phase[-1] - phase[0] - 2 * spans.size
        if abs(drift) > tolerance:
            return f"the {name} output edges drift by {drift:.2f} input cycles over the window"
    return None


def highest_passing(results, start=START_MHZ, step=STEP_MHZ, top=TOP_MHZ):
    """Top of the contiguous passing run from start (MHz, 0 if start fails) and whether top was reached."""
    passed = dict(results)
    if start not in passed:
        raise BenchError(f"no result at {start} MHz")
    highest = 0
    frequency = start
    while frequency <= top and passed.get(frequency):
        highest = frequency
        frequency += step
    return highest, highest == top


def measure(path, frequency, vdd):
    """Divide fault at one frequency (None when it halves) and the tank swing a side."""
    wave = read_wrdata(path)
    period, start, stop, _ = timing(frequency)
    time = wave.time
    if time[-1] < stop + period:
        raise BenchError(f"{path}: the run ends at {time[-1] * 1e9:.2f} ns, before the window")

    tank = wave.column("tank")
    inside = (time >= start) & (time < stop)
    swing = float(np.max(tank[inside]) - np.min(tank[inside])) / 4

    out = wave.column("out")
    fault = halving_fault(rising_edges(time, tank, 0.0, INPUT_HYSTERESIS),
                          rising_edges(time, out, vdd / 2, OUTPUT_HYSTERESIS * vdd),
                          falling_edges(time, out, vdd / 2, OUTPUT_HYSTERESIS * vdd),
                          start, stop, WINDOW_CYCLES)
    return fault, swing


def run(corner, frequency_mhz, includes):
    name = f"frontend_{frequency_mhz}"
    data = f"{name}.dat"
    ngspice(corner, name, deck(corner, frequency_mhz * 1e6, includes, data))
    fault, swing = measure(corner.folder / data, frequency_mhz * 1e6, corner.vdd)
    if abs(swing - TANK_SWING) > SWING_TOLERANCE * TANK_SWING:
        raise BenchError(f"{frequency_mhz} MHz: the tank swings {swing:.3f} V a side, "
                         f"not {TANK_SWING} V")
    return fault, swing


def main():
    try:
        corner = Corner()
        includes = support_includes(corner)
        results = {}
        for frequency in range(START_MHZ, TOP_MHZ + 1, STEP_MHZ):
            fault, swing = run(corner, frequency, includes)
            results[frequency] = fault is None
            log(f"{corner.name} {frequency / 1e3:.1f} GHz, tank {swing:.3f} V a side: "
                f"{'divides by two' if fault is None else fault}")
            if fault is not None:
                break
        highest, capped = highest_passing(results)
    except (BenchError, WaveformError) as error:
        log(f"frontend_range: {error}")
        return 1

    if highest == 0:
        log(f"frontend_range: {START_MHZ / 1e3:.1f} GHz, the lowest frequency run, is not divided by two")
    elif capped:
        log(f"frontend_range: the sweep stops at {TOP_MHZ / 1e3:.1f} GHz, so the range may reach higher")
    print(f"max_input_ghz = {highest / 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
