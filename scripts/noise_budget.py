"""Phase noise and integrated jitter of the locked loop, an estimate from simulated sensitivities and device noise.

Every spectral density here is one-sided: A^2/Hz for currents, V^2/Hz for voltages and rad^2/Hz for
phase. The single-sideband phase noise in dBc/Hz is 10*log10(S_phi/2).
"""

import importlib
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from bench_run import BenchError, log, ngspice, table  # noqa: E402
from model_fit import evaluate, local_fit, open_loop_gain  # noqa: E402

BAND_LOW = 10e3
POINTS_PER_DECADE = 50
SWEEP = (1e3, 1e8, 50)
HOLD_INDUCTANCE = 1e9
SOURCES = ("pump", "filter", "qvco", "divider", "refbuf")
LABELS = {"pump": "pump", "filter": "filter resistors", "qvco": "QVCO", "divider": "divider",
          "refbuf": "reference buffer"}


# loop at the lock point

def lock_point(corner, blocks, parameters, code, vctrl, fref, ndiv, span):
    """Loop values where band code runs at the target frequency, taken as band_margins takes them."""
    band, pump, pfd, divider = blocks["bands"][code], blocks["pump"], blocks["pfd"], blocks["divider"]
    u = vctrl - corner.vdd / 2
    icp = 0.5 * (float(evaluate(pump["up_fit"], u)) + float(evaluate(pump["down_fit"], u)))
    _, kvco = local_fit(band["vctrl"], band["frequency"], vctrl, span, f"band {code} tuning")
    port, _ = local_fit(band["cv_voltage"], band["cv_capacitance"], vctrl, span, f"band {code} control port")
    loop = dict(code=code, vctrl=vctrl, icp=icp, kvco=kvco, port=port, c3=port + parameters["filter_cctrl"],
                r1=parameters["filter_r1"], c1=parameters["filter_c1"], c2=parameters["filter_c2"],
                r3=parameters["filter_r3"], ndiv=ndiv, fref=fref, reset_pulse=pfd["reset_pulse"],
                delay=0.5 / fref + divider["delay"] + pfd["clock_delay"])
    for name in ("icp", "kvco", "port", "reset_pulse"):
        if not loop[name] > 0:
            raise BenchError(f"lock point: {name} = {loop[name]:g} is not positive")
    return loop


def transfers(loop, offsets):
    """Closed-loop power transfers to the output phase: reference side, control voltage and QVCO."""
    offsets = np.asarray(offsets, dtype=float)
    gain = open_loop_gain(offsets, loop["icp"], loop["r1"], loop["c1"], loop["c2"], loop["r3"], loop["c3"],
                          loop["kvco"], loop["ndiv"], loop["delay"])
    error = np.abs(1 + gain) ** 2
    reference = loop["ndiv"] ** 2 * np.abs(gain) ** 2 / error
    # vctrl to output phase is 2*pi*Kvco/(j*2*pi*f) with Kvco in Hz/V
    control = (loop["kvco"] / offsets) ** 2 / error
    return reference, control, 1 / error


def output_spectra(loop, offsets, sources):
    """Output phase noise of each source from its own density at its own port."""
    reference, control, vco = transfers(loop, offsets)
    # the average pump current is Icp/(2*pi) for each radian of reference phase
    pump_phase = sources["pump"] * (2 * math.pi / loop["icp"]) ** 2
    return {"pump": reference * pump_phase, "filter": control * sources["filter"], "qvco": vco * sources["qvco"],
            "divider": reference * sources["divider"], "refbuf": reference * sources["refbuf"]}


def pump_current(off, on, reset_pulse, fref):
    """Pump noise into the filter, each state's density weighted by its share of the reference cycle."""
    duty = reset_pulse * fref
    if not 0 < duty < 1:
        raise BenchError(f"reset pulse of {reset_pulse:g} s is not a share of the {1 / fref:g} s cycle")
    return (1 - duty) * np.asarray(off) + duty * np.asarray(on)


# integration

def log_grid(low, high, per_decade=POINTS_PER_DECADE):
    count = int(math.ceil(per_decade * math.log10(high / low))) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def integrated(offsets, density):
    """Integral of a density over its offsets, exact for a power law between neighbouring points."""
    offsets, density = np.asarray(offsets, dtype=float), np.asarray(density, dtype=float)
    if offsets.ndim != 1 or offsets.shape != density.shape or offsets.size < 2:
        raise BenchError("the offsets and the density do not pair")
    if np.any(np.diff(offsets) <= 0) or offsets[0] <= 0:
        raise BenchError("the offsets must be positive and rising")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise BenchError("a density is not finite and positive")
    ratio = offsets[1:] / offsets[:-1]
    slope = np.log(density[1:] / density[:-1]) / np.log(ratio)
    power = slope + 1
    flat = np.abs(power) < 1e-9
    segments = np.where(flat, density[:-1] * offsets[:-1] * np.log(ratio),
                        density[:-1] * offsets[:-1] * (ratio ** power - 1) / np.where(flat, 1, power))
    return float(np.sum(segments))


def jitter(offsets, density, carrier):
    """Rms jitter (s) of a carrier from the one-sided phase noise density over the offsets."""
    return math.sqrt(integrated(offsets, density)) / (2 * math.pi * carrier)


def grid_error(offsets, density, carrier):
    """Relative change of the jitter when every other point of the grid is left out."""
    full = jitter(offsets, density, carrier)
    keep = np.arange(0, offsets.size, 2)
    if keep[-1] != offsets.size - 1:
        keep = np.append(keep, offsets.size - 1)
    return abs(jitter(offsets[keep], density[keep], carrier) / full - 1)


# sources

def checked_source(name, result, offsets):
    """Density of a source module's answer, which must match the offsets asked for."""
    if not isinstance(result, dict):
        raise BenchError(f"{name}: the source gave {type(result).__name__}, not a dict")
    for key in ("offsets", "s_phi"):
        if key not in result:
            raise BenchError(f"{name}: the source gave no {key}")
    given = np.asarray(result["offsets"], dtype=float)
    density = np.asarray(result["s_phi"], dtype=float)
    if given.shape != offsets.shape or density.shape != offsets.shape:
        raise BenchError(f"{name}: {given.size} offsets and {density.size} densities for {offsets.size} offsets")
    if not np.allclose(given, offsets, rtol=1e-6, atol=0):
        raise BenchError(f"{name}: the source's offsets are not the ones asked for")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise BenchError(f"{name}: a density is not finite and positive")
    return density


def source_module(name):
    try:
        return importlib.import_module(name)
    except ImportError as error:
        raise BenchError(f"the noise source module {name} cannot be imported: {error}") from None


def qvco_noise(corner, loop, offsets):
    result = source_module("noise_qvco").qvco_phase_noise(corner, loop["code"], loop["vctrl"], offsets)
    density = checked_source("qvco", result, offsets)
    carrier = float(result.get("frequency", float("nan")))
    target = loop["fref"] * loop["ndiv"]
    if not (math.isfinite(carrier) and abs(carrier / target - 1) < 0.1):
        raise BenchError(f"qvco: the source ran at {carrier:g} Hz, not near {target:g} Hz")
    return density


def edge_noise(corner, offsets):
    edges = source_module("noise_edges")
    return (checked_source("divider", edges.divider_phase_noise(corner, offsets), offsets),
            checked_source("refbuf", edges.refbuf_phase_noise(corner, offsets), offsets))


def noise_deck(corner, vctrl, port):
    start, stop, per_decade = SWEEP
    sweep = f"dec {per_decade} {start:g} {stop:g}"
    return f"""pump in its two static states and filter resistors, noise at the lock point
{corner.includes()}
* ngspice refuses .noise under klu, so the sparse solver is named
.option sparse
vdd vdd 0 {{vdd}}
vhigh high 0 {{vdd}}
vlow low 0 0

* pump with both switches off, output held at the lock voltage
xbias_off vdd 0 vbn_off vbp_off bias_cgm
xpump_off vdd 0 low high low high high vbn_off vbp_off out_off pump
vout_off out_off 0 dc {vctrl:.6f} ac 1
hsense_off sense_off 0 vout_off 1

* pump with both switches on, as in the detector's reset pulse
xbias_on vdd 0 vbn_on vbp_on bias_cgm
xpump_on vdd 0 high low high low high vbn_on vbp_on out_on pump
vout_on out_on 0 dc {vctrl:.6f} ac 1
hsense_on sense_on 0 vout_on 1

* filter with the pump port open and the varactors of the control port as load
* the inductor only sets the dc level of the floating filter nodes
iport 0 vcp dc 0 ac 1
lhold vcp hold {HOLD_INDUCTANCE:g}
vhold hold 0 {vctrl:.6f}
xfilter 0 vcp vc1 vctrl filter
cport vctrl 0 {port:.6g}

.control
noise v(sense_off) vout_off {sweep}
noise v(sense_on) vout_on {sweep}
noise v(vctrl) iport {sweep}
set wr_singlescale
set wr_vecnames
wrdata noise_off.dat noise1.onoise_spectrum
wrdata noise_on.dat noise3.onoise_spectrum
wrdata noise_filter.dat noise5.onoise_spectrum
.endc
.end
"""


def device_noise(corner, loop, offsets):
    """Pump current densities in both states and the filter's voltage density at vctrl."""
    text = ngspice(corner, "noise", noise_deck(corner, loop["vctrl"], loop["port"]))
    if "Using SPARSE 1.3" not in text or "Using KLU" in text:
        raise BenchError("noise: the run did not use the sparse solver")
    results = {}
    for name in ("off", "on", "filter"):
        wave = table(corner, f"noise_{name}.dat")
        frequency, amplitude = wave.scale, wave.data[:, 1]
        if frequency[0] > offsets[0] or frequency[-1] < offsets[-1]:
            raise BenchError(f"noise_{name}.dat does not cover {offsets[0]:g} to {offsets[-1]:g} Hz")
        if np.any(amplitude <= 0):
            raise BenchError(f"noise_{name}.dat holds a density that is not positive")
        results[name] = np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(amplitude ** 2)))
    return results


# report

def write_table(path, offsets, spectra, total):
    lines = ["offset_hz," + ",".join(f"{name}_dbc_hz" for name in SOURCES) + ",total_dbc_hz"]
    for k, offset in enumerate(offsets):
        values = [spectra[name][k] for name in SOURCES] + [total[k]]
        lines.append(f"{offset:.6e}," + ",".join(f"{10 * math.log10(value / 2):.3f}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def noise_bench(corner, blocks, parameters, code, vctrl, fref, ndiv, span):
    loop = lock_point(corner, blocks, parameters, code, vctrl, fref, ndiv, span)
    carrier = fref * ndiv
    log(f"noise at band {code}, vctrl {vctrl:.3f} V: Icp {loop['icp'] * 1e6:.1f} uA, "
        f"Kvco {loop['kvco'] / 1e6:.1f} MHz/V, control port {loop['port'] * 1e12:.3f} pF, "
        f"reset pulse {loop['reset_pulse'] * 1e12:.0f} ps, loop delay {loop['delay'] * 1e9:.3f} ns")
    offsets = log_grid(BAND_LOW, fref / 2)

    devices = device_noise(corner, loop, offsets)
    sources = {"pump": pump_current(devices["off"], devices["on"], loop["reset_pulse"], fref),
               "filter": devices["filter"], "qvco": qvco_noise(corner, loop, offsets)}
    sources["divider"], sources["refbuf"] = edge_noise(corner, offsets)

    spectra = output_spectra(loop, offsets, sources)
    total = sum(spectra[name] for name in SOURCES)
    for name in SOURCES:
        log(f"{LABELS[name]}: {jitter(offsets, spectra[name], carrier) * 1e15:.1f} fs rms")
    result = jitter(offsets, total, carrier)
    log(f"total: {result * 1e15:.1f} fs rms from {offsets[0] / 1e3:g} kHz to {offsets[-1] / 1e6:g} MHz, "
        f"{offsets.size} points, {grid_error(offsets, total, carrier) * 100:.3f} % change on half the grid")
    write_table(corner.folder / "noise.csv", offsets, spectra, total)
    print(f"jitter_ps = {result * 1e12:.4f}", flush=True)
    return result
