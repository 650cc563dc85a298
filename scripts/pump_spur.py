#!/usr/bin/env python3
"""Reference spur of the locked detector, pump and filter, with the QVCO's own gain at the corner."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from bench_run import BenchError, Corner, log, ngspice, printed, table  # noqa: E402
from model_fit import FitError, crossings, cycle_frequency, local_fit, ramp_capacitance  # noqa: E402
from model_loop import COILS, FREF, FTARGET, PUMP_PULSES, measure_tank_load  # noqa: E402

PERIOD = 1 / FREF
WINDOW_EDGE = 0.4
FIRST_BAND = 4
RAMP_RATE = 0.03e9
LOCAL_SPAN = 0.1
SETTLE_CYCLES = 2
SPUR_CYCLES = 8
MIN_CYCLES = 4
GRID = 256
COARSE_RUNS = 8
FINE_RUNS = 4
MAX_STEP = 1e-9
OFFSET_TOLERANCE = 0.5e-12
COARSE_STEP = 20e-12
FINE_STEP = 5e-12
SETTLED = 0.1
FIRST_EDGE = 4e-9
MIN_SWING = 0.2


# record measurements

def whole_periods(start, stop, period):
    if not (math.isfinite(start) and math.isfinite(stop) and period > 0):
        raise FitError("the span and period must be finite, with a positive period")
    count = (stop - start) / period
    if abs(count - round(count)) > 1e-6:
        raise FitError(f"the span holds {count:.4f} periods, not a whole number")
    count = int(round(count))
    if count < MIN_CYCLES:
        raise FitError(f"the span holds {count} periods, fewer than {MIN_CYCLES}")
    return count


def ripple_harmonics(time, value, start, stop, period, orders=(1, 2, 3)):
    """Peak amplitudes of the harmonics of value over whole periods, its straight drift removed.

    The drift comes from the per-period means, which a periodic ripple does not move, so the line
    takes out the residual charge of the search and leaves the ripple alone.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise FitError("time and value do not pair")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise FitError("non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise FitError("the time scale does not rise")
    count = whole_periods(start, stop, period)
    if time[0] > start or time[-1] < stop:
        raise FitError(f"the record ({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns) does not cover the span")
    grid = start + period * np.arange(count * GRID) / GRID
    sampled = np.interp(grid, time, value)
    centres = grid.reshape(count, GRID).mean(axis=1)
    means = sampled.reshape(count, GRID).mean(axis=1)
    slope, offset = np.polyfit(centres, means, 1)
    ripple = sampled - (offset + slope * grid)
    phase = 2 * np.pi * (grid - start) / period
    return {order: float(2 * abs(np.mean(ripple * np.exp(-1j * order * phase)))) for order in orders}


def spur_dbc(amplitude, kvco, fref=FREF):
    """Narrow-band FM sideband of a sinusoidal ripple of amplitude (V peak) on the control port."""
    if not (math.isfinite(amplitude) and math.isfinite(kvco)) or amplitude <= 0 or kvco == 0:
        raise FitError(f"ripple {amplitude:g} V and gain {kvco:g} Hz/V give no spur")
    beta = abs(kvco) * amplitude / fref
    return 20 * math.log10(beta / 2)


def tuning_point(control, frequency, target, span=LOCAL_SPAN):
    """Control voltage where the curve passes target, and the signed gain there."""
    control = np.asarray(control, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    order = np.argsort(control)
    control, frequency = control[order], frequency[order]
    error = frequency - target
    change = np.flatnonzero(np.sign(error[:-1]) != np.sign(error[1:]))
    if change.size == 0:
        raise FitError(f"the curve never passes {target / 1e9:.3f} GHz between {control[0]:.3f} and "
                       f"{control[-1]:.3f} V")
    index = change[np.argmin(np.abs(change - control.size // 2))]
    left, right = control[index], control[index + 1]
    guess = left - error[index] * (right - left) / (error[index + 1] - error[index])
    for _ in range(3):
        value, slope = local_fit(control, frequency, guess, span, "tuning curve")
        if slope == 0:
            raise FitError("the tuning curve is flat at the target")
        guess -= (value - target) / slope
    if not control[0] <= guess <= control[-1]:
        raise FitError(f"the target falls at {guess:.3f} V, outside the measured curve")
    _, slope = local_fit(control, frequency, guess, span, "tuning curve")
    return float(guess), float(slope)


def mean_difference(time, first, second, start, stop):
    """Mean of first - second over the span, by the trapezoid rule on a fine grid."""
    time = np.asarray(time, dtype=float)
    if time[0] > start or time[-1] < stop or stop <= start:
        raise FitError("the record does not cover the span of the mean")
    grid = np.linspace(start, stop, 4001)
    difference = np.interp(grid, time, first) - np.interp(grid, time, second)
    return float(np.trapezoid(difference, grid) / (stop - start))


# qvco at the corner

def qvco_deck(corner, name, code, cload, control):
    bits = [(code >> bit) & 1 for bit in range(3)]
    loads = "\n".join(f"c{node} {node} 0 {cload:.6g}" for node in ("li_p", "li_n", "lq_p", "lq_n"))
    return f"""qvco {name}, band {code}
{corner.includes("qvco.spice")}
.option method=trap
vdd vdd 0 {{vdd}}
xbias vdd 0 vbn vbp bias_cgm
vc vctrl 0 {control}
vb0 band0 0 {{{bits[0]}*vdd}}
vb1 band1 0 {{{bits[1]}*vdd}}
vb2 band2 0 {{{bits[2]}*vdd}}
xvco vdd 0 li_p li_n lq_p lq_n vctrl band0 band1 band2 vbn vbp qvco
{COILS}
{loads}
iki li_n li_p pwl(0 0 100p 0 105p 15m 120p 15m 125p 0)
ikq lq_n lq_p pwl(0 0 160p 0 165p 15m 180p 15m 185p 0)
"""


def band_trial(corner, code, cload):
    """Frequency of one band with vctrl held at vdd/2."""
    name = f"trial{code}"
    deck = qvco_deck(corner, "frequency at vdd/2", code, cload, "{vdd/2}") + f"""
.control
save v(li_p) v(li_n)
* 50 steps a tank cycle, as in the loop decks
tran 5p 10n 0 5p
set wr_singlescale
set wr_vecnames
let tank = v(li_p) - v(li_n)
wrdata {name}.dat tank
.endc
.end
"""
    ngspice(corner, name, deck)
    wave = table(corner, f"{name}.dat")
    frequency = steady_frequency(wave.scale, wave.column("tank"), code)
    log(f"band {code} at vdd/2: {frequency / 1e9:.4f} GHz")
    return frequency


def steady_frequency(time, tank, code):
    """Mean frequency after the kick, from a tank that swings and holds its period."""
    late = time > 4e-9
    # a dead tank still crosses zero in its nanovolt residue, so the swing is checked first
    swing = float(np.ptp(tank[late])) if late.any() else 0.0
    if swing < MIN_SWING:
        raise BenchError(f"band {code} swings {swing * 1e3:.3g} mV differential at vdd/2, so it does not oscillate")
    _, frequency = cycle_frequency(time[late], tank[late])
    if frequency.size < 10 or np.ptp(frequency) > 0.01 * np.mean(frequency):
        raise BenchError(f"band {code} does not run steadily at vdd/2")
    return float(np.mean(frequency))


def nearest_band(corner, cload):
    first = band_trial(corner, FIRST_BAND, cload)
    # the tuning bank adds capacitance with the code, so a fast band is answered by the next code up
    other = FIRST_BAND + 1 if first > FTARGET else FIRST_BAND - 1
    second = band_trial(corner, other, cload)
    step = (second - first) / (other - FIRST_BAND)
    if step >= 0:
        raise BenchError(f"bands {FIRST_BAND} and {other} run at {first / 1e9:.4f} and {second / 1e9:.4f} GHz, "
                         "not falling with the code")
    code = int(np.clip(round(FIRST_BAND + (FTARGET - first) / step), 0, 7))
    log(f"band step {step / 1e6:.1f} MHz a code, band {code} is nearest {FTARGET / 1e9:.3f} GHz at vdd/2")
    return code


def tuning(corner, code, cload):
    """vctrl of the target frequency, Kvco and the control-port capacitance there."""
    low, high = WINDOW_EDGE, corner.vdd - WINDOW_EDGE
    hold = 4e-9
    stop = hold + (high - low) / RAMP_RATE
    control = f"pwl(0 {low} {hold:.4g} {low} {stop:.4g} {high})"
    deck = qvco_deck(corner, "tuning ramp", code, cload, control) + f"""
.control
save v(li_p) v(li_n) v(vctrl) i(vc)
* 50 steps a tank cycle, as in the loop decks
tran 5p {stop:.4g} 0 5p
set wr_singlescale
set wr_vecnames
let tank = v(li_p) - v(li_n)
let control = v(vctrl)
let current = -i(vc)
wrdata ramp.dat tank control current
.endc
.end
"""
    ngspice(corner, "ramp", deck)
    wave = table(corner, "ramp.dat")
    time, tank, control, current = (wave.scale, wave.column("tank"), wave.column("control"),
                                    wave.column("current"))
    ramp = time > hold + 0.5e-9
    middle, frequency = cycle_frequency(time[ramp], tank[ramp])
    vctrl = np.interp(middle, time, control)
    lock, kvco = tuning_point(vctrl, frequency, FTARGET)
    edges = crossings(time[ramp], tank[ramp])
    cv_voltage, cv_capacitance = ramp_capacitance(time, control, current, edges, 4)
    port, _ = local_fit(cv_voltage, cv_capacitance, lock, LOCAL_SPAN, "control port")
    if not 0.1e-12 < port < 20e-12:
        raise BenchError(f"control-port capacitance {port:g} F is out of any sensible range")
    return lock, kvco, port


# pump at the lock voltage

def pump_currents(corner, voltage):
    """Up and down currents from 3 ns pulses of each switch alone, as the model bench takes them."""
    deck = f"""pump currents at {voltage:.4f} V from pulses of up alone and down alone
{corner.includes()}
.option method=trap
vdd vdd 0 {{vdd}}
{PUMP_PULSES}
xbias vdd 0 vbn vbp bias_cgm
xpump vdd 0 up upb dn dnb high vbn vbp out pump
vout out 0 {voltage:.6f}
.control
tran 2p 22n 0 5p
meas tran upcurrent avg i(vout) from=13n to=14.8n
meas tran downcurrent avg i(vout) from=19n to=20.8n
print upcurrent downcurrent
.endc
.end
"""
    text = ngspice(corner, "pump", deck)
    # the held output takes the up current in and gives the down current out
    return printed(text, "upcurrent"), -printed(text, "downcurrent")


# locked detector, pump and filter

def lock_deck(corner, name, delay, lock, port, step):
    tstop = (SETTLE_CYCLES + SPUR_CYCLES + 0.5) * PERIOD + FIRST_EDGE
    return f"""detector, pump and filter at lock, feedback {delay * 1e12:.2f} ps after the reference
{corner.includes()}
.option method=trap
vdd vdd 0 {{vdd}}

* reference through pad and wire
vrefsrc refsrc 0 pulse(0 {{vdd}} {FIRST_EDGE:.6g} 100p 100p 3.9n 8n)
rrefsrc refsrc refpad 50
crefpad refpad 0 1p

* feedback through the divider output stage's resistance, with tspc_div2 as its other load
vfbsrc fbsrc 0 pulse(0 {{vdd}} {FIRST_EDGE + delay:.6e} 60p 60p 3.94n 8n)
rfb fbsrc fb 1k
xhalver vdd 0 fb clk_logic tspc_div2
cclk_logic clk_logic 0 20f

* logic levels through a gate's resistance
vcpen cp_en_drive 0 {{vdd}}
rcpen cp_en_drive cp_en 2k
vpark park_drive 0 0
rpark park_drive park 2k

xbias vdd 0 vbn vbp bias_cgm
xrefbuf vdd 0 refpad ref_buf refbuf
cref_buf ref_buf 0 10f
xpfd vdd 0 ref_buf fb up upb dn dnb pfd_tspc
xpump vdd 0 up upb dn dnb cp_en vbn vbp vcp pump
xfilter 0 vcp vc1 vctrl filter
xpark vdd 0 park vctrl vc1 park

* control port of both qvco cores, a mim of the capacitance measured at lock
.param cport={port:.6g}
xport vctrl 0 sky130_fd_pr__cap_mim_m3_1 W={{sqrt(cport/sw_cap_mim_ca)-sw_cap_mim_dw*1e6}}
+ L={{sqrt(cport/sw_cap_mim_ca)-sw_cap_mim_dw*1e6}} MF=1

.ic v(vcp)={lock:.6f} v(vc1)={lock:.6f} v(vctrl)={lock:.6f} v(xpump.dump)={lock:.6f}
.ic v(up)=0 v(upb)={corner.vdd} v(xpfd.up_n)={corner.vdd} v(xpfd.hold_up)={corner.vdd}
.ic v(dn)=0 v(dnb)={corner.vdd} v(xpfd.dn_n)={corner.vdd} v(xpfd.hold_dn)={corner.vdd}
.ic v(xpfd.reset_raw)=0 v(xpfd.reset)=0

.control
tran 1p {tstop:.6g} 0 {step:.3g}
set wr_singlescale
set wr_vecnames
let reference = v(ref_buf)/v(vdd)
let feedback = v(fb)/v(vdd)
let pump = v(vcp)
let charge = v(vc1)
let control = v(vctrl)
wrdata {name}.dat reference feedback pump charge control
.endc
.end
"""


def lock_run(corner, name, delay, lock, port, step):
    if FIRST_EDGE + delay < 0.5e-9:
        raise BenchError(f"{name}: a feedback edge {-delay * 1e9:.2f} ns ahead of the reference is out of reach")
    ngspice(corner, name, lock_deck(corner, name, delay, lock, port, step))
    wave = table(corner, f"{name}.dat")
    time = wave.scale
    if abs(wave.column("charge")[0] - lock) > 2e-3:
        raise BenchError(f"{name}: the filter preset did not take (vc1 starts at {wave.column('charge')[0]:.4f} V)")
    reference = crossings(time, wave.column("reference"), 0.5, True)
    feedback = crossings(time, wave.column("feedback"), 0.5, True)
    if reference.size < SETTLE_CYCLES + SPUR_CYCLES or feedback.size < SETTLE_CYCLES + SPUR_CYCLES:
        raise BenchError(f"{name}: {reference.size} reference and {feedback.size} feedback edges")
    start = reference[0] + SETTLE_CYCLES * PERIOD
    stop = start + SPUR_CYCLES * PERIOD
    compared = reference[(reference > start - PERIOD / 2) & (reference < stop - PERIOD / 2)][-4:]
    nearest = feedback[np.argmin(np.abs(feedback[:, None] - compared[None, :]), axis=0)]
    if compared.size < 4 or np.any(np.abs(nearest - compared) > PERIOD / 2):
        raise BenchError(f"{name}: no feedback edge within half a period of each reference edge")
    offset = float(np.mean(nearest - compared))
    # the mean drop across R1 is the net pump current into C1
    drop = mean_difference(time, wave.column("pump"), wave.column("charge"), start, stop)
    log(f"{name}: fb {delay * 1e12:.2f} ps after the reference source, {offset * 1e12:.2f} ps "
        f"after ref_buf at the detector, {drop * 1e6:.2f} uV across R1")
    return dict(name=name, delay=delay, offset=offset, drop=drop, time=time,
                control=wave.column("control"), start=start, stop=stop)


def next_delay(runs, slope=None):
    """Feedback delay predicted to give zero net charge, and the slope of the drop used for it.

    Secant steps on the last two runs, or on the given slope for the first run at a new step.
    Once the drop has taken both signs, a step that leaves the bracket falls back to false
    position between the bracketing runs. A step never exceeds MAX_STEP, because a pump far
    from balance leaves its compliance range and the drop flattens.
    """
    last = runs[-1]
    if len(runs) > 1:
        before = runs[-2]
        if last["delay"] == before["delay"]:
            raise FitError("two search runs at the same feedback delay")
        slope = (last["drop"] - before["drop"]) / (last["delay"] - before["delay"])
    below = [run for run in runs if run["drop"] < 0]
    above = [run for run in runs if run["drop"] > 0]
    low = max(below, key=lambda run: run["drop"]) if below else None
    high = min(above, key=lambda run: run["drop"]) if above else None
    guess = last["delay"] - last["drop"] / slope if slope is not None and slope > 0 else math.nan
    if low and high:
        if not min(low["delay"], high["delay"]) < guess < max(low["delay"], high["delay"]):
            slope = (high["drop"] - low["drop"]) / (high["delay"] - low["delay"])
            if not slope > 0:
                raise FitError("a later feedback edge does not raise the net pump charge")
            guess = low["delay"] - low["drop"] / slope
    elif not math.isfinite(guess):
        raise FitError("a later feedback edge does not raise the net pump charge")
    step = float(np.clip(guess - last["delay"], -MAX_STEP, MAX_STEP))
    return last["delay"] + step, slope


def search(corner, runs, label, lock, port, step, limit, slope=None):
    for count in range(limit):
        delay, slope = next_delay(runs, slope)
        if abs(delay - runs[-1]["delay"]) < OFFSET_TOLERANCE:
            return runs[-1], slope
        runs.append(lock_run(corner, f"{label}{count}", delay, lock, port, step))
    raise BenchError(f"the lock search is still off after {limit} runs at a {step * 1e12:g} ps step")


def locked(corner, lock, port):
    """Feedback delay of zero net pump charge, found at a coarse step and finished at a fine one.

    The 20 ps step reads the ripple about 8 % low and moves the zero-charge delay by about 1 ps,
    so only the fine runs give the figure.
    """
    # the second run lines the two edges up at the detector, which leaves the reference buffer's delay out
    first = lock_run(corner, "coarse", 0.0, lock, port, COARSE_STEP)
    runs = [first, lock_run(corner, "aligned", -first["offset"], lock, port, COARSE_STEP)]
    coarse, slope = search(corner, runs, "coarse", lock, port, COARSE_STEP, COARSE_RUNS)
    fine = [lock_run(corner, "fine", coarse["delay"], lock, port, FINE_STEP)]
    return search(corner, fine, "fine", lock, port, FINE_STEP, FINE_RUNS, slope)


def spur_bench(corner):
    cload = measure_tank_load(corner)
    code = nearest_band(corner, cload)
    lock, kvco, port = tuning(corner, code, cload)
    log(f"band {code}: {FTARGET / 1e9:.3f} GHz at vctrl {lock:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V, "
        f"control port {port * 1e12:.3f} pF")

    up, down = pump_currents(corner, lock)
    if not (up > 0 and down > 0):
        raise BenchError(f"pump currents at {lock:.3f} V are {up:g} A up and {down:g} A down")
    log(f"pump at {lock:.3f} V: up {up * 1e6:.1f} uA, down {down * 1e6:.1f} uA, "
        f"mismatch {200 * (up - down) / (up + down):.2f} %")

    run, slope = locked(corner, lock, port)
    amplitudes = ripple_harmonics(run["time"], run["control"], run["start"], run["stop"], PERIOD)
    middle = run["start"] + SPUR_CYCLES // 2 * PERIOD
    early = ripple_harmonics(run["time"], run["control"], run["start"], middle, PERIOD, (1,))[1]
    late = ripple_harmonics(run["time"], run["control"], middle, run["stop"], PERIOD, (1,))[1]
    if abs(early - late) > SETTLED * late:
        raise BenchError(f"the ripple has not settled ({early * 1e6:.2f} and {late * 1e6:.2f} uV in the two halves)")
    spurs = {order: spur_dbc(amplitude, kvco, FREF * order) for order, amplitude in amplitudes.items()}
    log(f"lock at fb {run['offset'] * 1e12:.2f} ps after ref_buf at the detector, "
        f"charge slope {slope * 1e6 * 1e-12:.3f} uV/ps across R1")
    for order in sorted(amplitudes):
        log(f"harmonic {order} ({order * FREF / 1e6:.0f} MHz): ripple {amplitudes[order] * 1e6:.2f} uV peak, "
            f"spur {spurs[order]:.2f} dBc")
    if max(spurs, key=spurs.get) != 1:
        log("a harmonic spur is larger than the reference spur")
    print(f"ref_spur_dbc = {spurs[1]:.3f}", flush=True)


def main():
    try:
        spur_bench(Corner())
    except (BenchError, FitError) as error:
        print(f"pump_spur: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
