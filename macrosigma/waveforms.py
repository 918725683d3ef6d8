# ============================================================================
# waveforms.py    reading ngspice wrdata files and sampling logic levels
# ============================================================================

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file that is missing, empty or garbled."""


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2 or names[0].lower() != "time":
        raise WaveformError(f"{path}: the first line must name time and the vectors")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where {len(names)} were named")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def sample(time, values, instants):
    """Values at the given instants, by linear interpolation inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise WaveformError("a sampling instant lies outside the record")
    return np.interp(instants, time, values)


def logic_levels(volts, vdd, low=0.3, high=0.7):
    """1 above high * vdd, 0 below low * vdd, None in between (an unknown)."""
    levels = []
    for value in np.asarray(volts, dtype=float):
        if value >= high * vdd:
            levels.append(1)
        elif value <= low * vdd:
            levels.append(0)
        else:
            levels.append(None)
    return levels


def rising_edges(time, values, threshold):
    """Times at which the signal crosses threshold upward, interpolated."""
    above = values >= threshold
    edges = []
    for index in np.nonzero(~above[:-1] & above[1:])[0]:
        t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
        edges.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return edges


def falling_edges(time, values, threshold):
    """Times at which the signal crosses threshold downward, interpolated."""
    return rising_edges(time, -np.asarray(values), -threshold)


def nonoverlap(time, first, second, threshold, start=0.0):
    """Smallest gap from a fall of first to the next rise of second.

    Every fall of first after start counts, and a fall while second is
    still high counts as an overlap, with a negative gap back to the rise
    of second before it. A fall that no rise of second follows ends the
    record and is left out.
    """
    falls = [edge for edge in falling_edges(time, first, threshold) if edge > start]
    rises = rising_edges(time, second, threshold)
    gaps = []
    for fall in falls:
        if np.interp(fall, time, second) >= threshold:
            before = [rise for rise in rises if rise <= fall]
            if not before:
                raise WaveformError(f"the second phase is high at {fall:.4g} s with no rise before it")
            gaps.append(before[-1] - fall)
            continue
        after = [rise for rise in rises if rise > fall]
        if after:
            gaps.append(after[0] - fall)
    if not gaps:
        raise WaveformError("no fall of the first phase is followed by a rise of the second")
    return min(gaps)


def finite(value, name):
    if value is None or not math.isfinite(value):
        raise WaveformError(f"{name} is not a finite number")
    return value
