"""Edge times from ngspice waveform files written by wrdata."""

from pathlib import Path

import numpy as np

DEFAULT_HYSTERESIS = 0.05


class WaveformError(ValueError):
    pass


class Waveform:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data

    @property
    def time(self):
        return self.data[:, 0]

    def column(self, name):
        return self.data[:, self._index(name)]

    def _index(self, name):
        wanted = name.strip().lower()
        lowered = [n.lower() for n in self.names]
        for candidate in (wanted, f"v({wanted})"):
            if candidate in lowered:
                return lowered.index(candidate)
        raise WaveformError(
            f"{self.path}: no column '{name}' (columns: {' '.join(self.names)})")


def read_wrdata(path):
    # wrdata with wr_singlescale and wr_vecnames: one header line, then time and one column per vector
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")

    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    names = lines[0].split()
    if names[0].lower() != "time":
        raise WaveformError(f"{path}: first column is '{names[0]}', expected time "
                            "(write with wr_singlescale and wr_vecnames)")
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two time points")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(
                f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in '{line.strip()}'") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        bad = int(np.argmax(~np.all(np.isfinite(data), axis=1))) + 2
        raise WaveformError(f"{path}:{bad}: non-finite value")

    backwards = np.flatnonzero(np.diff(data[:, 0]) < 0)
    if backwards.size:
        number = int(backwards[0]) + 3
        raise WaveformError(f"{path}:{number}: time goes backwards "
                            "(more than one run in the file?)")

    return Waveform(path, names, data)


def rising_edges(time, value, threshold, hysteresis=DEFAULT_HYSTERESIS):
    """Times where value rises through threshold, linearly interpolated.

    An edge counts once the signal has been below threshold - hysteresis and then
    reaches threshold + hysteresis; its time is the first threshold crossing in
    between, so ringing inside the band is ignored.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise WaveformError("time and value must be one-dimensional and of equal length")
    if hysteresis < 0:
        raise WaveformError("hysteresis must not be negative")

    # schmitt state, carried forward through the band
    state = np.zeros(value.size, dtype=int)
    state[value <= threshold - hysteresis] = -1
    state[value >= threshold + hysteresis] = 1
    known = np.flatnonzero(state)
    if known.size < 2:
        return np.array([])
    state = state[known]

    # last low sample before each low-to-high change
    change = np.flatnonzero((state[:-1] == -1) & (state[1:] == 1))
    last_low = known[change]

    # first threshold crossing after it
    crossing = np.flatnonzero((value[:-1] < threshold) & (value[1:] >= threshold))
    first = crossing[np.searchsorted(crossing, last_low)]

    v0, v1 = value[first], value[first + 1]
    t0, t1 = time[first], time[first + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(time, value, threshold, hysteresis=DEFAULT_HYSTERESIS):
    return rising_edges(time, -np.asarray(value, dtype=float), -threshold, hysteresis)


def differential_crossings(time, positive, negative, hysteresis=DEFAULT_HYSTERESIS, rising=True):
    difference = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    if rising:
        return rising_edges(time, difference, 0.0, hysteresis)
    return falling_edges(time, difference, 0.0, hysteresis)


def format_results(results):
    """Figures as the "name = number" lines that sign-off reads, integers as they are."""
    lines = []
    for name, value in results.items():
        text = str(value) if isinstance(value, int) else f"{value:.3f}"
        lines.append(f"{name} = {text}")
    return "\n".join(lines)
