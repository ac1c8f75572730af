# =============================================================================
# gain_change.py  Output settling after a gain-state change
# =============================================================================
import sys

import numpy as np

from rf import report, tone
from rf.report import BANDS
from rf.sparams import ReaderError

# ---- timing shared with the decks ----
T_UP      = 1.5e-9     # state 8, settled from the operating point, to state 0
T_DOWN    = 11.5e-9    # state 0 back to state 8
T_END     = 32.5e-9
REFERENCE = 1e-9       # settled window before each edge
LAST      = 1e-9       # the envelope must stay in its band this long before the end
STEP      = 50e-12     # envelope grid
BAND_DB   = 0.1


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


def drift_db(t, v, frequency, stop):
    """Change of the amplitude from the first to the second half of the window before stop."""
    half = np.floor(REFERENCE * frequency / 2 + 1e-6) / frequency
    first = tone.tone_amplitude(t, v, frequency, stop - REFERENCE, stop - REFERENCE + half)
    second = tone.tone_amplitude(t, v, frequency, stop - half, stop)
    return float(20 * np.log10(second / first))


def unsettled(up, down, drifts):
    """Reference windows that drift or that settling runs into, and settling past the end."""
    # The drift limit bounds a tail of about 1 ns to 0.02 dB. A slower tail
    # escapes it, which is why state 8 is taken from the operating point.
    late = [f"{name} drifts {value:+.3f} dB across its reference window"
            for name, value in drifts.items() if abs(value) > BAND_DB / 10]
    if T_UP + up > T_DOWN - REFERENCE:
        late.append(f"state 0 is read before the change to it settles ({up * 1e9:.2f} ns)")
    if T_DOWN + down > T_END - LAST:
        late.append(f"the change to state 8 has not settled by the end ({down * 1e9:.2f} ns)")
    return late


def figures(data, frequency):
    try:
        t, out = data["time"], data["out"]
    except KeyError as error:
        raise ReaderError(f"no column {error}") from None
    if t[-1] < T_END * (1 - 1e-9):
        raise ReaderError(f"run ends at {t[-1] * 1e9:g} ns, before {T_END * 1e9:g} ns")
    end = min(T_END, t[-1])

    # settled amplitudes of the two states
    low = tone.tone_amplitude(t, out, frequency, T_UP - REFERENCE, T_UP)
    high = tone.tone_amplitude(t, out, frequency, T_DOWN - REFERENCE, T_DOWN)
    if min(low, high) <= 0:
        raise ReaderError("no tone at the output")

    # a failed operating point would also start state 8 off its rest
    drifts = {"state 8 at the start": drift_db(t, out, frequency, T_UP),
              "state 0": drift_db(t, out, frequency, T_DOWN)}
    up = settling_time(t, out, frequency, T_UP, T_DOWN, high)
    down = settling_time(t, out, frequency, T_DOWN, end, low)
    late = unsettled(up, down, drifts)
    if late:
        raise ReaderError("; ".join(late))
    return {
        "gain_drop_db": float(20 * np.log10(high / low)),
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
