#!/usr/bin/env python3
"""Behavioural loop of cadquadclock, fitted to its transistor blocks at the sign-off corner."""

import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from bench_run import BenchError, Corner, log, ngspice, printed, side_by_side, table  # noqa: E402
from model_fit import (FitError, all_crossings, closed_loop_bandwidth, crossings, cycle_frequency,  # noqa: E402
                       cycle_means, divide_ratio, divider_delay, evaluate, first_after, fit_polynomial, fit_tuning, local_fit,
                       phase_margin, ramp_capacitance, response_error_pct, stage_delay, tuning_frequency, worst)
from noise_budget import lock_point, noise_bench  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FREF = 125e6
NDIV = 32
FTARGET = FREF * NDIV
WINDOW_EDGE = 0.4
RAMP_EDGE = 0.25
TUNING_DEGREE = 4
CAPACITANCE_DEGREE = 3
PUMP_DEGREE = 2
LOCAL_SPAN = 0.1
LOGIC_LIBRARY = ROOT / "build" / "logic" / "cadquadclock_logic_cosim.so"

COILS = """
lcoil_i li_p coil_i 2n
rcoil_i coil_i li_n {6.2832*4g*2n/10}
ccoil_ip li_p 0 30f
ccoil_in li_n 0 30f
lcoil_q lq_p coil_q {1.002*2n}
rcoil_q coil_q lq_n {6.2832*4g*1.002*2n/10}
ccoil_qp lq_p 0 30f
ccoil_qn lq_n 0 30f
"""

# pump pulses of up alone, then down alone
PUMP_PULSES = """vhigh high 0 {vdd}
vup up 0 pwl(0 0 12n 0 12.03n {vdd} 15n {vdd} 15.03n 0)
vupb upb 0 pwl(0 {vdd} 12n {vdd} 12.03n 0 15n 0 15.03n {vdd})
vdn dn 0 pwl(0 0 18n 0 18.03n {vdd} 21n {vdd} 21.03n 0)
vdnb dnb 0 pwl(0 {vdd} 18n {vdd} 18.03n 0 21n 0 21.03n {vdd})"""

# detector driven from the reference pad, its pump held at mid-supply
DETECTOR_BENCH = """xbias vdd 0 vbn vbp bias_cgm
vrefsrc refsrc 0 pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
rrefsrc refsrc refpad 50
crefpad refpad 0 1p
xrefbuf vdd 0 refpad ref_buf refbuf
vfbsrc fbsrc 0 pulse(0 {vdd} 4.15n 60p 60p 3.94n 8n)
rfb fbsrc fb 1k
xpfd vdd 0 ref_buf fb up upb dn dnb pfd_tspc
ven en 0 {vdd}
xpump vdd 0 up upb dn dnb en vbn vbp out pump
vout out 0 {vdd/2}"""



# block measurements

def measure_tank_load(corner):
    deck = f"""tank load of the divider input buffer and two clock buffers
{corner.includes()}
vdd vdd 0 {{vdd}}
xbias vdd 0 vbn vbp bias_cgm
vp inp 0 dc {{vdd/2}} ac 0.5
vn inn 0 dc {{vdd/2}} ac 0.5 180
xin vdd 0 inp inn outp outn vbn div_inbuf
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 W=3.25 L=3.25 MF=1
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 W=3.25 L=3.25 MF=1
xck vdd 0 inp inn ck vbn clkbuf
xckb vdd 0 inn inp ckb vbn clkbuf
cck ck 0 120f
cckb ckb 0 120f
.control
ac lin 1 {FTARGET} {FTARGET}
let cload = -imag(i(vp))/(2*pi*{FTARGET}*0.5)
print cload
.endc
.end
"""
    value = printed(ngspice(corner, "tank_load", deck), "cload")
    if not 1e-15 < value < 1e-12:
        raise BenchError(f"tank load {value:g} F is out of any sensible range")
    return value


def measure_band(corner, code, cload):
    start, stop = RAMP_EDGE, corner.vdd - RAMP_EDGE
    bits = [(code >> bit) & 1 for bit in range(3)]
    deck = f"""qvco tuning and control-port charge, band {code}
{corner.includes("qvco.spice")}
.option method=trap
vdd vdd 0 {{vdd}}
xbias vdd 0 vbn vbp bias_cgm
vc vctrl 0 pwl(0 {start} 10n {start} 60n {stop})
vb0 band0 0 {{{bits[0]}*vdd}}
vb1 band1 0 {{{bits[1]}*vdd}}
vb2 band2 0 {{{bits[2]}*vdd}}
xvco vdd 0 li_p li_n lq_p lq_n vctrl band0 band1 band2 vbn vbp qvco
{COILS}
cli_p li_p 0 {cload:.6g}
cli_n li_n 0 {cload:.6g}
clq_p lq_p 0 {cload:.6g}
clq_n lq_n 0 {cload:.6g}
.ic v(li_p)={corner.vdd / 2 + 0.025:.4f} v(li_n)={corner.vdd / 2 - 0.025:.4f} v(lq_p)={corner.vdd / 2:.4f} v(lq_n)={corner.vdd / 2:.4f}
* 50 steps a tank cycle, as in the loop decks
.control
save v(li_p) v(li_n) v(vctrl) i(vc)
tran 5p 60n 0 5p
set wr_singlescale
set wr_vecnames
let tank = v(li_p) - v(li_n)
let control = v(vctrl)
let current = -i(vc)
wrdata band{code}.dat tank control current
.endc
.end
"""
    ngspice(corner, f"band{code}", deck)
    wave = table(corner, f"band{code}.dat")
    time, tank, control, current = (wave.scale, wave.column("tank"), wave.column("control"),
                                    wave.column("current"))
    ramp = time > 12e-9
    middle, frequency = cycle_frequency(time[ramp], tank[ramp])
    vctrl = np.interp(middle, time, control)
    edges = crossings(time[ramp], tank[ramp])
    cv_voltage, cv_capacitance = ramp_capacitance(time, control, current, edges, 8)
    if np.any(cv_capacitance <= 0):
        raise BenchError(f"band {code}: the control port shows a capacitance that is not positive")
    log(f"band {code}: {frequency.min() / 1e9:.4f} to {frequency.max() / 1e9:.4f} GHz over "
        f"{vctrl.min():.3f} to {vctrl.max():.3f} V, control port {cv_capacitance.min() * 1e12:.3f} "
        f"to {cv_capacitance.max() * 1e12:.3f} pF")
    return dict(vctrl=vctrl, frequency=frequency, cv_voltage=cv_voltage, cv_capacitance=cv_capacitance)


def measure_pump(corner):
    # the replica amplifier holds its gate only for short pulses, so the currents come from
    # 3 ns pulses of each switch alone and not from a dc sweep with a switch held on
    voltages = np.linspace(WINDOW_EDGE, corner.vdd - WINDOW_EDGE, 5)
    copies = []
    for k, voltage in enumerate(voltages):
        copies.append(f"xbias{k} vdd 0 vbn{k} vbp{k} bias_cgm\n"
                      f"xpump{k} vdd 0 up upb dn dnb high vbn{k} vbp{k} out{k} pump\n"
                      f"vout{k} out{k} 0 {voltage}")
    measures = []
    for k in range(voltages.size):
        measures.append(f"meas tran up{k} avg i(vout{k}) from=13n to=14.8n")
        measures.append(f"meas tran dn{k} avg i(vout{k}) from=19n to=20.8n")
        measures.append(f"print up{k} dn{k}")
    deck = f"""pump currents from pulses of up alone and down alone
{corner.includes()}
.option method=trap
vdd vdd 0 {{vdd}}
{PUMP_PULSES}
{chr(10).join(copies)}
.control
tran 2p 22n 0 5p
{chr(10).join(measures)}
.endc
.end
"""
    text = ngspice(corner, "pump", deck)
    # the held output source takes the up current in and gives the down current out
    up = np.array([printed(text, f"up{k}") for k in range(voltages.size)])
    down = np.array([-printed(text, f"dn{k}") for k in range(voltages.size)])
    middle = corner.vdd / 2
    reference_up, reference_down = np.interp(middle, voltages, up), np.interp(middle, voltages, down)
    if reference_up <= 0 or reference_down <= 0:
        raise BenchError(f"pump currents at vdd/2 are {reference_up:g} A up and {reference_down:g} A down")
    # the fitted range is where both currents stay within 10 % of their values at vdd/2
    good = (np.abs(up / reference_up - 1) < 0.1) & (np.abs(down / reference_down - 1) < 0.1)
    centre = int(np.argmin(np.abs(voltages - middle)))
    if not good[centre]:
        raise BenchError("pump currents are not flat at vdd/2")
    low, high = centre, centre
    while low - 1 >= 0 and good[low - 1]:
        low -= 1
    while high + 1 < voltages.size and good[high + 1]:
        high += 1
    if high - low < 2:
        raise BenchError("pump currents are flat over fewer than three points")
    inside = slice(low, high + 1)
    u = voltages[inside] - middle
    for voltage, current_up, current_down in zip(voltages, up, down):
        log(f"pump at {voltage:.2f} V: up {current_up * 1e6:.1f} uA, down {current_down * 1e6:.1f} uA")
    return dict(voltage=voltages, up=up, down=down, vlow=float(voltages[low]), vhigh=float(voltages[high]),
                up_fit=fit_polynomial(u, up[inside], PUMP_DEGREE, "pump up"),
                down_fit=fit_polynomial(u, down[inside], PUMP_DEGREE, "pump down"))


def measure_pfd(corner):
    deck = f"""detector reset pulse and delays, pump as load
{corner.includes()}
.option method=trap
vdd vdd 0 {{vdd}}
{DETECTOR_BENCH}
.control
tran 1p 30n 0 2p
set wr_singlescale
set wr_vecnames
let source = v(refsrc)/v(vdd)
let reference = v(ref_buf)/v(vdd)
let feedback = v(fb)/v(vdd)
let upn = v(up)/v(vdd)
let dnn = v(dn)/v(vdd)
wrdata pfd.dat source reference feedback upn dnn
.endc
.end
"""
    ngspice(corner, "pfd", deck)
    wave = table(corner, "pfd.dat")
    time = wave.scale
    source = crossings(time, wave.column("source"), 0.5, True)
    reference = crossings(time, wave.column("reference"), 0.5, True)
    feedback = crossings(time, wave.column("feedback"), 0.5, True)
    up_rise, up_fall = crossings(time, wave.column("upn"), 0.5, True), crossings(time, wave.column("upn"), 0.5, False)
    dn_rise, dn_fall = crossings(time, wave.column("dnn"), 0.5, True), crossings(time, wave.column("dnn"), 0.5, False)
    edge_10 = crossings(time, wave.column("upn"), 0.1, True)
    edge_90 = crossings(time, wave.column("upn"), 0.9, True)
    if min(map(len, (source, reference, feedback, up_rise, up_fall, dn_rise, dn_fall, edge_10, edge_90))) < 3:
        raise BenchError("the detector bench shows fewer than three cycles of an edge")
    widths_up = up_fall[1:3] - up_rise[1:3]
    widths_down = dn_fall[1:3] - dn_rise[1:3]
    # the output of the later input is high for the reset pulse alone
    reset_pulse = float(np.mean(np.minimum(widths_up, widths_down)))
    clock_delay = 0.5 * (stage_delay(reference, up_rise, 1) + stage_delay(feedback, dn_rise, 1))
    refbuf_delay = stage_delay(source, reference, 1)
    edge = float(np.mean(edge_90[1:3] - edge_10[1:3])) / 0.8
    for name, value in (("reset pulse", reset_pulse), ("clock delay", clock_delay),
                        ("refbuf delay", refbuf_delay), ("edge", edge)):
        if not 1e-12 < value < 2e-9:
            raise BenchError(f"detector {name} of {value:g} s is out of any sensible range")
    return dict(reset_pulse=reset_pulse, clock_delay=clock_delay, refbuf_delay=refbuf_delay, edge=edge)


def divider_tanks(name, frequency, cload):
    lines = [f".param c{name}={{1/(39.4784176*{frequency:.6g}*{frequency:.6g}*1n) - {cload:.6g}}}"]
    for side, phase in (("ip", 0), ("in", 180), ("qp", -90), ("qn", 90)):
        node = f"{name}_{side}"
        lines += [f"i{node} cm {node} sin(0 {{0.45/250}} {frequency:.6g} 0 0 {phase})",
                  f"r{node} {node} cm 250", f"l{node} {node} cm 1n", f"c{node} {node} cm {{c{name}}}"]
    lines.append(f"x{name} vdd 0 {name}_ip {name}_in {name}_qp {name}_qn fb_{name} logic_{name} vbn divider")
    lines += [f"cfb_{name} fb_{name} 0 10f", f"clogic_{name} logic_{name} 0 20f"]
    return "\n".join(lines)


def measure_divider(corner, cload):
    # two copies on tanks at different frequencies tell the whole delay apart from whole
    # vco cycles, without probing inside the divider
    second = 0.92 * FTARGET
    deck = f"""divider delay from tank to feedback, tanks driven at two frequencies
{corner.includes("divider.spice")}
.option method=trap
vdd vdd 0 {{vdd}}
xbias vdd 0 vbn vbp bias_cgm
vcm cm 0 {{vdd/2}}
{divider_tanks("first", FTARGET, cload)}
{divider_tanks("second", second, cload)}
.control
tran 2p 26n 0 4p
set wr_singlescale
set wr_vecnames
let tank = v(first_ip) - v(first_in)
let tank2 = v(second_ip) - v(second_in)
let feedback = v(fb_first)/v(vdd)
let feedback2 = v(fb_second)/v(vdd)
let logic = v(logic_first)/v(vdd)
wrdata divider.dat tank tank2 feedback feedback2 logic
.endc
.end
"""
    ngspice(corner, "divider", deck)
    wave = table(corner, "divider.dat")
    time = wave.scale
    residues = []
    for tank, feedback, frequency in (("tank", "feedback", FTARGET), ("tank2", "feedback2", second)):
        edges = crossings(time, wave.column(feedback), 0.5, True)
        if edges.size < 3:
            raise BenchError(f"the divider on the {frequency / 1e9:.2f} GHz tank gave {edges.size} feedback edges")
        # the divider starts slowly at ss and -40 C
        ratio = divide_ratio(edges, frequency)
        if abs(ratio - NDIV) > 0.1:
            raise BenchError(f"the divider divides the {frequency / 1e9:.2f} GHz tank by {ratio:.2f}")
        residues.append(stage_delay(crossings(time, wave.column(tank), 0.0, True), edges, 1))
    delay = divider_delay(residues[0], 1 / FTARGET, residues[1], 1 / second)
    logic = crossings(time, wave.column("logic"), 0.5, True)
    halver = stage_delay(all_crossings(time, wave.column("feedback"), 0.5),
                         all_crossings(time, wave.column("logic"), 0.5), 0)
    rise_10 = crossings(time, wave.column("feedback"), 0.1, True)
    rise_90 = crossings(time, wave.column("feedback"), 0.9, True)
    edge = float(np.mean(rise_90[-2:] - rise_10[-2:])) / 0.8
    if logic.size < 1:
        raise BenchError("the divider gave no clk_logic edge")
    for name, value in (("tank to feedback", delay), ("halver", halver), ("edge", edge)):
        if not 1e-12 < value < 3e-9:
            raise BenchError(f"divider {name} delay of {value:g} s is out of any sensible range")
    return dict(delay=delay, delay_logic=halver, edge=edge)


def measure_filter_park(corner):
    deck = f"""filter resistors and node capacitances, park divider
{corner.includes()}
vdd vdd 0 {{vdd}}
vr1 r1a 0 dc 1
xfr 0 r1a r1b r1c filter
vr1b r1b 0 0
vr1c r1c 0 0
vc2 c2a 0 dc 0 ac 1
xfc2 0 c2a c2b c2c filter
vc2b c2b 0 0
vc2c c2c 0 0
vc1 c1a 0 dc 0 ac 1
xfc1 0 c1p c1a c1c filter
vc1p c1p 0 0
vc1c c1c 0 0
vc3 c3a 0 dc 0 ac 1
xfc3 0 c3p c3b c3a filter
vc3p c3p 0 0
vc3b c3b 0 0
vpark parkon 0 {{vdd}}
xpark vdd 0 parkon pctrl pc1 park
vsweep psweep 0 {{vdd/2}}
vpctrl psweep pctrl 0
vpc1 psweep pc1 0
.control
op
let r1 = 1/i(vr1b)
let r3 = 1/i(vr1c)
print r1 r3
ac lin 1 1meg 1meg
let c2 = -imag(i(vc2))/(2*pi*1e6)
let c1 = -imag(i(vc1))/(2*pi*1e6)
let cctrl = -imag(i(vc3))/(2*pi*1e6)
print c1 c2 cctrl
dc vsweep 0.5 1.3 0.8
set wr_singlescale
set wr_vecnames
let ictrl = i(vpctrl)
let ic1 = i(vpc1)
wrdata park.dat ictrl ic1
.endc
.end
"""
    text = ngspice(corner, "filter", deck)
    values = {name: printed(text, name) for name in ("r1", "r3", "c1", "c2", "cctrl")}
    for name, value in values.items():
        if value <= 0:
            raise BenchError(f"filter {name} = {value:g} is not positive")
    wave = table(corner, "park.dat")
    voltage = wave.scale
    park = {}
    for name, column in (("rctrl", "ictrl"), ("rc1", "ic1")):
        current = wave.column(column)
        slope = (current[-1] - current[0]) / (voltage[-1] - voltage[0])
        if slope <= 0:
            raise BenchError(f"park {name}: the divider does not pull the node toward it")
        park[name] = 1 / slope
        park[f"v_{name}"] = float(voltage[0] - current[0] / slope)
    park["v"] = 0.5 * (park.pop("v_rctrl") + park.pop("v_rc1"))
    return values, park


# fitted model

def measure_blocks(corner):
    """Every block that the model takes, measured at the corner.

    The two end bands, the divider with the filter, and the pump with the detector run
    side by side in four folders of their own; the band nearest the target, when it is
    neither end, runs after them.
    """
    cload = measure_tank_load(corner)
    log(f"tank load {cload * 1e15:.1f} fF a node")
    done = side_by_side(corner, {"band0": lambda place: measure_band(place, 0, cload),
                                 "band7": lambda place: measure_band(place, 7, cload),
                                 "divider": lambda place: dict(divider=measure_divider(place, cload),
                                                               filter=measure_filter_park(place)),
                                 "pump": lambda place: dict(pump=measure_pump(place), pfd=measure_pfd(place))})
    bands = {0: done["band0"], 7: done["band7"]}
    vmid = corner.vdd / 2
    y0, yband, yv, _ = fit_tuning({code: (b["vctrl"], b["frequency"]) for code, b in bands.items()},
                                  FTARGET, vmid, TUNING_DEGREE)
    centre = int(np.argmin([abs(tuning_frequency(y0, yband, yv, FTARGET, vmid, code, vmid) - FTARGET)
                            for code in range(8)]))
    if centre not in bands:
        bands[centre] = measure_band(corner, centre, cload)
    return dict(cload=cload, bands=bands, centre=centre, **done["pump"], **done["divider"])


def fit_model(corner, blocks):
    vmid = corner.vdd / 2
    bands = blocks["bands"]
    y0, yband, yv, error = fit_tuning({code: (b["vctrl"], b["frequency"]) for code, b in bands.items()},
                                      FTARGET, vmid, TUNING_DEGREE)
    log(f"tuning fit over bands {sorted(bands)}: largest error {error / 1e6:.2f} MHz")
    voltage = np.concatenate([b["cv_voltage"] for b in bands.values()])
    codes = np.concatenate([np.full(b["cv_voltage"].size, code) for code, b in bands.items()])
    capacitance = np.concatenate([b["cv_capacitance"] for b in bands.values()])
    u = voltage - vmid
    matrix = np.column_stack([np.ones_like(u), codes] + [u ** k for k in range(1, CAPACITANCE_DEGREE + 1)])
    cv, *_ = np.linalg.lstsq(matrix, capacitance, rcond=None)
    lowest = min(float(b["vctrl"].min()) for b in bands.values())
    highest = max(float(b["vctrl"].max()) for b in bands.values())
    filter_values, park = blocks["filter"]
    pump, pfd, divider = blocks["pump"], blocks["pfd"], blocks["divider"]
    parameters = {
        "vsupply": corner.vdd,
        "pfd_clk_delay": pfd["clock_delay"], "pfd_reset_pulse": pfd["reset_pulse"],
        "pump_vmid": vmid, "pump_vlow": pump["vlow"], "pump_vhigh": pump["vhigh"], "pump_edge": pfd["edge"],
        "pump_iup0": pump["up_fit"][0], "pump_iup1": pump["up_fit"][1], "pump_iup2": pump["up_fit"][2],
        "pump_idn0": pump["down_fit"][0], "pump_idn1": pump["down_fit"][1], "pump_idn2": pump["down_fit"][2],
        "filter_r1": filter_values["r1"], "filter_c1": filter_values["c1"], "filter_c2": filter_values["c2"],
        "filter_r3": filter_values["r3"], "filter_cctrl": filter_values["cctrl"],
        "park_v": park["v"], "park_rctrl": park["rctrl"], "park_rc1": park["rc1"],
        "vco_fnorm": FTARGET, "vco_y0": y0, "vco_yband": yband,
        "vco_c0": cv[0], "vco_cband": cv[1],
        "vco_vmid": vmid, "vco_vmin": lowest, "vco_vmax": highest,
        "divider_delay": divider["delay"], "divider_delay_logic": divider["delay_logic"],
    }
    for k in range(4):
        parameters[f"vco_yv{k + 1}"] = yv[k] if k < len(yv) else 0.0
        parameters[f"vco_c{k + 1}"] = cv[k + 2] if k + 2 < len(cv) else 0.0
    for name, value in parameters.items():
        if not math.isfinite(float(value)):
            raise BenchError(f"fitted {name} is {value}")
    lines = [f"* parameters fitted at corner {corner.name} by scripts/model_loop.py"]
    lines += [f".param {name}={float(value):.9g}" for name, value in parameters.items()]
    path = corner.folder / "fitted.sp"
    path.write_text("\n".join(lines) + "\n")
    return parameters, path


def band_margins(corner, blocks, parameters, code):
    band = blocks["bands"][code]
    pump, pfd, divider = blocks["pump"], blocks["pfd"], blocks["divider"]
    vmid = corner.vdd / 2
    low, high = WINDOW_EDGE, corner.vdd - WINDOW_EDGE
    if band["vctrl"].min() > low or band["vctrl"].max() < high:
        raise BenchError(f"band {code} was measured over {band['vctrl'].min():.3f} to "
                         f"{band['vctrl'].max():.3f} V, short of the control window")
    # the detector samples once a reference period, half a period of delay on average
    delay = 0.5 / FREF + divider["delay"] + pfd["clock_delay"]
    results = []
    for voltage in np.linspace(low, high, 21):
        u = voltage - vmid
        icp = 0.5 * (evaluate(pump["up_fit"], u) + evaluate(pump["down_fit"], u))
        _, kvco = local_fit(band["vctrl"], band["frequency"], voltage, LOCAL_SPAN, f"band {code} tuning")
        capacitance, _ = local_fit(band["cv_voltage"], band["cv_capacitance"], voltage, LOCAL_SPAN,
                                   f"band {code} control port")
        c3 = capacitance + parameters["filter_cctrl"]
        margin, crossover = phase_margin(icp, parameters["filter_r1"], parameters["filter_c1"],
                                         parameters["filter_c2"], parameters["filter_r3"], c3, kvco, NDIV, delay)
        log(f"band {code} vctrl {voltage:.3f} V: Icp {icp * 1e6:.1f} uA, Kvco {kvco / 1e6:.1f} MHz/V, "
            f"C3 {c3 * 1e12:.3f} pF, crossover {crossover / 1e6:.2f} MHz, margin {margin:.1f} deg")
        results.append((f"band {code} at {voltage:.3f} V", margin))
    return results


# closed-loop runs of the model

def osdi_library(corner):
    target = corner.folder / "qvco.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "qvco.va"), "-o", str(target)],
                          capture_output=True, text=True, check=False)
    if done.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed: {done.stdout.strip()} {done.stderr.strip()}")
    return target


def lock_run(corner, fitted, osdi, name, event):
    """Lock from reset through the logic, then a 10 % reference step or a stopped reference."""
    if not LOGIC_LIBRARY.is_file():
        raise BenchError(f"{LOGIC_LIBRARY.relative_to(ROOT)} is missing; build it with make logic-cosim")
    after_lock = 1e-6
    limit = 12e-6
    tstop = 40e-6
    stepped = FREF * 1.1 if event == "step" else FREF
    gate = "one" if event == "step" else "running"
    deck = f"""model loop, lock from reset, then the reference {event}
.include "{fitted}"
.include "{ROOT / 'model' / 'loop_model.sp'}"
.option method=trap

* reference, switched on the event trigger
aosc event_a ref_osc reference_oscillator
.model reference_oscillator d_osc(cntl_array=[0 1] freq_array=[{FREF:.6g} {stepped:.6g}] duty_cycle=0.5
+ init_phase=0 rise_delay=1p fall_delay=1p)
agate [ref_osc {gate}] ref_gated reference_gate
.model reference_gate d_and(rise_delay=1p fall_delay=1p)
arunning trigger running logic_invert
aref [ref_gated] [ref] reference_level
.model reference_level dac_bridge(out_low=0 out_high={{vsupply}} out_undef=0 t_rise=100p t_fall=100p)

* event trigger, {after_lock * 1e6:g} us after lock is first asserted
adelay lock lock_late trigger_delay
.model trigger_delay d_buffer(rise_delay={after_lock:g} fall_delay=1p)
ahold one lock_late NULL NULL trigger NULL trigger_flop
.model trigger_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
aone one logic_high
.model logic_high d_pullup(load=1f)
azero zero logic_low
.model logic_low d_pulldown(load=1f)
aunlocked lock unlocked logic_invert
.model logic_invert d_inverter(rise_delay=1p fall_delay=1p)
alost [trigger unlocked] lost lost_gate
.model lost_gate d_and(rise_delay=1p fall_delay=1p)
aflags [trigger lock lost] [event_a lock_a lost_a] flag_level
.model flag_level dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=1p t_fall=1p)

* host side: reset released at 100 ns, register clock at 10 MHz, no writes
vreset reset_src 0 pwl(0 0 100n 0 101n {{vsupply}})
vregclk reg_clk_src 0 pulse(0 {{vsupply}} 50n 1n 1n 49n 100n)
ahost [reset_src reg_clk_src] [rst_n reg_clk] host_input
.model host_input adc_bridge(in_low={{vsupply/2}} in_high={{vsupply/2}} rise_delay=1p fall_delay=1p)

alogic [rst_n clk_logic ref_buf reg_clk zero zero zero zero zero zero zero zero zero zero zero zero zero zero]
+ [band2 band1 band0 park cp_en qmon_en qmon_chop qmon_exchange qc4 qc3 qc2 qc1 qc0 qmon_strobe
+ r7 r6 r5 r4 r3 r2 r1 r0 lock cal_fail] logic_cosim
.model logic_cosim d_cosim simulation="{LOGIC_LIBRARY}"

xloop ref band0 band1 band2 park cp_en one ref_buf fb clk_logic up dn vcp vc1 vctrl loop_model

* output on a 1 ns grid, which ends where the stop condition halts the run
.option interp

.control
save v(lock_a) v(event_a) v(lost_a) v(vctrl)
stop when v(lost_a) > 0.5
tran 1n {tstop:g} 0 10p
set wr_singlescale
set wr_vecnames
let lockflag = v(lock_a)
let eventflag = v(event_a)
let lostflag = v(lost_a)
let control = v(vctrl)
wrdata {name}.dat lockflag eventflag lostflag control
.endc
.end
"""
    ngspice(corner, name, deck, osdi)
    wave = table(corner, f"{name}.dat")
    time = wave.scale
    locked = wave.column("lockflag")
    try:
        lock_time = first_after(time, locked, 0.0, True) - 100e-9
    except FitError:
        raise BenchError(f"{name}: the model never asserted lock within {time[-1] * 1e6:.1f} us") from None
    event_time = first_after(time, wave.column("eventflag"), 0.0, True)
    try:
        lost = first_after(time, locked, event_time, False) - event_time
    except FitError:
        lost = time[-1] - event_time
        if lost < limit:
            raise BenchError(f"{name}: the run ended {lost * 1e6:.2f} us after the event") from None
        log(f"{name}: lock still asserted {lost * 1e6:.2f} us after the event, reported as that bound")
    return lock_time, lost


def control_at(corner, blocks, code):
    """Control voltage at which the band runs at the target frequency."""
    band = blocks["bands"][code]
    vmid = corner.vdd / 2
    tuning = fit_polynomial(band["vctrl"] - vmid, band["frequency"], TUNING_DEGREE, f"band {code} tuning")
    grid = np.linspace(band["vctrl"].min(), band["vctrl"].max(), 2001)
    error = evaluate(tuning, grid - vmid) - FTARGET
    if np.all(error > 0) or np.all(error < 0):
        raise BenchError(f"band {code} never reaches {FTARGET / 1e9:.3f} GHz")
    return float(grid[np.argmin(np.abs(error))])


def settle_bench(corner):
    blocks = measure_blocks(corner)
    parameters, fitted = fit_model(corner, blocks)
    osdi = osdi_library(corner)
    code = blocks["centre"]
    preset = control_at(corner, blocks, code)
    pfd, divider = blocks["pfd"], blocks["divider"]
    period = 1 / FREF
    step, before, after = 400e-12, 0.6e-6, 1.2e-6
    log(f"settling run on band {code}, vctrl preset {preset:.3f} V, phase step {step * 1e12:.0f} ps")
    bits = [f"{{{(code >> bit) & 1}*vsupply}}" for bit in range(3)]

    # first feedback edge of the free-running model, which the reference then meets
    probe = f"""first feedback edge of the model
.include "{fitted}"
.include "{ROOT / 'model' / 'loop_model.sp'}"
.option method=trap
vref ref 0 0
vbits b0 0 {bits[0]}
vbits1 b1 0 {bits[1]}
vbits2 b2 0 {bits[2]}
vhigh high 0 {{vsupply}}
vlow low 0 0
alevels [b0 b1 b2 high low] [band0 band1 band2 one zero] probe_input
.model probe_input adc_bridge(in_low={{vsupply/2}} in_high={{vsupply/2}} rise_delay=1p fall_delay=1p)
xloop ref band0 band1 band2 zero zero one ref_buf fb clk_logic up dn vcp vc1 vctrl loop_model
afb [fb] [fb_a] probe_level
.model probe_level dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=1p t_fall=1p)
.ic v(vcp)={preset:.6f} v(vc1)={preset:.6f} v(vctrl)={preset:.6f}
.control
tran 10p 20n 0 5p uic
meas tran tfirst when v(fb_a)=0.5 rise=1
.endc
.end
"""
    first = printed(ngspice(corner, "settle_probe", probe, osdi), "tfirst")
    # the first reference edge meets the first feedback edge, and on the transistor side it
    # leaves earlier by the delay of the pad and the reference buffer
    start = first - 50e-12
    start_model, start_transistor = start, start - pfd["refbuf_delay"]
    if start_transistor < 0:
        raise BenchError(f"the first feedback edge at {first * 1e9:.3f} ns comes too early to meet")
    stepped = start + math.ceil((before - start) / period) * period
    switch = stepped - 2e-9

    deck = f"""settling run against the model, reference phase step of {step * 1e12:.0f} ps
.include "{corner.header}"
.include "{corner.netlist}"
.include "{fitted}"
.include "{ROOT / 'model' / 'loop_model.sp'}"
.option method=trap
vdd vdd 0 {{vdd}}

* reference, {step * 1e12:.0f} ps later from {before * 1e6:g} us
vfirst first 0 pulse(0 {{vdd}} {{tstart}} 100p 100p 3.9n 8n)
vlater later 0 pulse(0 {{vdd}} {{tstart + {step:g}}} 100p 100p 3.9n 8n)
bsource refsrc 0 v={{time < {switch:g} ? v(first) : v(later)}}
.param tstart={start_transistor:.6e}
vfirstm firstm 0 pulse(0 {{vdd}} {start_model:.6e} 100p 100p 3.9n 8n)
vlaterm laterm 0 pulse(0 {{vdd}} {start_model + step:.6e} 100p 100p 3.9n 8n)
bsourcem refm 0 v={{time < {switch:g} ? v(firstm) : v(laterm)}}
rrefsrc refsrc refpad 50
crefpad refpad 0 1p

* band and logic levels
vb0 b0 0 {bits[0]}
vb1 b1 0 {bits[1]}
vb2 b2 0 {bits[2]}
vhigh high 0 {{vdd}}
vlow low 0 0
alevels [b0 b1 b2 high low] [band0 band1 band2 one zero] settle_input
.model settle_input adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p)

* transistor detector, pump, filter, park and bias
xbias vdd 0 vbn vbp bias_cgm
xrefbuf vdd 0 refpad ref_buf refbuf
xpfd vdd 0 ref_buf fb up upb dn dnb pfd_tspc
xpump vdd 0 up upb dn dnb high vbn vbp vcp pump
xfilter 0 vcp vc1 vctrl filter
xpark vdd 0 low vctrl vc1 park

* fitted oscillator and divider
alevel [band0 band1 band2 one] [band0_a band1_a band2_a enable_a] settle_level
.model settle_level dac_bridge(out_low=0 out_high={{vdd}} out_undef=0 t_rise=10p t_fall=10p)
xvco vctrl band0_a band1_a band2_a enable_a out_i out_q qvco_model fnorm={{vco_fnorm}}
+ y0={{vco_y0}} yband={{vco_yband}} yv1={{vco_yv1}} yv2={{vco_yv2}} yv3={{vco_yv3}} yv4={{vco_yv4}}
+ c0={{vco_c0}} cband={{vco_cband}} c1={{vco_c1}} c2={{vco_c2}} c3={{vco_c3}} c4={{vco_c4}}
+ vmid={{vco_vmid}} vmin={{vco_vmin}} vmax={{vco_vmax}} vth={{vsupply/2}}
xdivider out_i fb_d clk_logic divider_model delay={{divider_delay}} delay_logic={{divider_delay_logic}}
afb [fb_d] [fb] settle_feedback
.model settle_feedback dac_bridge(out_low=0 out_high={{vdd}} out_undef=0 t_rise={divider["edge"]:.4g} t_fall={divider["edge"]:.4g})
cfb fb 0 10f

* the model on the same reference
xmodel refm band0 band1 band2 zero one one ref_m fb_m clk_m up_m dn_m vcp_m vc1_m vctrl_m loop_model

.ic v(vcp)={preset:.6f} v(vc1)={preset:.6f} v(vctrl)={preset:.6f} v(xpump.dump)={preset:.6f}
.ic v(vcp_m)={preset:.6f} v(vc1_m)={preset:.6f} v(vctrl_m)={preset:.6f}
.ic v(up)=0 v(upb)={corner.vdd} v(xpfd.up_n)={corner.vdd} v(xpfd.hold_up)={corner.vdd}
.ic v(dn)=0 v(dnb)={corner.vdd} v(xpfd.dn_n)={corner.vdd} v(xpfd.hold_dn)={corner.vdd}
.ic v(xpfd.reset_raw)=0 v(xpfd.reset)=0

.control
tran 100p {before + after:g} 0 10p
set wr_singlescale
set wr_vecnames
let transistor = v(vctrl)
let model = v(vctrl_m)
linearize transistor model
wrdata settle.dat transistor model
.endc
.end
"""
    ngspice(corner, "settle", deck, osdi)
    wave = table(corner, "settle.dat")
    time = wave.scale
    # responses as the mean over each reference period, from the period before the step
    origin = stepped - period
    count = int(after / period) - 2
    transistor = cycle_means(time, wave.column("transistor"), origin, period, count + 1)
    model = cycle_means(time, wave.column("model"), origin, period, count + 1)
    transistor, model = transistor[1:] - transistor[0], model[1:] - model[0]
    log(f"vctrl response peaks {np.max(np.abs(transistor)) * 1e3:.2f} mV in the settling run and "
        f"{np.max(np.abs(model)) * 1e3:.2f} mV in the model")
    print(f"model_error_pct = {response_error_pct(model, transistor):.3f}", flush=True)


def model_bench(corner):
    blocks = measure_blocks(corner)
    parameters, fitted = fit_model(corner, blocks)
    margins = band_margins(corner, blocks, parameters, 0) + band_margins(corner, blocks, parameters, 7)
    margin, where = worst(margins)
    log(f"worst phase margin {margin:.2f} deg, {where}")
    print(f"phase_margin_deg = {margin:.3f}", flush=True)

    code = blocks["centre"]
    loop = lock_point(corner, blocks, parameters, code, control_at(corner, blocks, code), FREF, NDIV, LOCAL_SPAN)
    values = [loop[name] for name in ("icp", "r1", "c1", "c2", "r3", "c3", "kvco", "ndiv", "delay")]
    _, crossover = phase_margin(*values)
    bandwidth = closed_loop_bandwidth(*values)
    log(f"lock point band {code}, vctrl {loop['vctrl']:.3f} V: Icp {loop['icp'] * 1e6:.1f} uA, "
        f"Kvco {loop['kvco'] / 1e6:.1f} MHz/V, C3 {loop['c3'] * 1e12:.3f} pF")
    print(f"crossover_mhz = {crossover / 1e6:.4f}", flush=True)
    print(f"bandwidth_3db_mhz = {bandwidth / 1e6:.4f}", flush=True)

    osdi = osdi_library(corner)
    # the two lock runs are independent and run side by side
    done = side_by_side(corner, {"lock_step": lambda place: lock_run(place, fitted, osdi, "lock_step", "step"),
                                 "lock_stop": lambda place: lock_run(place, fitted, osdi, "lock_stop", "stop")})
    lock_step, lost_step = done["lock_step"]
    lock_stop, lost_stop = done["lock_stop"]
    log(f"lock from reset {lock_step * 1e6:.2f} us and {lock_stop * 1e6:.2f} us in the two runs")
    print(f"lol_step_us = {lost_step * 1e6:.3f}", flush=True)
    print(f"lol_stop_us = {lost_stop * 1e6:.3f}", flush=True)
    print(f"lock_time_us = {max(lock_step, lock_stop) * 1e6:.3f}", flush=True)


def noise_run(corner):
    blocks = measure_blocks(corner)
    parameters, _ = fit_model(corner, blocks)
    code = blocks["centre"]
    noise_bench(corner, blocks, parameters, code, control_at(corner, blocks, code), FREF, NDIV, LOCAL_SPAN,
                (WINDOW_EDGE, corner.vdd - WINDOW_EDGE))


BENCHES = {"model": model_bench, "settle": settle_bench, "noise": noise_run}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args()
    try:
        corner = Corner()
        BENCHES[arguments.bench](corner)
    except (BenchError, FitError) as error:
        print(f"model_loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
