"""Random timing noise of the fb and ref_buf edges at the phase detector, and of the detector's charge time.

The figures are estimates from simulated sensitivities and device noise: ngspice
devices are silent in transient, so charge kicks give each node's sensitivity
and .noise at frozen bias points gives its noise current.
"""

import math
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from bench_run import BenchError, log, ngspice, table  # noqa: E402
from model_fit import FitError, crossings  # noqa: E402
from model_loop import DETECTOR_BENCH, FREF, FTARGET, divider_tanks, measure_tank_load  # noqa: E402

PERIOD = 1 / FREF
SLOT = 2 / FTARGET
SLOTS = 16
NOISE_SWEEP = "dec 4 1k 10g"
SLOW_BAND = (1e3, FREF / 2)
WHITE_BAND = (3e8, 1.5e9)
BIAS_POINTS = 12
KICK_WIDTH = 4e-12
EDGE_SPAN = 40e-12
BIAS_STEP = 2e-6
BIAS_PERIODS = 5
KICK_SEED = 7


class Link:
    """A kicked node of an edge chain.

    The kick is read as the shift of the edge of `observe` less that of `base` (the tank
    or the source when None). Links of one group are never kicked on the same edge, nor
    are links of neighbouring groups. The node's edge recurs every `spacing` slots of
    500 ps with the same effect on fb.
    """

    def __init__(self, name, node, charge, group, feeds, observe, base=None, spacing=SLOTS, kicks=14,
                 partner=None, apart=None, nearest=False, reach=False):
        self.name, self.node, self.charge = name, node, charge
        # the window runs from the node's previous edge to the observed one
        self.reach = reach
        # the edge nearest the fed one is traced instead of the last one before it
        self.nearest = nearest
        self.group, self.feeds, self.observe, self.base = group, feeds, observe, base
        self.spacing, self.kicks, self.partner = spacing, kicks, partner
        # a held node whose noise acts through this link's sensitivity but is reported apart
        self.apart = apart


def divider_links():
    front = dict(group=0, observe="half", spacing=2, reach=True)
    links = [
        Link("ck", "xdiv.ck_p", 0.3e-15, feeds="half_cml", partner="xdiv.ck_n", kicks=20, **front),
        Link("half_cml", "xdiv.half_p", 0.3e-15, feeds="pre", partner="xdiv.half_n", kicks=20, **front),
        Link("pre", "xdiv.xconv.pre_p", 0.3e-15, feeds="xa", partner="xdiv.xconv.pre_n", kicks=14, **front),
        Link("xa", "xdiv.xconv.xa", 0.3e-15, feeds="ya", kicks=16, **front),
        Link("xb", "xdiv.xconv.xb", 0.3e-15, feeds="yb", kicks=14, **front),
        # yb only holds ya through the weak latch and crosses after it
        Link("yb", "xdiv.xconv.yb", 0.3e-15, feeds="ya", kicks=12, nearest=True, **front),
        Link("ya", "xdiv.xconv.ya", 0.3e-15, feeds="half", kicks=16, **front),
        Link("half", "xdiv.half", 0.5e-15, 1, feeds="q1", observe="q1", base="ya", spacing=2),
    ]
    # the last flop makes its rising q4 by discharging n42, so that node is on the path as well
    ripple = [("q1", 4), ("c2", 4), ("q2", 8), ("c3", 8), ("q3", 16), ("c4", 16), ("n42", 16), ("q4", 16),
              ("qb", 16)]
    names = [name for name, _ in ripple] + ["fb"]
    charges = {"n42": 0.2e-15, "qb": 0.5e-15}
    for number, (name, spacing) in enumerate(ripple):
        charge = charges.get(name, 0.3e-15)
        links.append(Link(name, f"xdiv.xdiv16.{name}", charge, number + 2, feeds=names[number + 1],
                          observe=names[number + 1], base=links[-1].name, spacing=spacing))
    links.append(Link("fb", "fb_div", 1.0e-15, len(ripple) + 2, feeds=None, observe="fb", base="qb"))
    return links


# divider chain from the tank to fb. tspc_div16 is a ripple counter and cml2cmos a CML stage ahead of
# a chain of inverters, so their inner nets are on the path and are kicked and held by their schematic names.
DIVIDER_LINKS = divider_links()
DIVIDER_CELLS = {"div_inbuf": ["ck"], "div2_cml": ["half_cml"], "cml2cmos": ["pre", "xa", "xb", "yb", "ya", "half"],
                 "tspc_div16": ["q1", "c2", "q2", "c3", "q3", "c4", "n42", "q4", "qb", "fb"]}
# the ac-coupled gates of cml2cmos and the dynamic nodes of the flops are held as well, so that
# the bias points find the states the transient has rather than a balanced or floating one
DIVIDER_TANK = ["div_ip", "div_in", "div_qp", "div_qn"]
DIVIDER_HELD = DIVIDER_TANK + ["xdiv.xconv.ga", "xdiv.xconv.gb"] + \
    [f"xdiv.xdiv16.n{flop}{stage}" for flop in range(1, 5) for stage in (1, 2) if (flop, stage) != (4, 2)]
DIVIDER_SETTLE = 3
DIVIDER_KICK_PERIODS = 32
DIVIDER_STEP = 4e-12

REFBUF_LINKS = [
    Link("pad", "refpad", 20e-15, 0, feeds="ref_buf", observe="ref_buf", kicks=8, apart="source_pad"),
    Link("ref_buf", "ref_buf", 1.0e-15, 1, feeds=None, observe="ref_buf", kicks=12),
]
REFBUF_SETTLE = 2
REFBUF_KICK_PERIODS = 24
REFBUF_STEP = 20e-12


# sensitivity and noise arithmetic

def nearest_edge(edges, near, span=EDGE_SPAN):
    if edges.size == 0:
        raise BenchError(f"no edge near {near * 1e9:.4f} ns")
    nearest = edges[np.argmin(np.abs(edges - near))]
    if abs(nearest - near) > span:
        raise BenchError(f"no edge within {span * 1e12:.0f} ps of {near * 1e9:.4f} ns")
    return float(nearest)


def edge_shift(edges, near, span=EDGE_SPAN):
    """Shift of the kicked run's edge nearest `near`, the time the unkicked run has it."""
    return nearest_edge(edges, near, span) - near


def white_variance(times, sensitivity, white, partner=None):
    """Edge variance from white current noise (one-sided A^2/Hz) at a node with sensitivity in s/C.

    partner, when given, is (sensitivity, white, cross) of the other side of a differential
    pair on the same times, cross being the real part of the one-sided cross density.
    """
    order = np.argsort(times)
    times = np.asarray(times, dtype=float)[order]
    h = np.asarray(sensitivity, dtype=float)[order]
    density = h ** 2 * np.asarray(white, dtype=float)[order]
    if partner is not None:
        other, other_white, cross = (np.asarray(a, dtype=float)[order] for a in partner)
        density = density + other ** 2 * other_white + 2 * h * other * cross
    # a one-sided density S is a delta-correlated current of strength S/2
    return float(np.trapezoid(density / 2, times))


def coherent_weight(times, sensitivity, density):
    """Edge shift per unit amplitude of a noise slow against the edge, density in A^2/Hz along it."""
    order = np.argsort(times)
    times = np.asarray(times, dtype=float)[order]
    h = np.asarray(sensitivity, dtype=float)[order]
    return float(np.trapezoid(h * np.sqrt(np.maximum(np.asarray(density, dtype=float)[order], 0.0)), times))


def white_floor(variance, rate=FREF):
    """One-sided phase density in rad^2/Hz of white edge jitter, one edge a period at rate."""
    # the phase variance (2 pi rate sigma)^2 of the sampled edges spreads evenly from 0 to rate/2
    return (2 * math.pi * rate) ** 2 * variance / (rate / 2)


def phase_density(offsets, variance, frequency, slow, rate=FREF):
    """Phase density at the offsets from white edge variance and the edge-time density of slow noise.

    slow is the one-sided density of edge time in s^2/Hz at the .noise frequencies, and is
    interpolated on logarithmic scales.
    """
    offsets = np.asarray(offsets, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    top = rate / 2 * (1 + 1e-9)
    if offsets.ndim != 1 or offsets.size == 0 or np.any(offsets > top) or np.any(offsets < frequency.min()):
        raise BenchError(f"offset frequencies must lie from {frequency.min():g} Hz to half the reference rate")
    slow = np.maximum(np.asarray(slow, dtype=float), 1e-300)
    timing = np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(slow)))
    return white_floor(variance, rate) + (2 * math.pi * rate) ** 2 * timing


def split_spectrum(frequency, density):
    """White level of a current noise density and the slow part above it, in A^2/Hz."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 4 or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise BenchError("a noise spectrum is short or not a density")
    high = (frequency >= WHITE_BAND[0]) & (frequency <= WHITE_BAND[1])
    if not high.any() or frequency.min() > SLOW_BAND[0] or frequency.max() < SLOW_BAND[1]:
        raise BenchError("a noise spectrum misses the white band or the loop's offsets")
    white = float(np.median(density[high]))
    return white, np.maximum(density - white, 0.0)


def read_run(corner, name):
    try:
        return table(corner, name)
    except FitError as error:
        raise BenchError(str(error)) from None


# chain tracing on the unkicked run

def trace_chain(time, waves, levels, feeds, end, nearest=()):
    """Edge of each link that leads to the edge it feeds, walking back from the last edge at `end`.

    feeds lists (link, fed link or None) so that every fed link comes later in the list.
    Links in nearest take their edge nearest the fed one, before or after it.
    """
    traced = {}
    for name, fed in reversed(feeds):
        later = (end if fed is None else traced[fed][0]) + 1e-15
        rising = crossings(time, waves[name], levels[name], True)
        falling = crossings(time, waves[name], levels[name], False)
        if name in nearest:
            both = np.concatenate([rising, falling])
            if both.size == 0:
                raise BenchError(f"{name} never switches")
            edge = both[np.argmin(np.abs(both - later))]
            traced[name] = (float(edge), bool(edge in rising))
            continue
        rising, falling = rising[rising <= later], falling[falling <= later]
        if rising.size == 0 and falling.size == 0:
            raise BenchError(f"{name} never switches before the edge it feeds")
        last_rise = rising[-1] if rising.size else -np.inf
        last_fall = falling[-1] if falling.size else -np.inf
        traced[name] = (float(max(last_rise, last_fall)), bool(last_rise > last_fall))
    return traced


def transition_start(time, wave, edge, rising):
    """Time the node leaves its rail on the way to this edge, at 10 % of its swing."""
    low, high = float(np.min(wave)), float(np.max(wave))
    mark = low + 0.1 * (high - low) if rising else high - 0.1 * (high - low)
    before = time < edge
    resting = wave[before] <= mark if rising else wave[before] >= mark
    if not resting.any():
        raise BenchError("a chain node never rests at its rail before its edge")
    return float(time[before][np.flatnonzero(resting)[-1]])


def kick_windows(time, waves, levels, links, traced):
    """Kick window of each link as offsets from its own edge.

    A link is kicked from where its node leaves the rail to the edge it feeds. The slow
    nodes of the front links act until the observed edge, so their windows reach from the
    node's previous edge to there.
    """
    windows = {}
    for link in links:
        edge, rising = traced[link.name]
        if link.reach:
            before = crossings(time, waves[link.name], levels[link.name], not rising)
            before = before[before < edge]
            if before.size == 0:
                raise BenchError(f"{link.name} has no edge before the traced one")
            start, stop = before[-1] + 5e-12, traced[link.observe][0] + 3e-12
        else:
            start = transition_start(time, waves[link.name], edge, rising) - 10e-12
            stop = traced[link.feeds][0] + 3e-12 if link.feeds else edge + 3e-12
        windows[link.name] = (start - edge, stop - edge)
    return windows


# kick schedule

def allowed(link, period, slot):
    if slot % link.spacing:
        return False
    if link.group == 0:
        # the ac-coupled input of cml2cmos carries an edge's shift into the next three edges,
        # so the front links are kicked 2 ns apart, also across the end of a period
        return slot % 4 == 0 if period % 2 == 0 else slot % 4 == 2 and slot <= 10
    return (link.group + period + slot // 2) % 2 == 0


def schedule(links, windows, periods):
    """Kicks as dicts of link, node, side, period, slot and offset from the link's own edge."""
    wanted = {link.name: link.kicks for link in links}
    taken = {link.name: [] for link in links}
    for period in range(periods):
        for slot in range(SLOTS):
            for group in sorted({link.group for link in links}):
                free = [link for link in links if link.group == group and allowed(link, period, slot)
                        and len(taken[link.name]) < wanted[link.name]]
                if free:
                    # the link furthest from its count takes the edge
                    link = max(free, key=lambda item: wanted[item.name] - len(taken[item.name]))
                    taken[link.name].append((period, slot))
    kicks = []
    for link in links:
        count = len(taken[link.name])
        if count < 6:
            raise BenchError(f"{link.name}: {count} kicks, too few for a sensitivity")
        offsets = np.linspace(*windows[link.name], count)
        sides = ["n" if link.partner and number % 2 else "p" for number in range(count)]
        # offsets in a fixed random order, so that a late kick on a neighbour, which moves the
        # observed edge's tail and not its crossing, does not fall on the same offsets every time
        order = np.random.default_rng(KICK_SEED + len(kicks)).permutation(count)
        for (period, slot), number in zip(taken[link.name], order):
            side = sides[number]
            kicks.append(dict(link=link.name, node=link.partner if side == "n" else link.node, side=side,
                              period=period, slot=slot, offset=float(offsets[number]), charge=link.charge))
    return kicks


def kick_sources(kicks, times):
    """One PWL current source per kicked node, a triangle of KICK_WIDTH centred on each kick time."""
    by_node = {}
    for kick, at in zip(kicks, times):
        by_node.setdefault(kick["node"], []).append((at, kick["charge"]))
    lines = []
    for number, (node, pulses) in enumerate(sorted(by_node.items())):
        points = ["0 0"]
        for at, charge in sorted(pulses):
            peak = 2 * charge / KICK_WIDTH
            points += [f"{at - KICK_WIDTH / 2:.7e} 0", f"{at:.7e} {peak:.6e}", f"{at + KICK_WIDTH / 2:.7e} 0"]
        lines.append(f"ikick{number} 0 {node} pwl({' '.join(points)})")
    return "\n".join(lines)


def read_kicks(links, kicks, edges, expected):
    """Sensitivity samples (offset, s/C) by link and side from the edges of the kicked run.

    Reading each kick against the base edge removes what other kicks and the slow
    settling of vbn leave on both edges.
    """
    by_name = {link.name: link for link in links}
    samples = {}
    for kick in kicks:
        link = by_name[kick["link"]]
        shifts = []
        for name in (link.base, link.observe):
            if name is None:
                shifts.append(0.0)
                continue
            near, rising = expected(name, kick["period"], kick["slot"])
            shifts.append(edge_shift(edges[name][0 if rising else 1], near))
        samples.setdefault((link.name, kick["side"]), []).append(
            (kick["offset"], (shifts[1] - shifts[0]) / kick["charge"]))
    return {key: np.array(sorted(values)) for key, values in samples.items()}


# benches

def wave_lines(links, held, name):
    lets = []
    for link in links:
        if link.partner:
            lets.append(f"let {link.name} = v({link.node}) - v({link.partner})")
        else:
            lets.append(f"let {link.name} = v({link.node})")
    lets += [f"let held{k} = v({node})" for k, (_, node) in enumerate(held)]
    saves = sorted({f"v({n})" for link in links for n in (link.node, link.partner) if n} |
                   {f"v({node})" for _, node in held})
    vectors = " ".join([link.name for link in links] + [f"held{k}" for k in range(len(held))])
    return saves, lets, f"wrdata {name}.dat {vectors}"


def transient(corner, name, title, circuit, links, held, stop, step, sources=""):
    saves, lets, write = wave_lines(links, held, name)
    deck = f"""{title}
{circuit}
{sources}
.option method=trap
.control
save {' '.join(saves)}
tran {step:g} {stop:.6e} 0 {step:g}
set wr_singlescale
set wr_vecnames
{chr(10).join(lets)}
{write}
.endc
.end
"""
    ngspice(corner, name, deck)
    wave = read_run(corner, f"{name}.dat")
    try:
        waves = {link.name: wave.column(link.name) for link in links}
        voltages = [wave.column(f"held{k}") for k in range(len(held))]
    except FitError as error:
        raise BenchError(str(error)) from None
    return wave.scale, waves, voltages


def noise_runs(corner, name, circuit, links, held, bias):
    """Noise current densities at the held link nodes, for every link at its own bias points.

    bias maps a link name to a list of held voltages, one list per bias point. Returns
    frequencies, and white level and slow density by (link, kind, point), kind p, n,
    d (p minus n) or a (the node reported apart).
    """
    holders = [f"vhold{k} {node} 0 dc 0\nhsense{k} sense{k} 0 vhold{k} 1" for k, (node, _) in enumerate(held)]
    index = {node: k for k, (node, _) in enumerate(held)}
    steps, files = [], []
    for link in links:
        p = index[link.node]
        kinds = {"p": f"v(sense{p})"}
        if link.partner:
            n = index[link.partner]
            kinds.update(n=f"v(sense{n})", d=f"v(sense{p}, sense{n})")
        if link.apart:
            kinds["a"] = f"v(sense{index[link.apart]})"
        for point, voltages in enumerate(bias[link.name]):
            steps += [f"alter vhold{k} dc = {value:.6f}" for k, value in enumerate(voltages)]
            for kind, output in kinds.items():
                file = f"{name}_{link.name}_{point}_{kind}.dat"
                steps += [f"noise {output} vnoise {NOISE_SWEEP}", "setplot previous",
                          f"wrdata {file} onoise_spectrum", "destroy all"]
                files.append((link.name, kind, point, file))
    deck = f"""{name}: noise currents at held link nodes
{circuit}
.options sparse
vnoise noise_in 0 dc 0 ac 1
{chr(10).join(holders)}
.control
set wr_singlescale
set wr_vecnames
{chr(10).join(steps)}
.endc
.end
"""
    text = ngspice(corner, name, deck)
    # KLU gives wrong .noise results, so the deck asks for Sparse and the log must confirm it
    if "Using SPARSE" not in text or "Using KLU" in text:
        raise BenchError(f"{name}: .noise did not run on the Sparse solver")
    result, frequency = {}, None
    for link_name, kind, point, file in files:
        spectrum = read_run(corner, file)
        try:
            density = spectrum.column("onoise_spectrum") ** 2
        except FitError as error:
            raise BenchError(str(error)) from None
        if frequency is None:
            frequency = spectrum.scale
        elif spectrum.scale.shape != frequency.shape or not np.allclose(spectrum.scale, frequency):
            raise BenchError(f"{file}: frequencies differ from the other noise runs")
        result[(link_name, kind, point)] = split_spectrum(spectrum.scale, density)
    return frequency, result


def link_terms(link, samples, noise, points):
    """White variance, slow edge-time density and peak sensitivity of one link.

    The slow density is summed coherently over the link's window, one .noise frequency at a time.
    """

    def white(kind, grid):
        return np.interp(grid, points, [noise[(link.name, kind, point)][0] for point in range(points.size)])

    def slow(kind, grid):
        table = np.array([noise[(link.name, kind, point)][1] for point in range(points.size)])
        return np.array([np.interp(grid, points, column) for column in table.T])

    p = samples[(link.name, "p")]
    if link.partner:
        n = samples[(link.name, "n")]
        grid = np.union1d(p[:, 0], n[:, 0])
        hp, hn = np.interp(grid, p[:, 0], p[:, 1]), np.interp(grid, n[:, 0], n[:, 1])
        bound = np.sqrt(white("p", grid) * white("n", grid))
        cross = np.clip((white("p", grid) + white("n", grid) - white("d", grid)) / 2, -bound, bound)
        variance = white_variance(grid, hp, white("p", grid), (hn, white("n", grid), cross))
        slow_p, slow_n, slow_d = slow("p", grid), slow("n", grid), slow("d", grid)
        timing = []
        for sp, sn, sd in zip(slow_p, slow_n, slow_d):
            weight_p, weight_n = coherent_weight(grid, hp, sp), coherent_weight(grid, hn, sn)
            # correlation of the two sides from the difference, as for the white part
            ratio = np.median((sp + sn - sd) / 2 / np.maximum(np.sqrt(sp * sn), 1e-60))
            timing.append(weight_p ** 2 + weight_n ** 2 + 2 * float(np.clip(ratio, -1, 1)) * weight_p * weight_n)
        timing = np.maximum(np.array(timing), 0.0)
        peak = max(np.max(np.abs(hp)), np.max(np.abs(hn)))
    else:
        variance = white_variance(p[:, 0], p[:, 1], white("p", p[:, 0]))
        timing = np.array([coherent_weight(p[:, 0], p[:, 1], column) ** 2 for column in slow("p", p[:, 0])])
        peak = np.max(np.abs(p[:, 1]))
    term = dict(variance=variance, slow=timing, peak_sensitivity=float(peak))
    if link.apart:
        term["apart_variance"] = white_variance(p[:, 0], p[:, 1], white("a", p[:, 0]))
    if not (math.isfinite(variance) and variance >= 0 and np.all(np.isfinite(timing))):
        raise BenchError(f"{link.name}: the noise terms are not finite")
    return term


def bias_sensitivity(time, edges, bias, end, step_time):
    """Shift of the last edge per volt on a bias node, from a current step after the traced edge.

    The bias node settles slowly, so each later edge is read against the bias voltage at
    that edge, once the divider has followed for two periods.
    """
    later = edges[edges > step_time]
    if later.size < BIAS_PERIODS - 1:
        raise BenchError(f"{later.size} edges after the bias step, need {BIAS_PERIODS - 1}")
    ratios = []
    for count, edge in enumerate(later[:BIAS_PERIODS - 1], start=1):
        moved = float(np.interp(edge, time, bias) - np.interp(step_time, time, bias))
        if count >= 3:
            if abs(moved) < 1e-4:
                raise BenchError(f"the bias step moved the bias node by {moved * 1e3:.3f} mV only")
            ratios.append((edge - (end + count * PERIOD)) / moved)
    return float(np.mean(ratios)), float(np.ptp(ratios))


def chain_estimate(corner, label, circuit, noise_circuit, links, held, settle, periods, step, bias=None):
    """Per-link terms of the chain's last edge, the .noise frequencies and the bias sensitivity.

    When bias names a node, the unkicked run goes on after the traced edge with a
    current step into that node, which gives the edge shift per volt on it.
    """
    started = clock.time()
    levels = {link.name: 0.0 if link.partner else corner.vdd / 2 for link in links}
    by_name = {link.name: link for link in links}
    last = links[-1].name

    # unkicked run, traced back from its last edge before the bias step
    step_time = settle * PERIOD + 0.3e-9
    stop = step_time + BIAS_PERIODS * PERIOD if bias else settle * PERIOD + 0.2e-9
    extra = f"ibias_step 0 {bias} pwl(0 0 {step_time:.6e} 0 {step_time + 0.1e-9:.6e} {BIAS_STEP:g})" if bias else ""
    time, waves, voltages = transient(corner, f"{label}_reference", f"{label}: unkicked reference",
                                      circuit, links, held, stop, step, extra)
    ends = crossings(time, waves[last], levels[last], True)
    ends_before = ends[ends < step_time]
    if ends_before.size < settle:
        raise BenchError(f"{label}: {ends_before.size} rising edges of {last} in {settle} reference periods")
    end = float(ends_before[-1])
    gamma = None
    if bias:
        index = [node for node, _ in held].index(bias)
        gamma, spread = bias_sensitivity(time, ends, voltages[index], end, step_time)
        log(f"{label}: {last} moves {gamma * 1e9:.3f} ps/mV of {bias} ({spread * 1e9:.3f} ps/mV apart over the edges read)")
    traced = trace_chain(time, waves, levels, [(link.name, link.feeds) for link in links], end,
                         [link.name for link in links if link.nearest])
    windows = kick_windows(time, waves, levels, links, traced)

    # an edge recurs every slot it is kicked on, at times taken from the reference run
    slot_edges = {}

    def expected(name, period, slot):
        edge, rising = traced[name]
        if (name, slot) not in slot_edges:
            found = crossings(time, waves[name], levels[name], rising)
            slot_edges[(name, slot)] = nearest_edge(found, edge - slot * SLOT)
        return slot_edges[(name, slot)] + (period + 1) * PERIOD, rising

    kicks = schedule(links, windows, periods)
    times = [expected(kick["link"], kick["period"], kick["slot"])[0] + kick["offset"] for kick in kicks]
    log(f"{label}: reference edge at {end * 1e9:.3f} ns, {len(kicks)} kicks over {periods} periods")

    # kicked run
    time_k, waves_k, _ = transient(corner, f"{label}_kicked", f"{label}: charge kicks", circuit, links, held,
                                   end + (periods + 0.5) * PERIOD, step, kick_sources(kicks, times))
    edges = {name: (crossings(time_k, waves_k[name], levels[name], True),
                    crossings(time_k, waves_k[name], levels[name], False)) for name in by_name}
    samples = read_kicks(links, kicks, edges, expected)
    log(f"{label}: transients took {clock.time() - started:.0f} s")

    # bias points along each window, every held node at its reference voltage
    offsets = {name: np.linspace(*windows[name], BIAS_POINTS) for name in by_name}
    bias = {name: [[float(np.interp(traced[name][0] + offset, time, wave)) for wave in voltages]
                   for offset in offsets[name]] for name in by_name}
    frequency, noise = noise_runs(corner, f"{label}_noise", noise_circuit, links, held, bias)

    terms = {}
    for link in links:
        terms[link.name] = term = link_terms(link, samples, noise, offsets[link.name])
        term["window"] = windows[link.name]
        at = np.interp(np.log(1e5), np.log(frequency), np.log(np.maximum(term["slow"], 1e-300)))
        log(f"{label}: {link.name:9s} {math.sqrt(term['variance']) * 1e15:7.1f} fs rms white, peak sensitivity "
            f"{term['peak_sensitivity'] * 1e-3:5.1f} ps/fC, slow {math.sqrt(math.exp(at)) * 1e18:.2f} as/rtHz at 100 kHz")
        if link.apart:
            log(f"{label}: {link.apart} held apart, {math.sqrt(term['apart_variance']) * 1e15:.1f} fs rms "
                f"through {link.name}")
    seconds = clock.time() - started
    log(f"{label}: {seconds:.0f} s in all")
    return terms, frequency, seconds, gamma


def summary(offsets, terms, frequency, groups, seconds):
    variance = sum(term["variance"] for term in terms.values())
    slow = sum(term["slow"] for term in terms.values())
    result = {
        "offsets": offsets,
        "s_phi": phase_density(offsets, variance, frequency, slow),
        "jitter_s": math.sqrt(variance),
        "white_floor": white_floor(variance),
        "noise_frequency": frequency,
        "slow_s2_per_hz": slow,
        "terms": terms,
        "seconds": seconds,
    }
    if groups:
        result["stage_jitter_s"] = {cell: math.sqrt(sum(terms[name]["variance"] for name in names))
                                    for cell, names in groups.items()}
    return result


def divider_phase_noise(corner, offsets):
    """Phase noise of the fb edge from the divider's own devices, an estimate from kicks and .noise."""
    started = clock.time()
    offsets = np.asarray(offsets, dtype=float)
    phase_density(offsets, 0.0, SLOW_BAND, [0.0, 0.0])
    cload = measure_tank_load(corner)
    log(f"divider noise: tank load {cload * 1e15:.1f} fF a node")
    circuit = f"""{corner.includes("divider.spice")}
vdd vdd 0 {{vdd}}
xbias vdd 0 vbn vbp bias_cgm
vcm cm 0 {{vdd/2}}
{divider_tanks("div", FTARGET, cload)}"""
    # the tank nodes are held in place of the tank, so its noise stays with the vco
    noise_circuit = f"""{corner.includes("divider.spice")}
vdd vdd 0 {{vdd}}
xbias vdd 0 vbn vbp bias_cgm
xdiv vdd 0 div_ip div_in div_qp div_qn fb_div logic_div vbn divider
cfb_div fb_div 0 10f
clogic_div logic_div 0 20f"""
    held = [(n, n) for link in DIVIDER_LINKS for n in (link.node, link.partner) if n]
    held += [(n, n) for n in DIVIDER_HELD + ["vbn"]]
    terms, frequency, _, gamma = chain_estimate(corner, "divider", circuit, noise_circuit, DIVIDER_LINKS,
                                                      held, DIVIDER_SETTLE, DIVIDER_KICK_PERIODS, DIVIDER_STEP,
                                                      bias="vbn")

    # vbn is held at the bias points, and its own noise acts on fb through the measured sensitivity
    deck = f"""divider_bias_noise: noise voltage of vbn under the divider's tails
{noise_circuit}
.options sparse
vnoise noise_in 0 dc 0 ac 1
{chr(10).join(f"vhold{k} {node} 0 dc {{vdd/2}}" for k, node in enumerate(DIVIDER_TANK))}
.control
set wr_singlescale
set wr_vecnames
noise v(vbn) vnoise {NOISE_SWEEP}
setplot previous
wrdata divider_bias_noise.dat onoise_spectrum
.endc
.end
"""
    text = ngspice(corner, "divider_bias_noise", deck)
    if "Using SPARSE" not in text or "Using KLU" in text:
        raise BenchError("divider_bias_noise: .noise did not run on the Sparse solver")
    spectrum = read_run(corner, "divider_bias_noise.dat")
    if spectrum.scale.shape != frequency.shape or not np.allclose(spectrum.scale, frequency):
        raise BenchError("divider_bias_noise: frequencies differ from the other noise runs")
    try:
        bias_noise = spectrum.column("onoise_spectrum") ** 2
    except FitError as error:
        raise BenchError(str(error)) from None
    terms["vbn"] = dict(variance=0.0, slow=gamma ** 2 * bias_noise, sensitivity_s_per_v=gamma)
    at = float(np.interp(np.log(1e5), np.log(frequency), np.log(np.maximum(gamma ** 2 * bias_noise, 1e-300))))
    log(f"divider: vbn {math.sqrt(bias_noise[np.argmin(abs(frequency - 1e5))]) * 1e9:.1f} nV/rtHz at 100 kHz, "
        f"slow {math.sqrt(math.exp(at)) * 1e18:.2f} as/rtHz at 100 kHz")
    result = summary(offsets, terms, frequency, DIVIDER_CELLS, clock.time() - started)
    # vbn comes from the bias_cgm that the other blocks share, so the budget adds its part apart
    result["s_shared"] = phase_density(offsets, 0.0, frequency, terms["vbn"]["slow"])
    log(f"divider noise: fb {result['jitter_s'] * 1e15:.1f} fs rms an edge (white), floor "
        f"{10 * math.log10(result['white_floor'] / 2):.1f} dBc/Hz at {FREF / 1e6:g} MHz")
    return result


def refbuf_phase_noise(corner, offsets):
    """Phase noise of the ref_buf edge from refbuf's own devices, an estimate from kicks and .noise."""
    offsets = np.asarray(offsets, dtype=float)
    phase_density(offsets, 0.0, SLOW_BAND, [0.0, 0.0])
    # the detector and its pump load ref_buf as in the loop, fb arriving 150 ps after ref
    circuit = f"""{corner.includes()}
vdd vdd 0 {{vdd}}
{DETECTOR_BENCH}"""
    # the 50 ohm source belongs to the reference, so it has a holder of its own and is logged apart
    noise_circuit = f"""{corner.includes()}
vdd vdd 0 {{vdd}}
xrefbuf vdd 0 refpad ref_buf refbuf
rsource source_side source_pad 50"""
    held = [("refpad", "refpad"), ("ref_buf", "ref_buf"), ("source_side", "refsrc"), ("source_pad", "refpad")]
    terms, frequency, seconds, _ = chain_estimate(corner, "refbuf", circuit, noise_circuit, REFBUF_LINKS, held,
                                                  REFBUF_SETTLE, REFBUF_KICK_PERIODS, REFBUF_STEP)
    result = summary(offsets, terms, frequency, {}, seconds)
    result["source_jitter_s"] = math.sqrt(terms["pad"]["apart_variance"])
    log(f"refbuf noise: ref_buf {result['jitter_s'] * 1e15:.1f} fs rms an edge (white), floor "
        f"{10 * math.log10(result['white_floor'] / 2):.1f} dBc/Hz at {FREF / 1e6:g} MHz, the 50 ohm source "
        f"{result['source_jitter_s'] * 1e15:.1f} fs apart")
    return result


# detector

# held nodes of pfd_tspc, each kicked over the transitions of its own net or, for the nodes
# inside a stack that never swing fully, over those of the net that the stack drives
PFD_NODES = {"hold_up": "hold_up", "stack_up": "hold_up", "up_n": "up_n", "tail_up": "up_n",
             "drive_upb": "drive_upb", "pre_upb": "pre_upb", "drive_up": "drive_up", "pre_up": "pre_up",
             "up": "up", "upb": "upb",
             "hold_dn": "hold_dn", "stack_dn": "hold_dn", "dn_n": "dn_n", "tail_dn": "dn_n",
             "drive_dnb": "drive_dnb", "pre_dnb": "pre_dnb", "drive_dn": "drive_dn", "pre_dn": "pre_dn",
             "dn": "dn", "dnb": "dnb",
             "reset_raw": "reset_raw", "reset_stack_up": "reset_raw", "reset_stack_dn": "reset_raw",
             "reset_delay1": "reset_delay1", "reset": "reset"}
PFD_PORTS = ("up", "upb", "dn", "dnb")
PFD_PERIOD = 1e-9
PFD_LAG = 80e-12
PFD_SETTLE = 4
PFD_STEP = 10e-12
PFD_KICKS = 4
PFD_BIAS_POINTS = 8
PFD_CHARGE = 0.3e-15
PFD_PORT_CHARGE = 1e-15


def pfd_path(node):
    return node if node in PFD_PORTS else f"xpfd.{node}"


def pulse_width(edges_on, edges_off):
    """Width of each pulse from an edge in edges_on to the first edge of edges_off after it."""
    edges_on, edges_off = np.asarray(edges_on, dtype=float), np.asarray(edges_off, dtype=float)
    index = np.searchsorted(edges_off, edges_on)
    if np.any(index >= edges_off.size):
        raise BenchError("a detector pulse has no end")
    return edges_off[index] - edges_on


def charge_time(upb_fall, upb_rise, dn_rise, dn_fall):
    """Net time of pump charge in each cycle, the up source's on time less the down source's.

    The pump's up source flows while upb is low and its down source while dn is high,
    so a shift of either input edge or an unequal end of the two pulses changes it.
    """
    return pulse_width(upb_fall, upb_rise) - pulse_width(dn_rise, dn_fall)


def transition_windows(time, wave, vdd, start, stop):
    """Windows of a node's swings between start and stop, from 10 % of the swing less 10 ps to 90 % plus 5 ps.

    The swing is the node's own range over the interval, and one of less than half the supply is no swing.
    """
    inside = (time >= start) & (time <= stop)
    low, high = float(np.min(wave[inside])), float(np.max(wave[inside]))
    if high - low < vdd / 2:
        return []
    windows = []
    for rising in (True, False):
        for edge in crossings(time, wave, (low + high) / 2, rising):
            if not start < edge < stop:
                continue
            first = crossings(time, wave, low + 0.1 * (high - low) if rising else high - 0.1 * (high - low), rising)
            last = crossings(time, wave, high - 0.1 * (high - low) if rising else low + 0.1 * (high - low), rising)
            first, last = first[first <= edge], last[last >= edge]
            if first.size == 0 or last.size == 0:
                continue
            windows.append((float(first[-1]) - 10e-12, float(last[0]) + 5e-12))
    return sorted(windows)


def node_timing(samples, noise, frequency):
    """White variance and slow density of the charge time from one node over all its windows.

    samples and noise hold, for each window, (time, s/C) pairs and (white, slow) at its
    bias points. The slow noise of a node is one current across its windows, so their
    weights add with their signs before they are squared.
    """
    variance, weights = 0.0, np.zeros(len(frequency))
    for window, pairs in samples.items():
        times, white, slow = noise[window]
        grid, h = pairs[:, 0], pairs[:, 1]
        variance += white_variance(grid, h, np.interp(grid, times, white))
        for column, density in enumerate(slow.T):
            weights[column] += coherent_weight(grid, h, np.interp(grid, times, density))
    return variance, weights ** 2


def pfd_phase_noise(corner, offsets):
    """Phase noise at the detector from pfd_tspc's own devices, an estimate from kicks and .noise.

    The figure is the noise of the pump's net charge time each cycle, which is the same
    as noise on a reference edge.
    """
    started = clock.time()
    offsets = np.asarray(offsets, dtype=float)
    phase_density(offsets, 0.0, SLOW_BAND, [0.0, 0.0])
    vdd = corner.vdd
    # ref and fb come through 1 kohm, fb later so that dn launches the reset, and the pump is the load
    circuit = f"""{corner.includes()}
vdd vdd 0 {{vdd}}
xbias vdd 0 vbn vbp bias_cgm
vrefsrc refsrc 0 pulse(0 {{vdd}} 0.5n 60p 60p {PFD_PERIOD / 2 - 60e-12:.4e} {PFD_PERIOD:.4e})
rref refsrc ref 1k
vfbsrc fbsrc 0 pulse(0 {{vdd}} {0.5e-9 + PFD_LAG:.4e} 60p 60p {PFD_PERIOD / 2 - 60e-12:.4e} {PFD_PERIOD:.4e})
rfb fbsrc fb 1k
xpfd vdd 0 ref fb up upb dn dnb pfd_tspc
ven en 0 {{vdd}}
xpump vdd 0 up upb dn dnb en vbn vbp out pump
vout out 0 {{vdd/2}}"""
    noise_circuit = f"""{corner.includes()}
vdd vdd 0 {{vdd}}
xpfd vdd 0 ref fb up upb dn dnb pfd_tspc"""
    held = [(pfd_path(node), pfd_path(node)) for node in PFD_NODES] + [("ref", "ref"), ("fb", "fb")]
    # waves go by prefixed names, since reset is also an ngspice command
    links = [Link(f"w_{node}", pfd_path(node), 0.0, 0, None, None) for node in PFD_NODES]

    # unkicked run, one settled cycle taken as the template of every later one
    stop = (PFD_SETTLE + 1) * PFD_PERIOD
    time, waves, voltages = transient(corner, "pfd_reference", "pfd: unkicked reference", circuit, links, held,
                                      stop, PFD_STEP)
    begin = (PFD_SETTLE - 1) * PFD_PERIOD + 0.4e-9
    end = begin + PFD_PERIOD

    def four_edges(time_, wave_of, after, before):
        found = []
        for name, rising in (("upb", False), ("upb", True), ("dn", True), ("dn", False)):
            edges = crossings(time_, wave_of[f"w_{name}"], vdd / 2, rising)
            found.append(edges[(edges > after) & (edges < before)])
        return found

    template = four_edges(time, waves, begin, end)
    if any(edges.size != 1 for edges in template):
        raise BenchError(f"pfd: the settled cycle holds {[edges.size for edges in template]} edges of upb and dn, "
                         f"not one of each")
    template = [float(edges[0]) for edges in template]
    lag = template[2] - template[0]
    width = template[3] - template[2]
    log(f"pfd: dn rises {lag * 1e12:.0f} ps after upb falls, dn high for {width * 1e12:.0f} ps")
    windows = {}
    for node, leader in PFD_NODES.items():
        found = transition_windows(time, waves[f"w_{leader}"], vdd, begin, end)
        if not found:
            raise BenchError(f"pfd: {leader} never swings in the settled cycle")
        windows[node] = found

    # kicks, one a cycle so that each reads alone on the charge time
    plan = []
    for node, spans in windows.items():
        charge = PFD_PORT_CHARGE if node in PFD_PORTS else PFD_CHARGE
        for number, (low, high) in enumerate(spans):
            plan += [(node, number, float(at), charge) for at in np.linspace(low, high, PFD_KICKS)]
    order = np.random.default_rng(KICK_SEED).permutation(len(plan))
    plan = [plan[k] for k in order]
    kicks = [dict(node=pfd_path(node), charge=charge) for node, _, _, charge in plan]
    times = [at + (cycle + 1) * PFD_PERIOD for cycle, (_, _, at, _) in enumerate(plan)]
    stop = end + (len(plan) + 0.5) * PFD_PERIOD
    log(f"pfd: {len(plan)} kicks on {len(windows)} nodes")
    time_k, waves_k, _ = transient(corner, "pfd_kicked", "pfd: charge kicks", circuit, links, held, stop,
                                   PFD_STEP, kick_sources(kicks, times))
    base = charge_time(*[[edge] for edge in template])[0]
    samples = {}
    for cycle, (node, number, at, charge) in enumerate(plan):
        shift = (cycle + 1) * PFD_PERIOD
        found = four_edges(time_k, waves_k, begin + shift, end + shift)
        if any(edges.size != 1 for edges in found):
            raise BenchError(f"pfd: a kick on {node} at {at * 1e9:.4f} ns left the cycle without one edge of each")
        moved = charge_time(*[[float(edges[0]) - shift] for edges in found])[0]
        samples.setdefault(node, {}).setdefault(number, []).append((at, (moved - base) / charge))
    samples = {node: {number: np.array(sorted(pairs)) for number, pairs in spans.items()}
               for node, spans in samples.items()}
    log(f"pfd: transients took {clock.time() - started:.0f} s")

    # bias points along each window
    window_links, bias, points = [], {}, {}
    for node, spans in windows.items():
        for number, (low, high) in enumerate(spans):
            name = f"{node}_{number}"
            points[name] = np.linspace(low, high, PFD_BIAS_POINTS)
            bias[name] = [[float(np.interp(at, time, wave)) for wave in voltages] for at in points[name]]
            window_links.append(Link(name, pfd_path(node), 0.0, 0, None, None))
    frequency, noise = noise_runs(corner, "pfd_noise", noise_circuit, window_links, held, bias)

    terms = {}
    for node, spans in samples.items():
        levels = {}
        for number in spans:
            name = f"{node}_{number}"
            white = np.array([noise[(name, "p", point)][0] for point in range(PFD_BIAS_POINTS)])
            slow = np.array([noise[(name, "p", point)][1] for point in range(PFD_BIAS_POINTS)])
            levels[number] = (points[name], white, slow)
        variance, slow = node_timing(spans, levels, frequency)
        peak = max(float(np.max(np.abs(pairs[:, 1]))) for pairs in spans.values())
        terms[node] = dict(variance=variance, slow=slow, peak_sensitivity=peak)
        if not (math.isfinite(variance) and variance >= 0 and np.all(np.isfinite(slow))):
            raise BenchError(f"pfd: the noise terms of {node} are not finite")
        log(f"pfd: {node:14s} {math.sqrt(variance) * 1e15:6.1f} fs rms white, peak sensitivity "
            f"{peak * 1e-3:5.1f} ps/fC")
    result = summary(offsets, terms, frequency, {}, clock.time() - started)
    log(f"pfd noise: charge time {result['jitter_s'] * 1e15:.1f} fs rms a cycle (white), floor "
        f"{10 * math.log10(result['white_floor'] / 2):.1f} dBc/Hz at {FREF / 1e6:g} MHz, "
        f"{clock.time() - started:.0f} s in all")
    return result
