"""QVCO phase noise estimated from its impulse sensitivity function and the device noise along the cycle."""

import math
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from bench_run import ROOT, BenchError, log, ngspice, table  # noqa: E402
from model_fit import FitError, crossings  # noqa: E402
from model_loop import COILS, FTARGET, measure_tank_load  # noqa: E402

BOLTZMANN = 1.380649e-23
NODES = ("li_p", "li_n", "lq_p", "lq_n")
STEP = 1.25e-12
SETTLE = 20e-9
KICK_CYCLES = 16
FIT_SKIP = 1e-9
BEFORE_SPAN = 3e-9
FAST_DECAYS = np.linspace(0.4e-9, 4e-9, 37)
KICKS_PER_NODE = 6
LIGHT_KICKS_PER_NODE = 3
KICK_CHARGE = 4e-15
KICK_EDGE = 1e-12
KICK_FLAT = 3e-12
HARMONICS = 2
LIGHT_HARMONICS = 1
PHASES = 12
FEED_INDUCTANCE = 1e6
FLICKER_FREQUENCIES = (1e5, 1e6)
COIL_INDUCTANCE = 2e-9
COIL_Q = 10.0
COIL_Q_FREQUENCY = 4e9
COIL_MISMATCH = 1.002
LINEARITY_LIMIT = 0.15
PUSH_CURRENT = 5e-6
PUSH_SKIP = 3e-9
SLOW_DECAYS = np.geomspace(5e-9, 500e-9, 60)
BIAS_SPAN = 0.8e-9
NOISE_FILE = "isf_noise.txt"


# analysis

def phase_shift(reference, kicked, period):
    """Phase of kicked against reference (rad, advance positive) at each reference crossing."""
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    if reference.size < 2 or kicked.size < 2:
        raise FitError("too few crossings to compare")
    index = np.clip(np.searchsorted(kicked, reference), 1, kicked.size - 1)
    nearest = np.where(np.abs(kicked[index] - reference) < np.abs(kicked[index - 1] - reference),
                       kicked[index], kicked[index - 1])
    delay = nearest - reference
    if np.any(np.abs(delay) > period / 4):
        raise FitError(f"a crossing moved by {np.max(np.abs(delay)) * 1e12:.2f} ps, more than a quarter period")
    return -2 * math.pi * delay / period


def merged_shift(reference, other, period):
    """Crossing times and phase shift of both edge directions, in time order."""
    shift = np.concatenate([phase_shift(edges, moved, period) for edges, moved in zip(reference, other)])
    times = np.concatenate([np.asarray(edges, dtype=float) for edges in reference])
    order = np.argsort(times)
    return times[order], shift[order]


def settled_line(time, shift, start, stop):
    """Level at start, slope and fit error of a line and one decaying exponential over [start + FIT_SKIP, stop)."""
    inside = (time >= start + FIT_SKIP) & (time < stop)
    if np.count_nonzero(inside) < 8:
        raise FitError(f"{np.count_nonzero(inside)} crossings after the kick at {start * 1e9:.3f} ns")
    x, y = time[inside] - start, shift[inside]
    best = None
    for decay in FAST_DECAYS:
        matrix = np.column_stack([np.ones_like(x), x, np.exp(-x / decay)])
        coefficients, *_ = np.linalg.lstsq(matrix, y, rcond=None)
        error = float(np.sqrt(np.mean((matrix @ coefficients - y) ** 2)))
        if best is None or error < best[2]:
            best = (float(coefficients[0]), float(coefficients[1]), error)
    return best


def phase_steps(reference, kicked, period, kicks, slow=None):
    """Phase step of each kick (rad, advance positive) and the error of each fit.

    reference and kicked hold the rising and the falling crossings of each run,
    and each crossing is compared with one of its own direction. slow, when
    given, is (charges, rad/s per A of a node, time constant): the slow mode's
    share of every kick, which is taken off first. Between kicks the rest is
    fitted by a level, a drift and the decay of the kick's own transient. The
    step is the fitted level at the kick less the line of the interval before,
    carried to the same time.
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 1 or np.any(np.diff(kicks) <= 2 * FIT_SKIP):
        raise FitError("kicks must be in order and further apart than twice the transient skipped")
    reference, shift = merged_shift(reference, kicked, period)
    if slow is not None:
        charges, gain, decay = slow
        for kick, charge in zip(kicks, charges):
            elapsed = np.clip(reference - kick, 0, None)
            shift = shift - gain * charge * (1 - np.exp(-elapsed / decay))
    before = (reference > kicks[0] - BEFORE_SPAN) & (reference < kicks[0])
    if np.count_nonzero(before) < 4:
        raise FitError("too few crossings before the first kick")
    slope, level = np.polyfit(reference[before] - kicks[0], shift[before], 1)
    ends = np.append(kicks[1:], reference[-1] + period / 4)
    steps, errors, start = [], [], kicks[0]
    for kick, end in zip(kicks, ends):
        base = level + slope * (kick - start)
        level, slope, error = settled_line(reference, shift, kick, end)
        steps.append(level - base)
        errors.append(error)
        start = kick
    return np.array(steps), np.array(errors)


def pushing_fit(time, shift, start, decays=SLOW_DECAYS):
    """Fast frequency shift, slow frequency shift and its time constant after a current step at start.

    The phase is fitted by c + a t + b (t - tau (1 - exp(-t / tau))), which is a
    frequency step a at once and b more that settles with tau, tau being searched
    among decays. Returns a, b, tau and the error of the fit.
    """
    inside = time >= start + PUSH_SKIP
    if np.count_nonzero(inside) < 20:
        raise FitError(f"{np.count_nonzero(inside)} crossings after the current step")
    x, y = time[inside] - start, shift[inside]
    best = None
    for decay in decays:
        matrix = np.column_stack([np.ones_like(x), x, x - decay * (1 - np.exp(-x / decay))])
        coefficients, *_ = np.linalg.lstsq(matrix, y, rcond=None)
        error = float(np.sqrt(np.mean((matrix @ coefficients - y) ** 2)))
        if best is None or error < best[3]:
            best = (float(coefficients[1]), float(coefficients[2]), float(decay), error)
    return best


def slow_gain(frequency, slow, decay):
    """Low-frequency sensitivity (rad/s per A) that the slow mode adds at each frequency."""
    return slow / (1 + 2j * math.pi * np.asarray(frequency, dtype=float) * decay)


def check_linearity(full, half):
    """Ratio of the step of a half-size kick to that of a full kick at the same phase, which must be one half."""
    ratio = half / full
    if abs(2 * ratio - 1) > LINEARITY_LIMIT:
        raise BenchError(f"kick response not linear: half the charge gives {ratio:.3f} of the step")
    return ratio


def cycle_phase(rising, time):
    """Phase (rad, 0 to 2 pi) of each time within the cycle between rising crossings."""
    rising = np.asarray(rising, dtype=float)
    time = np.atleast_1d(np.asarray(time, dtype=float))
    index = np.searchsorted(rising, time) - 1
    if np.any(index < 0) or np.any(index >= rising.size - 1):
        raise FitError("a time lies outside the crossings")
    return 2 * math.pi * (time - rising[index]) / (rising[index + 1] - rising[index])


def fit_isf(theta, gamma, harmonics=HARMONICS):
    """Fourier coefficients [a0, a1, b1, a2, b2, ...] of a sampled ISF."""
    theta = np.asarray(theta, dtype=float)
    gamma = np.asarray(gamma, dtype=float)
    if theta.size != gamma.size or theta.size < 2 * harmonics + 1:
        raise FitError(f"{theta.size} ISF samples for {harmonics} harmonics")
    columns = [np.ones_like(theta)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * theta), np.sin(n * theta)]
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise FitError("the ISF samples do not spread over the cycle")
    coefficients, *_ = np.linalg.lstsq(matrix, gamma, rcond=None)
    return coefficients


def isf_value(coefficients, theta):
    theta = np.asarray(theta, dtype=float)
    value = np.full_like(theta, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        value = value + coefficients[2 * n - 1] * np.cos(n * theta) + coefficients[2 * n] * np.sin(n * theta)
    return value


def isf_rms(coefficients):
    return math.sqrt(coefficients[0] ** 2 + 0.5 * float(np.sum(np.asarray(coefficients[1:]) ** 2)))


def white_phase_noise(weighted, offsets):
    """One-sided S_phi (rad^2/Hz) from the one-sided PSD of sum(Gamma_k i_k) at phases spread evenly over the cycle."""
    weighted = np.asarray(weighted, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if weighted.size < 4 or np.any(~np.isfinite(weighted)) or np.any(weighted < 0):
        raise FitError("the weighted noise needs four or more finite, non-negative phases")
    if np.any(offsets <= 0):
        raise FitError("offsets must be positive")
    return float(np.mean(weighted)) / (2 * math.pi * offsets) ** 2


def flicker_mean(gamma_p, gamma_n, s_p, s_n, s_sum):
    """Cycle mean of Gamma times the flicker current of one device into a node pair.

    s_p, s_n and s_sum are the device's flicker PSD in the p node, the n node
    and their sum at each phase. The node that takes more of the noise keeps
    one sign over the cycle, and the sign of the other follows from s_sum.
    """
    gamma_p, gamma_n, s_p, s_n, s_sum = (np.asarray(x, dtype=float) for x in (gamma_p, gamma_n, s_p, s_n, s_sum))
    sign = np.where(s_sum - s_p - s_n >= 0, 1.0, -1.0)
    a_p, a_n = gamma_p * np.sqrt(s_p), gamma_n * np.sqrt(s_n)
    if np.sum(s_n) > np.sum(s_p):
        return float(np.mean(a_n + sign * a_p))
    return float(np.mean(a_p + sign * a_n))


def slow_path(devices, gain, chosen=None):
    """Power into the phase rate of devices whose noise is slow against the cycle, summed over the devices.

    devices maps a device to (value, extra): its amplitude through the ISF mean and
    through the slow mode's unit gain. gain is the slow mode's gain at each offset,
    and chosen, when given, picks the devices to add.
    """
    gain = np.asarray(gain)
    total = np.zeros(gain.shape)
    for device, (value, extra) in devices.items():
        if chosen is None or chosen(device):
            total = total + np.abs(value + gain * extra) ** 2
    return total


def power_law(frequencies, values, offsets):
    """values at two frequencies carried to offsets as a straight line in log-log."""
    (f1, f2), (v1, v2) = frequencies, values
    if v1 <= 0 or v2 <= 0:
        return np.zeros_like(np.asarray(offsets, dtype=float))
    slope = math.log(v2 / v1) / math.log(f2 / f1)
    return v1 * (np.asarray(offsets, dtype=float) / f1) ** slope


# netlists

def element_nodes(tokens):
    kind = tokens[0][0].lower()
    if kind == "x":
        plain = []
        for token in tokens[1:]:
            if "=" in token:
                break
            plain.append(token)
        return plain[:-1]
    if kind in "crlvid":
        return tokens[1:3]
    if kind == "m":
        return tokens[1:5]
    raise BenchError(f"qvco_core holds an element the noise bench does not know: {tokens[0]}")


def subcircuit(text, name):
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    start = next((k for k, line in enumerate(lines)
                  if re.match(rf"(?i)\.subckt\s+{name}\s", line)), None)
    if start is None:
        raise BenchError(f"no subcircuit {name} in the netlist")
    end = next((k for k in range(start, len(lines)) if re.match(r"(?i)\.ends", lines[k])), None)
    if end is None:
        raise BenchError(f"subcircuit {name} has no .ends")
    return lines[start].split()[2:], [line for line in lines[start + 1:end]
                                      if line.strip() and line.lstrip()[0] not in "*."]


def open_qvco(corner):
    """The QVCO with every internal node of both cores brought out, so that a bench can bias it."""
    ports, body = subcircuit(corner.netlist.read_text(errors="replace"), "qvco_core")
    internal = []
    for line in body:
        for node in element_nodes(line.split()):
            if node not in ports and node not in internal and node != "0":
                internal.append(node)
    outer, cores = subcircuit((ROOT / "spice" / "qvco.spice").read_text(), "qvco")
    lines = [f".subckt qvco_core_open {' '.join(ports + internal)}"] + body + [".ends qvco_core_open"]
    brought = []
    core_lines = []
    for line in cores:
        tokens = line.split()
        if tokens[-1] != "qvco_core":
            raise BenchError(f"qvco holds more than its two cores: {line}")
        names = [f"{tokens[0]}_{node}" for node in internal]
        brought += names
        core_lines.append(" ".join(tokens[:-1] + names + ["qvco_core_open"]))
    lines += [f".subckt qvco_open {' '.join(outer + brought)}"] + core_lines + [".ends qvco_open"]
    return "\n".join(lines), brought


def band_sources(code):
    bits = [(code >> bit) & 1 for bit in range(3)]
    return "\n".join(f"vb{bit} band{bit} 0 {{{bits[bit]}*vdd}}" for bit in range(3))


def kick_source(node, kicks):
    points = ["0 0"]
    for start, charge in kicks:
        current = charge / (KICK_EDGE + KICK_FLAT)
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {current:.6e}",
                   f"{start + KICK_EDGE + KICK_FLAT:.6e} {current:.6e}",
                   f"{start + 2 * KICK_EDGE + KICK_FLAT:.6e} 0"]
    return f"ikick_{node} 0 {node} pwl({' '.join(points)})"


def run_transient(corner, name, deck):
    # a table left by an earlier run must never stand in for this one
    for stale in (f"{name}.dat", f"{name}_bias.dat"):
        (corner.folder / stale).unlink(missing_ok=True)
    ngspice(corner, name, deck)


def transient_deck(corner, code, vctrl, cload, opened, brought, stop, kicks, name, push=0.0):
    sources = "\n".join(kick_source(node, kicks[node]) for node in NODES if kicks.get(node))
    if push:
        sources += "\n" + "\n".join(f"ipush_{node} 0 {node} pwl(0 0 {SETTLE:.6e} 0 {SETTLE + 1e-9:.6e} {push:.6e})"
                                     for node in NODES)
    held = NODES + (() if kicks or push else tuple(brought))
    cuts = "\n".join(f"let cut_{node} = v({node})[first, last]" for node in held)
    copies = "\n".join(f"let {node} = tran1.cut_{node}" for node in held)
    return f"""qvco transient for the impulse sensitivity
{corner.includes()}
{opened}
.option method=trap
vdd vdd 0 {{vdd}}
xbias vdd 0 vbn vbp bias_cgm
vc vctrl 0 {vctrl:.6f}
{band_sources(code)}
xvco vdd 0 li_p li_n lq_p lq_n vctrl band0 band1 band2 vbn vbp {' '.join(brought)} qvco_open
{COILS}
cli_p li_p 0 {cload:.6g}
cli_n li_n 0 {cload:.6g}
clq_p lq_p 0 {cload:.6g}
clq_n lq_n 0 {cload:.6g}
{sources}
.ic v(li_p)={corner.vdd / 2 + 0.025:.4f} v(li_n)={corner.vdd / 2 - 0.025:.4f} v(lq_p)={corner.vdd / 2:.4f} v(lq_n)={corner.vdd / 2:.4f}
.control
save {' '.join(f'v({node})' for node in held)}
tran {STEP:g} {stop:.6e} 0 {STEP:g}
set wr_singlescale
set wr_vecnames
let tank_i = v(li_p) - v(li_n)
let tank_q = v(lq_p) - v(lq_n)
wrdata {name}.dat tank_i tank_q
let last = length(time) - 1
let first = last - mean(time gt {stop - BIAS_SPAN:.6e}) * length(time)
let cut_time = time[first, last]
{cuts}
setplot new
let time = tran1.cut_time
{copies}
setscale time
wrdata {name}_bias.dat {' '.join(held)}
.endc
.end
"""


def noise_deck(corner, code, vctrl, opened, brought, bias, weights, frequency):
    """Noise at every phase of the cycle with the tank held and the internal nodes biased through feeds.

    bias maps each node to its voltage at every phase, weights each tank node to its ISF there.
    """
    feeds = "\n".join(f"vfeed_{node} feed_{node} 0 {bias[node][0]:.6f}\n"
                      f"lfeed_{node} {node} feed_{node} {FEED_INDUCTANCE:g}" for node in brought)
    holds = "\n".join(f"vhold_{node} {node} 0 {bias[node][0]:.6f}" for node in NODES)
    chain = ["0"] + [f"w_{node}" for node in NODES[:-1]] + ["weighted"]
    weighted = "\n".join(f"hw_{node} {chain[k + 1]} {chain[k]} vhold_{node} 0"
                         for k, node in enumerate(NODES))
    singles = "\n".join(f"hs_{node} out_{node} 0 vhold_{node} 1" for node in NODES)
    pairs = "\n".join(f"hp_{p} pair_{p} out_{p} vhold_{n} 1" for p, n in (NODES[:2], NODES[2:]))
    control = []
    for phase in range(PHASES):
        control += [f"alter vhold_{node} dc={bias[node][phase]:.6f}" for node in NODES]
        control += [f"alter vfeed_{node} dc={bias[node][phase]:.6f}" for node in brought]
        control += [f"alter hw_{node} gain={weights[node][phase]:.6e}" for node in NODES]
        control += [f"noise v(weighted) vc lin 1 {frequency:.6e} {frequency:.6e} 1",
                    f"echo marker {phase} white {'>' if phase == 0 else '>>'} {NOISE_FILE}",
                    f"print all >> {NOISE_FILE}", "destroy all"]
        for output in [f"out_{node}" for node in NODES] + ["pair_li_p", "pair_lq_p"]:
            for flicker in FLICKER_FREQUENCIES:
                control += [f"noise v({output}) vc lin 1 {flicker:g} {flicker:g} 1",
                            f"echo marker {phase} {output} {flicker:g} >> {NOISE_FILE}",
                            f"print all >> {NOISE_FILE}", "destroy all"]
    control = "\n".join(control)
    return f"""qvco noise at bias points along the cycle
{corner.includes()}
{opened}
.option sparse
vdd vdd 0 {{vdd}}
xbias vdd 0 vbn vbp bias_cgm
vc vctrl 0 {vctrl:.6f} ac 1
{band_sources(code)}
xvco vdd 0 li_p li_n lq_p lq_n vctrl band0 band1 band2 vbn vbp {' '.join(brought)} qvco_open
{holds}
{feeds}
{weighted}
{singles}
{pairs}
.control
{control}
.endc
.end
"""


def noise_blocks(text):
    """Noise figures printed after each marker: {(phase, output): {name: value}}."""
    blocks = {}
    current = None
    for line in text.split("\n"):
        if not line.strip():
            continue
        marker = re.match(r"^marker (\d+) (\S+)(?: (\S+))?\s*$", line)
        if marker:
            phase, output, frequency = marker.groups()
            current = blocks.setdefault((int(phase), output if frequency is None else f"{output} {frequency}"), {})
            continue
        value = re.match(r"^(\S+) = (\S+)\s*$", line)
        if not value or current is None:
            raise BenchError(f"unreadable noise line: {line.strip()}")
        try:
            number = float(value.group(2))
        except ValueError:
            raise BenchError(f"unreadable noise value: {line.strip()}") from None
        # BSIM4 prints the channel generator of a switch with almost no drain-source voltage as nan
        # and leaves it out of the totals, so only that generator may be nan
        if not math.isfinite(number) and not (math.isnan(number) and re.match(r"onoise\.m\..*\.id$", value.group(1))):
            raise BenchError(f"noise value not finite: {line.strip()}")
        current[value.group(1)] = number
    return blocks


def generator_parts(block, kind=None):
    """PSD of the noise generators in one printed block, summed by device.

    ngspice prints each device's total next to its generators, whose names
    extend the total's by a dot (MOSFETs) or an underscore (resistors). kind
    "flicker" keeps the 1/f generators alone and "white" every other one.
    """
    if kind not in (None, "flicker", "white"):
        raise BenchError(f"no generator kind {kind}")
    names = {name for name in block if name.startswith("onoise") and name not in ("onoise_spectrum", "onoise_total")}
    owners = {}
    for name in names:
        for cut in (name.rsplit(".", 1)[0], name.rsplit("_", 1)[0]):
            if cut != name and cut in names:
                owners[name] = cut
    parts = {}
    for name in names - set(owners.values()):
        if kind is not None and name.endswith("1overf") != (kind == "flicker") or math.isnan(block[name]):
            continue
        owner = owners.get(name, name)
        parts[owner] = parts.get(owner, 0.0) + block[name] ** 2
    return parts


def corner_temperature(corner):
    found = re.findall(r"(?im)^\s*\.temp\s+(\S+)", corner.header.read_text(errors="replace"))
    if not found:
        raise BenchError(f"{corner.header}: no .temp line")
    return float(found[-1]) + 273.15


def coil_noise(corner, frequency, scale=1.0):
    """Current noise PSD (A^2/Hz) of the coil's series loss seen between the held tank nodes."""
    inductance = scale * COIL_INDUCTANCE
    resistance = 2 * math.pi * COIL_Q_FREQUENCY * inductance / COIL_Q
    reactance = 2 * math.pi * frequency * inductance
    return 4 * BOLTZMANN * corner_temperature(corner) * resistance / (resistance ** 2 + reactance ** 2)


def kick_schedule(rising, period, per_node=KICKS_PER_NODE, half=True):
    """Start, node and charge of each kick, KICK_CYCLES apart after SETTLE.

    With half set, the second kick is a half kick at the phase of the first.
    """
    plan = []
    for n in range(per_node * len(NODES)):
        node = n % len(NODES)
        turn = (n // len(NODES)) / per_node + node / (len(NODES) * per_node)
        plan.append((NODES[node], 2 * math.pi * turn, KICK_CHARGE))
    if half:
        plan.insert(1, (NODES[0], 0.0, KICK_CHARGE / 2))
    kicks = []
    for n, (node, theta, charge) in enumerate(plan):
        wanted = SETTLE + n * KICK_CYCLES * period
        edge = rising[np.argmin(np.abs(rising - wanted))]
        start = edge + theta / (2 * math.pi) * period - KICK_EDGE - KICK_FLAT / 2
        kicks.append((start, node, charge))
    return kicks


def read_edges(corner, name, column, after):
    """Rising and falling crossings of one column after a time."""
    try:
        wave = table(corner, name)
        late = wave.scale > after
        time_, value = wave.scale[late], wave.column(column)[late]
        return crossings(time_, value, 0.0, True), crossings(time_, value, 0.0, False)
    except FitError as error:
        raise BenchError(str(error)) from None


def measure_isf(corner, code, vctrl, opened, brought, began, decay=None):
    """ISF of each tank node from kicks against an unkicked run, and the bias of every node along one cycle.

    decay, when given, is the slow mode's time constant from an earlier run of the same
    band, or a function that waits for it and returns it. The runs are then shorter: the
    dc step run fits the fast and slow shifts with that time constant, and the ISF is
    fitted with one harmonic to three kicks a node, without the half kick. The function
    is called only after the three transients, so they may run beside that earlier run.
    """
    cload = measure_tank_load(corner)
    light = decay is not None
    per_node = LIGHT_KICKS_PER_NODE if light else KICKS_PER_NODE
    count = per_node * len(NODES) + (0 if light else 1)
    stop = SETTLE + (count + 0.5) * KICK_CYCLES / FTARGET

    # reference
    deck = transient_deck(corner, code, vctrl, cload, opened, brought, stop, {}, "isf_reference")
    run_transient(corner, "isf_reference", deck)
    reference = read_edges(corner, "isf_reference.dat", "tank_i", SETTLE / 2)
    rising = reference[0]
    settled = rising[rising > stop - 20 / FTARGET]
    if settled.size < 10:
        raise BenchError(f"the qvco stopped oscillating ({settled.size} late rising crossings)")
    period = float(np.mean(np.diff(settled)))
    log(f"qvco noise: {1 / period / 1e9:.4f} GHz at band {code}, vctrl {vctrl:.4f} V "
        f"({time.monotonic() - began:.0f} s)")

    # kicks
    kicks = kick_schedule(rising, period, per_node, not light)
    by_node = {}
    for start, node, charge in kicks:
        by_node.setdefault(node, []).append((start, charge))
    deck = transient_deck(corner, code, vctrl, cload, opened, brought, stop, by_node, "isf_kicked")
    run_transient(corner, "isf_kicked", deck)
    kicked = read_edges(corner, "isf_kicked.dat", "tank_i", SETTLE / 2)

    # slow mode
    deck = transient_deck(corner, code, vctrl, cload, opened, brought, stop, {}, "isf_pushing", PUSH_CURRENT)
    run_transient(corner, "isf_pushing", deck)
    pushed = read_edges(corner, "isf_pushing.dat", "tank_i", SETTLE / 2)
    try:
        fast, slow, decay, error = pushing_fit(*merged_shift(reference, pushed, period), SETTLE,
                                               [decay() if callable(decay) else decay] if light
                                               else SLOW_DECAYS)
    except FitError as error:
        raise BenchError(f"pushing run: {error}") from None
    fast, slow = fast / PUSH_CURRENT, slow / (len(NODES) * PUSH_CURRENT)
    log(f"qvco noise: a dc step into the tank nodes moves the frequency by {fast * 1e-12:.4f} rad/ps/A at "
        f"once, then {slow * 1e-12:.4f} rad/ps/A a node more with {decay * 1e9:.0f} ns"
        f"{' (taken from the earlier run)' if light else ''} "
        f"(fit error {error * 1e3:.4f} mrad, {time.monotonic() - began:.0f} s)")

    # steps
    starts = np.array([start for start, _, _ in kicks])
    try:
        charges = np.array([charge for _, _, charge in kicks])
        steps, errors = phase_steps(reference, kicked, period, starts, (charges, slow, decay))
        theta = cycle_phase(kicked[0], starts + KICK_EDGE + KICK_FLAT / 2)
    except FitError as error:
        raise BenchError(f"kicked run: {error}") from None
    gamma = steps / charges
    if light:
        linearity = float("nan")
        log(f"qvco noise: {count} kicks, largest fit error {np.max(errors) * 1e3:.4f} mrad "
            f"({time.monotonic() - began:.0f} s)")
    else:
        log(f"qvco noise: {count} kicks, half kick gives {steps[1] / steps[0]:.3f} of the full step, "
            f"largest fit error {np.max(errors) * 1e3:.4f} mrad ({time.monotonic() - began:.0f} s)")
        linearity = check_linearity(steps[0], steps[1])

    # isf
    isf, rms, dc = {}, {}, {}
    nodes = np.array([node for _, node, _ in kicks])
    full = charges == KICK_CHARGE
    for node in NODES:
        chosen = full & (nodes == node)
        try:
            isf[node] = fit_isf(theta[chosen], gamma[chosen], LIGHT_HARMONICS if light else HARMONICS)
        except FitError as error:
            raise BenchError(f"ISF of {node}: {error}") from None
        rms[node], dc[node] = isf_rms(isf[node]), float(isf[node][0])
        log(f"qvco noise: ISF at {node} rms {rms[node] * 1e-12:.4f} rad/pC, dc {dc[node] * 1e-12:.4f} rad/pC")

    # bias points
    try:
        cut = table(corner, "isf_reference_bias.dat")
        cut_rising = crossings(cut.scale, cut.column("li_p") - cut.column("li_n"))
        if cut_rising.size < 2:
            raise FitError("fewer than two rising crossings in the bias cycle")
        first, last = cut_rising[-2], cut_rising[-1]
        phases = 2 * math.pi * np.arange(PHASES) / PHASES
        moments = first + (last - first) * phases / (2 * math.pi)
        bias = {node: np.interp(moments, cut.scale, cut.column(node)) for node in NODES + tuple(brought)}
    except FitError as error:
        raise BenchError(f"bias cycle: {error}") from None
    weights = {node: isf_value(isf[node], phases) for node in NODES}
    log(f"qvco noise: the ISF means add up to {sum(dc.values()) * 1e-12:.4f} rad/pC against "
        f"{fast * 1e-12:.4f} from the dc step")
    return dict(frequency=1 / period, isf=isf, rms=rms, dc=dc, linearity=linearity, theta=theta, gamma=gamma,
                nodes=nodes, bias=bias, weights=weights, fast=fast, slow=slow, decay=decay)


def shared_device(name):
    """Whether a noise generator's device belongs to the bias_cgm instance that the other blocks share."""
    return re.search(r"[._]xbias[._]", name) is not None


def qvco_phase_noise(corner, code, vctrl, offsets, decay=None):
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 1 or np.any(~np.isfinite(offsets)) or np.any(offsets <= 0):
        raise BenchError("offsets must be positive frequencies")
    if not (code == int(code) and 0 <= code <= 7):
        raise BenchError(f"band code {code} is not one of 0 to 7")
    code = int(code)
    began = time.monotonic()
    opened, brought = open_qvco(corner)
    sensitivity = measure_isf(corner, code, vctrl, opened, brought, began, decay)
    noise = device_noise(corner, code, vctrl, opened, brought, sensitivity, offsets)
    log(f"qvco noise: done in {time.monotonic() - began:.0f} s")
    return {"offsets": offsets, "s_phi": noise["white"] + noise["flicker"] + noise["baseband"],
            "s_white": noise["white"], "s_flicker": noise["flicker"], "s_baseband": noise["baseband"],
            "s_shared": noise["shared"], "s_flicker_isf_only": noise["flicker_fast"],
            "frequency": sensitivity["frequency"], "isf_rms": sensitivity["rms"], "isf_dc": sensitivity["dc"],
            "linearity": sensitivity["linearity"], "kick_phase": sensitivity["theta"],
            "kick_isf": sensitivity["gamma"], "kick_node": sensitivity["nodes"], "white_psd": noise["psd"],
            "white_shares": noise["shares"], "pushing_fast": sensitivity["fast"],
            "pushing_slow": sensitivity["slow"], "slow_decay": sensitivity["decay"]}


def device_noise(corner, code, vctrl, opened, brought, sensitivity, offsets):
    """White and flicker parts of S_phi at offsets from .noise at the bias points."""
    frequency, bias, weights = sensitivity["frequency"], sensitivity["bias"], sensitivity["weights"]

    # noise
    (corner.folder / NOISE_FILE).unlink(missing_ok=True)
    ngspice(corner, "isf_noise", noise_deck(corner, code, vctrl, opened, brought, bias, weights, frequency))
    try:
        blocks = noise_blocks((corner.folder / NOISE_FILE).read_text(errors="replace"))
    except FileNotFoundError:
        raise BenchError(f"ngspice wrote no {NOISE_FILE}") from None
    white = np.zeros(PHASES)
    contributors = {}
    for phase in range(PHASES):
        block = blocks.get((phase, "white"), {})
        if "onoise_spectrum" not in block:
            raise BenchError(f"no white noise printed at phase {phase}")
        coils = ((weights["li_p"][phase] - weights["li_n"][phase]) ** 2 * coil_noise(corner, frequency)
                 + (weights["lq_p"][phase] - weights["lq_n"][phase]) ** 2
                 * coil_noise(corner, frequency, COIL_MISMATCH))
        white[phase] = block["onoise_spectrum"] ** 2 + coils
        contributors["coils"] = contributors.get("coils", 0.0) + coils / PHASES
        for device, value in generator_parts(block).items():
            contributors[device] = contributors.get(device, 0.0) + value / PHASES
    missing = sum(math.isnan(value) for block in blocks.values() for value in block.values())
    if missing:
        log(f"qvco noise: {missing} switch channel generators printed as nan are left out, as in ngspice's totals")
    try:
        s_white = white_phase_noise(white, offsets)
    except FitError as error:
        raise BenchError(f"white noise: {error}") from None
    top = sorted(contributors.items(), key=lambda item: -item[1])[:6]
    total = float(np.mean(white))
    for device, value in top:
        log(f"qvco noise: white share {100 * value / total:5.1f} % {device}")

    # slow path
    # flicker and white generators alike reach the phase at low offsets through the ISF mean and the slow mode
    coherent = {}
    for flicker in FLICKER_FREQUENCIES:
        tag = f"{flicker:g}"
        for kind in ("flicker", "white"):
            collected = {}
            for phase in range(PHASES):
                for p_node, n_node in (NODES[:2], NODES[2:]):
                    parts = [generator_parts(blocks.get((phase, f"{output} {tag}"), {}), kind)
                             for output in (f"out_{p_node}", f"out_{n_node}", f"pair_{p_node}")]
                    if not all(parts):
                        raise BenchError(f"no {kind} noise printed at phase {phase}, {p_node}, {tag} Hz")
                    for device in parts[0]:
                        entry = collected.setdefault((device, p_node), np.zeros((3, PHASES)))
                        entry[:, phase] = [part.get(device, 0.0) for part in parts]
            devices = {}
            ones = np.ones(PHASES)
            for device in {device for device, _ in collected}:
                through_isf, through_slow = 0.0, 0.0
                for p_node, n_node in (NODES[:2], NODES[2:]):
                    if (device, p_node) in collected:
                        s_p, s_n, s_sum = collected[(device, p_node)]
                        through_isf += flicker_mean(weights[p_node], weights[n_node], s_p, s_n, s_sum)
                        through_slow += flicker_mean(ones, ones, s_p, s_n, s_sum)
                devices[device] = (through_isf, through_slow)
            coherent[(kind, flicker)] = devices
    levels = [sum(value ** 2 for value, _ in coherent[("flicker", flicker)].values())
              for flicker in FLICKER_FREQUENCIES]
    shape = power_law(FLICKER_FREQUENCIES, levels, offsets) / levels[0]
    gain = slow_gain(offsets, sensitivity["slow"], sensitivity["decay"])
    radian = (2 * math.pi * offsets) ** 2

    def through(devices, chosen=None):
        return slow_path(devices, gain, chosen)

    flicker_devices = coherent[("flicker", FLICKER_FREQUENCIES[0])]
    baseband_devices = coherent[("white", FLICKER_FREQUENCIES[-1])]
    fast_only = sum(value ** 2 for value, _ in flicker_devices.values())
    s_flicker = through(flicker_devices) * shape / radian
    s_flicker_fast = fast_only * shape / radian
    s_baseband = through(baseband_devices) / radian
    for device, (value, _) in sorted(flicker_devices.items(), key=lambda item: -item[1][0] ** 2)[:4]:
        log(f"qvco noise: flicker share {100 * value ** 2 / fast_only:5.1f} % {device}")
    lower = sum(value ** 2 for value, _ in coherent[("white", FLICKER_FREQUENCIES[0])].values())
    upper = sum(value ** 2 for value, _ in baseband_devices.values())
    log(f"qvco noise: white generators through the ISF mean {lower:.3e} at {FLICKER_FREQUENCIES[0]:g} Hz and "
        f"{upper:.3e} at {FLICKER_FREQUENCIES[-1]:g} Hz, the latter taken")
    index = int(np.argmin(np.abs(offsets - 1e6)))
    log(f"qvco noise: L at {offsets[index] / 1e6:.3f} MHz, white {10 * math.log10(s_white[index] / 2):.1f}, "
        f"flicker {10 * math.log10(s_flicker[index] / 2):.1f}, "
        f"white at low frequency {10 * math.log10(s_baseband[index] / 2):.1f} dBc/Hz")

    # bias_cgm part
    bias_white = sum(value for device, value in contributors.items() if shared_device(device))
    s_shared = (bias_white / radian + through(flicker_devices, shared_device) * shape / radian
                + through(baseband_devices, shared_device) / radian)
    return {"white": s_white, "flicker": s_flicker, "baseband": s_baseband, "shared": s_shared,
            "flicker_fast": s_flicker_fast, "psd": white,
            "shares": {device: value / total for device, value in top}}
