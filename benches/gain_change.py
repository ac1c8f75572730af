# =============================================================================
# gain_change.py  Output settling after a gain-state change
# =============================================================================
import sys

import numpy as np

from rf import report, tone
from rf.report import BANDS
from rf.sparams import ReaderError

# ---- timing shared with the decks ----
T_DOWN   = 8e-9      # state 0 to state 8
T_UP     = 33e-9     # state 8 back to state 0
T_END    = 58e-9
SETTLED  = 5e-9      # settled window before each next edge and the end
STEP     = 50e-12    # envelope grid
BAND_DB  = 0.1


def envelope(t, v, frequency, start, stop):
    """Tone amplitude over the last whole period before each grid point."""
    period = 1.0 / frequency
    count = int(round((stop - start) / STEP))
    grid = np.linspace(start, stop, count + 1)
    values = np.empty(grid.size)
    for k, point in enumerate(grid):
        # a few samples beyond each side keep the spline's ends off the window
        low = max(np.searchsorted(t, point - period) - 4, 0)
        high = min(np.searchsorted(t, point) + 5, t.size)
        values[k] = tone.tone_amplitude(t[low:high], v[low:high], frequency,
                                        point - period, point)
    return grid, values


def settling_time(t, v, frequency, edge, stop, settled):
    """Time from the edge to the last envelope point outside the 0.1 dB band."""
    # The one-period window makes the envelope lag the output by at most one
    # period. The lag is left in the figure, so it reads long by that much.
    grid, values = envelope(t, v, frequency, edge, stop)
    if np.any(values <= 0):
        raise ReaderError("the tone vanishes after the edge")
    outside = np.flatnonzero(np.abs(20 * np.log10(values / settled)) > BAND_DB)
    if outside.size == 0:
        return 0.0
    return float(grid[outside[-1]] - edge)


def figures(data, frequency):
    try:
        t, out = data["time"], data["out"]
    except KeyError as error:
        raise ReaderError(f"no column {error}") from None
    if t[-1] < T_END * (1 - 1e-9):
        raise ReaderError(f"run ends at {t[-1] * 1e9:g} ns, before {T_END * 1e9:g} ns")
    end = min(T_END, t[-1])

    # settled amplitudes of the three segments
    before = tone.tone_amplitude(t, out, frequency, T_DOWN - SETTLED, T_DOWN)
    low = tone.tone_amplitude(t, out, frequency, T_UP - SETTLED, T_UP)
    after = tone.tone_amplitude(t, out, frequency, end - SETTLED, end)
    if min(before, low, after) <= 0:
        raise ReaderError("no tone at the output")

    down = settling_time(t, out, frequency, T_DOWN, T_UP, low)
    up = settling_time(t, out, frequency, T_UP, end, after)
    return {
        "gain_drop_db": float(20 * np.log10(before / low)),
        "settle_down_ns": down * 1e9,
        "settle_up_ns": up * 1e9,
        "settle_ns": max(down, up) * 1e9,
    }


def run_figures(band, folder):
    data = tone.read_wrdata(folder / f"gain_change_{band}.txt")
    return figures(data, BANDS[band]["own"])


def main(argv):
    report.run(argv, "usage: python3 -m benches.gain_change lb|hb  (reads $SIGNOFF_DIR)",
               run_figures)


if __name__ == "__main__":
    main(sys.argv)
