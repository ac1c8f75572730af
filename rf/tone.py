# =============================================================================
# tone.py  Tone amplitude and window averages of transient data
# =============================================================================
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from rf.sparams import ReaderError


def read_table(path):
    """Column names and rows of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ReaderError(f"{path}: no such wrdata file")
    text = path.read_text(errors="replace")
    if text and not text.endswith("\n"):
        raise ReaderError(f"{path}: file ends in the middle of a line (truncated)")

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise ReaderError(f"{path}: empty file, no column names")
    names = lines[0][1]
    if len(lines) < 2:
        raise ReaderError(f"{path}: no data rows")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise ReaderError(f"{path}: line {number} has {len(fields)} fields, "
                              f"not {len(names)} as named on line 1")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ReaderError(f"{path}: line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ReaderError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ReaderError(f"{path}: the scale {names[0]} does not rise")
    return names, data


def read_wrdata(path):
    """Columns of a transient wrdata file by name."""
    names, data = read_table(path)
    if len(data) < 2:
        raise ReaderError(f"{path}: too few lines")
    return {name: data[:, index] for index, name in enumerate(names)}


def _window(t, t0, t1):
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ReaderError(f"window {t0 * 1e9:g} to {t1 * 1e9:g} ns lies outside the run")


def tone_amplitude(t, v, frequency, t0, t1, points_per_cycle=32):
    """Peak amplitude of one tone by a single-bin DFT over a whole number of cycles."""
    _window(t, t0, t1)
    cycles = (t1 - t0) * frequency
    if abs(cycles - round(cycles)) > 1e-3:
        raise ReaderError(f"window holds {cycles:.3f} cycles, not a whole number")
    count = int(round(cycles)) * points_per_cycle
    grid = t0 + np.arange(count) * (t1 - t0) / count
    # a cubic spline keeps the tone's amplitude where linear interpolation
    # of a few steps per cycle would lose half a percent
    samples = CubicSpline(t, v)(grid)
    return float(2 / count * np.abs(np.sum(samples * np.exp(-2j * np.pi * frequency * grid))))


def mean(t, v, t0, t1):
    _window(t, t0, t1)
    inside = (t >= t0) & (t <= t1)
    grid = np.concatenate([[t0], t[inside], [t1]])
    values = np.interp(grid, t, v)
    return float(np.trapezoid(values, grid) / (t1 - t0))


def extreme(t, v, t0, t1, pick):
    _window(t, t0, t1)
    return float(pick(v[(t >= t0) & (t <= t1)]))


def available_gain_db(output_amplitude, source_amplitude):
    """Output power into the load against the power a matched source makes available."""
    return float(20 * np.log10(2 * output_amplitude / source_amplitude))
