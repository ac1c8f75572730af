# =============================================================================
# tone.py  Tone amplitude and window averages of transient data
# =============================================================================
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from rf.sparams import ReaderError


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ReaderError(f"{path}: no such transient file")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise ReaderError(f"{path}: too few lines")
    names = lines[0].split()
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise ReaderError(f"{path}: a data line is not numeric") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ReaderError(f"{path}: data lines do not match the {len(names)} named columns")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ReaderError(f"{path}: time does not rise")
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
