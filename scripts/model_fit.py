"""Block measurements, fits and loop figures of the behavioural model."""

import math
from pathlib import Path

import numpy as np


class FitError(ValueError):
    pass


class Table:
    def __init__(self, path, names, data):
        self.path, self.names, self.data = path, names, data

    @property
    def scale(self):
        return self.data[:, 0]

    def column(self, name):
        if name not in self.names:
            raise FitError(f"{self.path}: no column {name} (columns: {' '.join(self.names)})")
        return self.data[:, self.names.index(name)]


def read_table(path):
    """Columns that wrdata wrote with wr_singlescale and wr_vecnames, scale first."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    lines = path.read_text(errors="replace").split("\n")
    names = lines[0].split() if lines else []
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(names) < 2 or len(rows) < 2:
        raise FitError(f"{path}: no header or fewer than two rows")
    if any(len(row) != len(names) for row in rows):
        raise FitError(f"{path}: a row does not match the {len(names)} columns of the header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise FitError(f"{path}: a field is not a number") from None
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise FitError(f"{path}: the scale goes backwards")
    return Table(path, names, data)


def finite_pairs(x, y, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise FitError(f"{what}: {x.shape} and {y.shape} points do not pair")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError(f"{what}: non-finite point")
    return x, y


def fit_polynomial(x, y, degree, what="fit"):
    """Least-squares coefficients, lowest power first."""
    x, y = finite_pairs(x, y, what)
    if np.unique(x).size <= degree:
        raise FitError(f"{what}: {np.unique(x).size} distinct points for degree {degree}")
    matrix = np.vander(x, degree + 1, increasing=True)
    coefficients, *_ = np.linalg.lstsq(matrix, y, rcond=None)
    return coefficients


def local_fit(x, y, at, half_width, what="local fit"):
    """Value and slope at one point from a quadratic fitted to the points within half_width."""
    x, y = finite_pairs(x, y, what)
    near = np.abs(x - at) <= half_width
    coefficients = fit_polynomial(x[near] - at, y[near], 2, f"{what} at {at:g}")
    return float(coefficients[0]), float(coefficients[1])


def evaluate(coefficients, x):
    return np.polynomial.polynomial.polyval(x, coefficients)


def derivative(coefficients):
    return np.polynomial.polynomial.polyder(coefficients)


def crossings(time, value, level=0.0, rising=True):
    """Interpolated times where value passes level in one direction."""
    time, value = finite_pairs(time, value, "crossings")
    shifted = value - level
    if rising:
        index = np.flatnonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))
    else:
        index = np.flatnonzero((shifted[:-1] > 0) & (shifted[1:] <= 0))
    left, right = shifted[index], shifted[index + 1]
    return time[index] - left * (time[index + 1] - time[index]) / (right - left)


def all_crossings(time, value, level=0.0):
    both = np.concatenate([crossings(time, value, level, True), crossings(time, value, level, False)])
    return np.sort(both)


def stage_delay(input_edges, output_edges, skip=2):
    """Mean time from each output edge back to the input edge just before it.

    The first output edges are skipped while the stage starts up. Every stage
    measured this way must be faster than half a period of its input.
    """
    input_edges = np.sort(np.asarray(input_edges, dtype=float))
    output_edges = np.sort(np.asarray(output_edges, dtype=float))[skip:]
    if output_edges.size < 1 or input_edges.size < 2:
        raise FitError(f"{output_edges.size} output and {input_edges.size} input edges, need one and two")
    index = np.searchsorted(input_edges, output_edges) - 1
    if np.any(index < 0):
        raise FitError("an output edge comes before every input edge")
    return float(np.mean(output_edges - input_edges[index]))


def divide_ratio(edges, frequency):
    """Input cycles between output edges, the first interval left out as the start."""
    edges = np.sort(np.asarray(edges, dtype=float))
    if edges.size < 3:
        raise FitError(f"{edges.size} output edges, need three")
    return float(np.median(np.diff(edges)[1:])) * frequency


def divider_delay(residue, period, other_residue, other_period, longest=2.5e-9):
    """Delay that leaves both residues, each measured modulo its own input period.

    The delays that fit the first residue are one input period apart. Of these,
    the one whose residue at the other period is nearest the measured one is kept.
    The delay moves a little with frequency, so two neighbours can fit nearly
    as well, and the choice then changes the loop delay by one input period.
    """
    if not (0 <= residue < period and 0 <= other_residue < other_period) or period == other_period:
        raise FitError("divider residues must lie within their periods, at two different periods")
    candidates = residue + period * np.arange(int(longest / period) + 1)
    distance = np.abs((candidates - other_residue + other_period / 2) % other_period - other_period / 2)
    best = int(np.argmin(distance))
    if distance[best] > abs(period - other_period):
        raise FitError("no divider delay fits the residues at both periods")
    return float(candidates[best])


def cycle_frequency(time, value):
    """Frequency of each whole cycle between rising zero crossings, at the cycle's middle."""
    edges = crossings(time, value, 0.0, True)
    if edges.size < 3:
        raise FitError(f"{edges.size} rising crossings, need at least three")
    return 0.5 * (edges[1:] + edges[:-1]), 1.0 / np.diff(edges)


def ramp_capacitance(time, control, current, edges, cycles):
    """Control-port capacitance from the mean current into a ramped port.

    The current is averaged over whole oscillation cycles, which removes the
    ripple that the tank couples into the port. Returns the control voltage
    and the capacitance of each group of cycles.
    """
    time, control = finite_pairs(time, control, "ramp")
    time, current = finite_pairs(time, current, "ramp")
    voltages, capacitances = [], []
    for start in range(0, edges.size - cycles, cycles):
        begin, end = edges[start], edges[start + cycles]
        inside = (time >= begin) & (time <= end)
        if np.count_nonzero(inside) < 4:
            raise FitError("too few time points in a cycle group")
        charge = np.trapezoid(current[inside], time[inside])
        swing = np.interp(end, time, control) - np.interp(begin, time, control)
        if swing == 0:
            raise FitError("the control voltage does not move")
        voltages.append(float(np.interp(0.5 * (begin + end), time, control)))
        capacitances.append(charge / swing)
    if len(voltages) < 3:
        raise FitError(f"{len(voltages)} cycle groups, need at least three")
    return np.array(voltages), np.array(capacitances)


def fit_tuning(bands, fnorm, vmid, degree=4):
    """Joint fit of (fnorm/f)^2 = y0 + yband*code + sum yv_k*(v - vmid)^k over every band.

    bands maps a band code to (vctrl, frequency) arrays. The band term is
    linear in the code, as for a binary-weighted bank of fixed capacitors.
    Returns y0, yband, [yv1 .. yv_degree] and the largest frequency error.
    """
    if len(bands) < 2:
        raise FitError("the tuning fit needs at least two bands")
    rows, targets = [], []
    for code, (control, frequency) in bands.items():
        control, frequency = finite_pairs(control, frequency, f"band {code}")
        if np.any(frequency <= 0):
            raise FitError(f"band {code}: frequency not positive")
        u = control - vmid
        rows.append(np.column_stack([np.ones_like(u), np.full_like(u, code)] + [u ** k for k in range(1, degree + 1)]))
        targets.append((fnorm / frequency) ** 2)
    matrix, target = np.vstack(rows), np.concatenate(targets)
    coefficients, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    predicted = fnorm / np.sqrt(matrix @ coefficients)
    error = float(np.max(np.abs(predicted - fnorm / np.sqrt(target))))
    return float(coefficients[0]), float(coefficients[1]), [float(c) for c in coefficients[2:]], error


def tuning_frequency(y0, yband, yv, fnorm, vmid, code, control):
    u = np.asarray(control, dtype=float) - vmid
    y = y0 + yband * code + sum(c * u ** (k + 1) for k, c in enumerate(yv))
    return fnorm / np.sqrt(y)


def filter_impedance(s, r1, c1, c2, r3, c3):
    """Pump current to vctrl: C2 against R1-C1 and R3-C3, then the R3-C3 divider."""
    admittance = s * c2 + s * c1 / (1 + s * r1 * c1)
    if c3 > 0:
        admittance = admittance + s * c3 / (1 + s * r3 * c3)
        return 1 / admittance / (1 + s * r3 * c3)
    return 1 / admittance


def open_loop_gain(frequency, icp, r1, c1, c2, r3, c3, kvco, ndiv, delay=0.0):
    """Loop gain at frequency (Hz); icp in A, kvco in Hz/V, delay in s."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return icp * filter_impedance(s, r1, c1, c2, r3, c3) * kvco / (ndiv * s) * np.exp(-s * delay)


def checked_loop(what, **values):
    for name, value in values.items():
        if not math.isfinite(value) or value < 0 or (value == 0 and name not in ("c3", "r3", "delay")):
            raise FitError(f"{what}: {name} = {value} is not a usable value")


def falls_through_zero(function, grid):
    """Indices k where function is above zero at grid[k] and not above it at grid[k + 1]."""
    above = np.array([function(value) for value in grid]) > 0
    return np.flatnonzero(above[:-1] & ~above[1:]), above


def geometric_bisection(function, lower, upper, steps=80):
    """Point between lower (function above zero) and upper (not above) where it falls through zero."""
    for _ in range(steps):
        middle = math.sqrt(lower * upper)
        if function(middle) > 0:
            lower = middle
        else:
            upper = middle
    return math.sqrt(lower * upper)


def phase_margin(icp, r1, c1, c2, r3, c3, kvco, ndiv, delay=0.0, low=1e3, high=1e10):
    """Phase margin (deg) and unity-gain frequency (Hz) of the charge-pump loop."""
    checked_loop("phase margin", icp=icp, r1=r1, c1=c1, c2=c2, r3=r3, c3=c3, kvco=kvco, ndiv=ndiv, delay=delay)

    def magnitude(frequency):
        return abs(open_loop_gain(frequency, icp, r1, c1, c2, r3, c3, kvco, ndiv, delay)) - 1.0

    grid = np.logspace(math.log10(low), math.log10(high), 400)
    falls, above = falls_through_zero(magnitude, grid)
    if falls.size != 1 or not above[0]:
        raise FitError(f"the loop gain crosses unity {falls.size} times between {low:g} and {high:g} Hz")
    crossover = geometric_bisection(magnitude, grid[falls[0]], grid[falls[0] + 1])
    gain = open_loop_gain(crossover, icp, r1, c1, c2, r3, c3, kvco, ndiv, delay)
    # the delay term wraps the angle, so the phase is taken from its parts
    angle = np.angle(gain * np.exp(2j * math.pi * crossover * delay)) - 2 * math.pi * crossover * delay
    margin = 180.0 + math.degrees(angle)
    while margin > 180.0:
        margin -= 360.0
    return margin, crossover


def closed_loop_bandwidth(icp, r1, c1, c2, r3, c3, kvco, ndiv, delay=0.0, low=1e3, high=1e10):
    """Frequency (Hz) where the closed-loop transfer G/(1+G) falls 3 dB below its low-frequency value."""
    checked_loop("closed-loop bandwidth", icp=icp, r1=r1, c1=c1, c2=c2, r3=r3, c3=c3, kvco=kvco, ndiv=ndiv,
                 delay=delay)

    def excess(frequency):
        gain = open_loop_gain(frequency, icp, r1, c1, c2, r3, c3, kvco, ndiv, delay)
        return abs(gain / (1 + gain)) ** 2 - 0.5

    grid = np.logspace(math.log10(low), math.log10(high), 400)
    falls, above = falls_through_zero(excess, grid)
    if not above[0] or above[-1]:
        raise FitError(f"the closed loop does not fall 3 dB between {low:g} and {high:g} Hz")
    # the last fall through -3 dB, so a dip between peaks is not taken for the band edge
    return geometric_bisection(excess, grid[falls[-1]], grid[falls[-1] + 1])


def worst(results):
    """Smallest value of (label, value) pairs, with its label."""
    results = list(results)
    if not results:
        raise FitError("nothing to pick the worst of")
    for label, value in results:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"{label}: {value} is not a finite number")
    label, value = min(results, key=lambda item: item[1])
    return value, label


def first_after(time, level, start, rising):
    """First time after start where a 0/1 signal rises (or falls) through one half."""
    time, level = finite_pairs(time, level, "logic level")
    edges = crossings(time, level, 0.5, rising)
    later = edges[edges > start]
    if later.size == 0:
        raise FitError(f"no {'rising' if rising else 'falling'} edge after {start * 1e6:.3f} us")
    return float(later[0])


def cycle_means(time, value, start, period, count):
    """Mean of value over each of count periods from start."""
    time, value = finite_pairs(time, value, "response")
    if time[0] > start or time[-1] < start + count * period:
        raise FitError("the waveform does not cover the compared span")
    means = []
    for k in range(count):
        begin, end = start + k * period, start + (k + 1) * period
        grid = np.linspace(begin, end, 65)
        means.append(np.trapezoid(np.interp(grid, time, value), grid) / period)
    return np.array(means)


def response_error_pct(model, reference):
    """Largest difference of two step responses as a share of the reference's peak (%)."""
    model = np.asarray(model, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if model.shape != reference.shape or model.size < 2:
        raise FitError("the two responses differ in length or are empty")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(reference))):
        raise FitError("non-finite response")
    peak = float(np.max(np.abs(reference)))
    if peak == 0:
        raise FitError("the reference response never moves")
    return 100.0 * float(np.max(np.abs(model - reference))) / peak
