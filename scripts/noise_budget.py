"""Phase noise and integrated jitter of the locked loop, an estimate from simulated sensitivities and device noise.

Every spectral density here is one-sided: A^2/Hz for currents, V^2/Hz for voltages and rad^2/Hz for
phase. The single-sideband phase noise in dBc/Hz is 10*log10(S_phi/2).
"""

import importlib
import math
import sys
from concurrent.futures import Future
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from bench_run import BenchError, log, ngspice, side_by_side, table  # noqa: E402
from model_fit import evaluate, local_fit, open_loop_gain  # noqa: E402

BAND_LOW = 10e3
POINTS_PER_DECADE = 50
SWEEP = (1e3, 1e8, 50)
# the pump's sweep reaches far above the reset pulse's sinc^2 main lobe, and above it the top level is taken as white
PUMP_SWEEP = (1e3, 1e11, 25)
HOLD_INDUCTANCE = 1e9
SOURCES = ("pump", "filter", "qvco", "divider", "refbuf", "pfd")
SHARED = "bias"
COLUMNS = SOURCES + (SHARED,)
LABELS = {"pump": "pump", "filter": "filter resistors", "qvco": "QVCO", "divider": "divider",
          "refbuf": "reference buffer", "pfd": "detector", "bias": "bias_cgm, shared"}
BIAS_INSTANCE = "xbias"
DEVICE_SUM_LIMIT = 0.02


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


def source_transfers(loop, offsets):
    """Power transfer of each source's density at its own port to the output phase."""
    reference, control, vco = transfers(loop, offsets)
    # the average pump current is Icp/(2*pi) for each radian of reference phase
    return {"pump": reference * (2 * math.pi / loop["icp"]) ** 2, "filter": control, "qvco": vco,
            "divider": reference, "refbuf": reference, "pfd": reference}


def output_spectra(loop, offsets, sources, shared=None):
    """Output phase noise of each source's own devices, and of the bias that several sources share.

    shared maps a source to the part of its density that comes from bias_cgm. That part
    moves every block from the same devices, so its output amplitudes add, with the
    same sign taken for all of them as the phases of the transfers are not compared.
    """
    shared = shared or {}
    gains = source_transfers(loop, offsets)
    spectra, amplitude = {}, np.zeros(np.asarray(offsets).shape)
    for name in SOURCES:
        density = np.asarray(sources[name], dtype=float)
        common = np.asarray(shared.get(name, 0.0), dtype=float)
        if np.any(common < 0) or np.any(common > density * (1 + 1e-9)):
            raise BenchError(f"{name}: the shared part of the density is negative or above the whole")
        spectra[name] = gains[name] * (density - np.minimum(common, density))
        amplitude = amplitude + np.sqrt(gains[name] * common)
    spectra[SHARED] = amplitude ** 2
    return spectra


def switched_density(frequency, density, offsets, duty, fref, closed=True):
    """Density at the offsets of a noise current gated by the reset pulse, one-sided.

    A current that flows only while the pulse is on (closed) is the product of the
    noise with a pulse train of duty d, whose harmonic k has the power
    d^2 sinc^2(k d) (k = 0 gives d^2). For the rest of the cycle the train is 1 - d
    and k = 0 gives (1 - d)^2. Every harmonic shifts the noise at |f - k fref| to f.
    Harmonics past the sweep take its top level, which gives the closed form d S
    (or (1 - d) S) for a white density.
    """
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if not 0 < duty < 1:
        raise BenchError(f"a duty of {duty:g} is not a share of the reference cycle")
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise BenchError("the noise frequencies and the density do not pair")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BenchError("the noise frequencies must be positive and rising")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise BenchError("a noise density is not finite and positive")
    if offsets.size == 0 or offsets.min() < frequency[0] or offsets.max() > fref / 2 * (1 + 1e-9):
        raise BenchError(f"offsets must lie from {frequency[0]:g} Hz to half the reference rate")
    top = int((frequency[-1] - fref / 2) // fref)
    if top < 1:
        raise BenchError(f"the noise sweep ends at {frequency[-1]:g} Hz, below one reference harmonic")
    harmonics = np.arange(-top, top + 1)
    power = (duty * np.sinc(harmonics * duty)) ** 2
    if not closed:
        power = np.where(harmonics == 0, (1 - duty) ** 2, power)
    shifted = np.abs(offsets[None, :] - harmonics[:, None] * fref)
    level = np.exp(np.interp(np.log(shifted), np.log(frequency), np.log(density)))
    rest = (duty if closed else 1 - duty) - float(np.sum(power))
    return power @ level + max(rest, 0.0) * density[-1]


def pump_current(frequency, off, on, reset_pulse, fref, offsets):
    """Pump noise into the filter with both switches off for most of the cycle and on for the reset pulse."""
    duty = reset_pulse * fref
    return (switched_density(frequency, on, offsets, duty, fref)
            + switched_density(frequency, off, offsets, duty, fref, closed=False))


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
    """Density of a source module's answer and its bias_cgm part, which must match the offsets asked for."""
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
    shared = np.asarray(result.get("s_shared", np.zeros(offsets.shape)), dtype=float)
    if shared.shape != offsets.shape or not np.all(np.isfinite(shared)) or np.any(shared < 0):
        raise BenchError(f"{name}: the bias part is not a finite, non-negative density at every offset")
    if np.any(shared > density * (1 + 1e-9)):
        raise BenchError(f"{name}: the bias part exceeds the whole density")
    return density, shared


def source_module(name):
    try:
        return importlib.import_module(name)
    except ImportError as error:
        raise BenchError(f"the noise source module {name} cannot be imported: {error}") from None


def qvco_noise(corner, loop, offsets, decay=None):
    result = source_module("noise_qvco").qvco_phase_noise(corner, loop["code"], loop["vctrl"], offsets, decay)
    density, shared = checked_source("qvco", result, offsets)
    carrier = float(result.get("frequency", float("nan")))
    target = loop["fref"] * loop["ndiv"]
    if not (math.isfinite(carrier) and abs(carrier / target - 1) < 0.1):
        raise BenchError(f"qvco: the source ran at {carrier:g} Hz, not near {target:g} Hz")
    return density, shared, result


def edge_noise(corner, offsets):
    edges = source_module("noise_edges")
    return {"divider": checked_source("divider", edges.divider_phase_noise(corner, offsets), offsets),
            "refbuf": checked_source("refbuf", edges.refbuf_phase_noise(corner, offsets), offsets),
            "pfd": checked_source("pfd", edges.pfd_phase_noise(corner, offsets), offsets)}


def level_at(offsets, density, frequency):
    """Single-sideband level in dBc/Hz of a phase density at one frequency, read on logarithmic scales."""
    offsets, density = np.asarray(offsets, dtype=float), np.asarray(density, dtype=float)
    if not offsets[0] <= frequency <= offsets[-1]:
        raise BenchError(f"{frequency:g} Hz lies outside the offsets")
    return 10 * math.log10(math.exp(np.interp(math.log(frequency), np.log(offsets), np.log(density))) / 2)


def worst_point(results):
    """Label and figures of the control voltage with the largest jitter."""
    if not results:
        raise BenchError("no control voltage was evaluated")
    label = max(results, key=lambda name: results[name]["jitter"])
    return label, results[label]


def pump_deck(corner, vctrl, state):
    start, stop, per_decade = PUMP_SWEEP
    # switch inputs up, upb, dn, dnb for each static state
    levels = {"off": "low high low high", "on": "high low high low"}[state]
    return f"""pump with both switches {state}, noise at the lock voltage
{corner.includes()}
.option sparse
vdd vdd 0 {{vdd}}
vhigh high 0 {{vdd}}
vlow low 0 0
{BIAS_INSTANCE} vdd 0 vbn vbp bias_cgm
xpump vdd 0 {levels} high vbn vbp out pump
vout out 0 dc {vctrl:.6f} ac 1
hsense sense 0 vout 1
.control
noise v(sense) vout dec {per_decade} {start:g} {stop:g} 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata pump_{state}.dat all
.endc
.end
"""


def filter_deck(corner, vctrl, port):
    start, stop, per_decade = SWEEP
    return f"""filter resistors, noise at the lock point
{corner.includes()}
.option sparse

* the pump port is open, the varactors of the control port are the load, and
* the inductor only sets the dc level of the floating filter nodes
iport 0 vcp dc 0 ac 1
lhold vcp hold {HOLD_INDUCTANCE:g}
vhold hold 0 {vctrl:.6f}
xfilter 0 vcp vc1 vctrl filter
cport vctrl 0 {port:.6g}

.control
noise v(vctrl) iport dec {per_decade} {start:g} {stop:g}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_filter.dat onoise_spectrum
.endc
.end
"""


def sparse_run(corner, name, deck):
    text = ngspice(corner, name, deck)
    if "Using SPARSE 1.3" not in text or "Using KLU" in text:
        raise BenchError(f"{name}: the run did not use the sparse solver")
    return text


def device_parts(path, marker=BIAS_INSTANCE):
    """Frequencies, whole output density and the part of the devices under marker, from a wrdata of all vectors.

    ngspice names each device's total after its instance path and each of its
    generators by that name and a dot or an underscore. The devices' totals must
    add up to the output density.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path.name}: no header or fewer than two rows")
    names = lines[0]
    if names.count("frequency") < 1 or "onoise_spectrum" not in names:
        raise BenchError(f"{path.name}: no frequency or onoise_spectrum column")
    if any(len(row) != len(names) for row in lines[1:]):
        raise BenchError(f"{path.name}: a row does not match the {len(names)} columns of the header")
    noise = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    devices = [name for name in noise if any(other.startswith(name + mark) for other in noise for mark in "._")]
    if not devices:
        raise BenchError(f"{path.name}: no device noise columns")
    wanted = ["frequency", "onoise_spectrum"] + devices
    index = [names.index(name) for name in wanted]
    try:
        data = np.array([[float(row[k]) for k in index] for row in lines[1:]])
    except ValueError:
        raise BenchError(f"{path.name}: a field is not a number") from None
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: a density is not finite")
    frequency, total = data[:, 0], data[:, 1] ** 2
    if np.any(np.diff(frequency) <= 0):
        raise BenchError(f"{path.name}: the frequencies do not rise")
    parts = data[:, 2:] ** 2
    summed = parts.sum(axis=1)
    if np.any(np.abs(summed / total - 1) > DEVICE_SUM_LIMIT):
        raise BenchError(f"{path.name}: the devices add up to {np.max(np.abs(summed / total - 1)) * 100:.1f} % "
                         f"away from the output density")
    marked = np.array([f".{marker}." in name or f"_{marker}." in name or f".{marker}_" in name
                       for name in devices])
    return frequency, total, parts[:, marked].sum(axis=1)


def device_noise(corner, loop, offsets):
    """Pump current densities in both states, their bias_cgm parts, and the filter's voltage density at vctrl."""
    results = {}
    for state in ("off", "on"):
        (corner.folder / f"pump_{state}.dat").unlink(missing_ok=True)
        sparse_run(corner, f"noise_{state}", pump_deck(corner, loop["vctrl"], state))
        results[state] = device_parts(corner.folder / f"pump_{state}.dat")
    if not np.allclose(results["off"][0], results["on"][0]):
        raise BenchError("the two pump states were swept over different frequencies")
    (corner.folder / "noise_filter.dat").unlink(missing_ok=True)
    sparse_run(corner, "noise_filter", filter_deck(corner, loop["vctrl"], loop["port"]))
    wave = table(corner, "noise_filter.dat")
    frequency, amplitude = wave.scale, wave.data[:, 1]
    if frequency[0] > offsets[0] or frequency[-1] < offsets[-1]:
        raise BenchError(f"noise_filter.dat does not cover {offsets[0]:g} to {offsets[-1]:g} Hz")
    if np.any(amplitude <= 0):
        raise BenchError("noise_filter.dat holds a density that is not positive")
    frequency_pump, off, off_bias = results["off"]
    _, on, on_bias = results["on"]
    duty = loop["reset_pulse"] * loop["fref"]
    # the bias part is zero where a state's bias does not reach the output, and the sum takes no zeros
    floor = 1e-12 * np.minimum(off, on)
    return {"pump": pump_current(frequency_pump, off, on, loop["reset_pulse"], loop["fref"], offsets),
            "pump_bias": (switched_density(frequency_pump, np.maximum(on_bias, floor), offsets, duty, loop["fref"])
                          + switched_density(frequency_pump, np.maximum(off_bias, floor), offsets, duty,
                                             loop["fref"], closed=False)),
            "pump_duty": np.exp(np.interp(np.log(offsets), np.log(frequency_pump),
                                          np.log((1 - duty) * off + duty * on))),
            "filter": np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(amplitude ** 2)))}


# report

def write_table(path, offsets, spectra, total):
    lines = ["offset_hz," + ",".join(f"{name}_dbc_hz" for name in COLUMNS) + ",total_dbc_hz"]
    for k, offset in enumerate(offsets):
        values = [spectra[name][k] for name in COLUMNS] + [total[k]]
        # a source with no part at an offset is written at a floor far below every other
        lines.append(f"{offset:.6e}," + ",".join(f"{10 * math.log10(max(value, 1e-40) / 2):.3f}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def point_noise(corner, loop, offsets, decay):
    """The simulations of one control voltage: pump and filter devices, then the QVCO."""
    log(f"noise at band {loop['code']}, vctrl {loop['vctrl']:.3f} V: Icp {loop['icp'] * 1e6:.1f} uA, "
        f"Kvco {loop['kvco'] / 1e6:.1f} MHz/V, control port {loop['port'] * 1e12:.3f} pF, "
        f"reset pulse {loop['reset_pulse'] * 1e12:.0f} ps, loop delay {loop['delay'] * 1e9:.3f} ns")
    devices = device_noise(corner, loop, offsets)
    qvco, qvco_shared, qvco_result = qvco_noise(corner, loop, offsets, decay)
    return dict(devices=devices, qvco=qvco, qvco_shared=qvco_shared, qvco_result=qvco_result)


def budget_at(loop, offsets, edges, simulated):
    """Output spectra and jitter of every source at one control voltage, from its simulations."""
    vctrl, carrier = loop["vctrl"], loop["fref"] * loop["ndiv"]
    devices, qvco = simulated["devices"], simulated["qvco"]
    qvco_shared, qvco_result = simulated["qvco_shared"], simulated["qvco_result"]
    log(f"budget at {vctrl:.3f} V")
    sources = {"pump": devices["pump"], "filter": devices["filter"], "qvco": qvco}
    shared = {"pump": devices["pump_bias"], "qvco": qvco_shared}
    for name, (density, common) in edges.items():
        sources[name], shared[name] = density, common
    spectra = output_spectra(loop, offsets, sources, shared)
    total = sum(spectra[name] for name in COLUMNS)

    gains = source_transfers(loop, offsets)
    terms = {name: jitter(offsets, np.maximum(spectra[name], 1e-300), carrier) for name in COLUMNS}
    for name in COLUMNS:
        log(f"{LABELS[name]}: {terms[name] * 1e15:.1f} fs rms")
    parts = ", ".join(f"{LABELS[name]} {jitter(offsets, gains[name] * shared[name] + 1e-300, carrier) * 1e15:.1f} fs"
                      for name in SOURCES if name in shared and np.any(shared[name] > 0))
    log(f"bias_cgm parts before their amplitudes are added: {parts}")
    whole = ", ".join(f"{LABELS[name]} {jitter(offsets, gains[name] * sources[name], carrier) * 1e15:.1f} fs"
                      for name in SOURCES)
    log(f"each source with its bias_cgm part: {whole}")
    # the same run taken the earlier way, each change alone and all of them together
    earlier = {"pump": gains["pump"] * devices["pump_duty"],
               "qvco": gains["qvco"] * (qvco - qvco_result["s_baseband"])}
    in_power = total - spectra[SHARED] + sum(gains[name] * shared[name] for name in shared)
    together = {name: gains[name] * sources[name] for name in SOURCES if name != "pfd"}
    together.update(earlier)
    log(f"as before: pump weighted by the duty {jitter(offsets, earlier['pump'], carrier) * 1e15:.1f} fs, "
        f"QVCO without its white noise at low offsets {jitter(offsets, earlier['qvco'], carrier) * 1e15:.1f} fs, "
        f"total with the bias_cgm parts in power {jitter(offsets, in_power, carrier) * 1e15:.1f} fs, "
        f"total without the detector {jitter(offsets, total - spectra['pfd'], carrier) * 1e15:.1f} fs, "
        f"total with all four {jitter(offsets, sum(together.values()), carrier) * 1e15:.1f} fs")
    result = jitter(offsets, total, carrier)
    log(f"total at {vctrl:.3f} V: {result * 1e15:.1f} fs rms from {offsets[0] / 1e3:g} kHz to "
        f"{offsets[-1] / 1e6:g} MHz, {offsets.size} points, "
        f"{grid_error(offsets, total, carrier) * 100:.3f} % change on half the grid")
    return dict(vctrl=vctrl, jitter=result, terms=terms, spectra=spectra, total=total,
                qvco_l_1mhz=level_at(offsets, qvco_result["s_phi"], 1e6),
                decay=qvco_result["slow_decay"])


def noise_bench(corner, blocks, parameters, code, vctrl, fref, ndiv, span, window):
    """Budget at the lock point and at both ends of the control window, the worst of them reported."""
    offsets = log_grid(BAND_LOW, fref / 2)
    low, high = window
    if not low < vctrl < high:
        raise BenchError(f"the lock point {vctrl:.3f} V lies outside the control window {low:.3f} to {high:.3f} V")
    log(f"filter: R1 {parameters['filter_r1'] / 1e3:.3f} kohm, C1 {parameters['filter_c1'] * 1e12:.2f} pF, "
        f"C2 {parameters['filter_c2'] * 1e12:.3f} pF, R3 {parameters['filter_r3'] / 1e3:.3f} kohm")
    points = {"lock": vctrl, "low": low, "high": high}
    loops = {label: lock_point(corner, blocks, parameters, code, voltage, fref, ndiv, span)
             for label, voltage in points.items()}

    # The window's ends take the slow mode's time constant from the lock point, so their runs
    # are shorter. They run beside it and wait for that constant only at their last fit.
    decay = Future()

    def at_lock(place):
        try:
            simulated = point_noise(place, loops["lock"], offsets, None)
        except BaseException as error:
            decay.set_exception(error)
            raise
        decay.set_result(simulated["qvco_result"]["slow_decay"])
        return simulated

    def at_end(label):
        return lambda place: point_noise(place, loops[label], offsets, decay.result)

    jobs = {"lock": at_lock, "low": at_end("low"), "high": at_end("high"),
            "edges": lambda place: edge_noise(place, offsets)}
    done = side_by_side(corner, jobs)
    results = {label: budget_at(loops[label], offsets, done["edges"], done[label]) for label in points}

    for label, result in results.items():
        print(f"jitter_{label}_ps = {result['jitter'] * 1e12:.4f}", flush=True)
        print(f"qvco_l_1mhz_{label}_dbc_hz = {result['qvco_l_1mhz']:.2f}", flush=True)
        for name in COLUMNS:
            print(f"{name}_{label}_fs = {result['terms'][name] * 1e15:.1f}", flush=True)
    label, worst = worst_point(results)
    log(f"worst at the {label} point, vctrl {worst['vctrl']:.3f} V")
    write_table(corner.folder / "noise.csv", offsets, worst["spectra"], worst["total"])
    print(f"jitter_ps = {worst['jitter'] * 1e12:.4f}", flush=True)
    return worst["jitter"]
