# =============================================================================
# p1db.py  Input P1dB from the stepped-amplitude bench
# =============================================================================
import math
import os
import sys
from pathlib import Path

import numpy as np

from rf import tone
from rf.sparams import ReaderError

FREQUENCY = {"lb": 28e9, "hb": 39e9}

# ---- staircase ----
# The reference step at -60 dBm sets the small-signal gain. The 2 dB steps
# start at -26 dBm, below the lowest compression point seen over the corners
# (about -22 dBm), and run on to -10 dBm in case it moves up. Between 2 dB
# steps the linear interpolation reads the P1dB about 0.1 dB low.
POWERS_DBM = np.array([-60, -26, -24, -22, -20, -18, -16, -14, -12, -10], dtype=float)
FIRST_STEP = 0.1e-9
RAMP       = 0.1e-9
HOLD       = 1.0e-9
WINDOW     = 0.5e-9

# ---- reading ----
# The 1 dB point is read only between steps at most 2 dB apart. A read step
# whose window halves differ by more than 0.02 dB has not settled, which would
# move the P1dB by up to about 0.05 dB.
WIDEST_DB = 2.0
FLAT_DB   = 0.02
STAIRCASE = Path(__file__).with_name("p1db_steps.inc")


def step_start(k):
    """Time at which step k reaches its level."""
    return FIRST_STEP + k * (RAMP + HOLD)


def window(k, frequency):
    """Whole cycles of at least WINDOW at the end of step k's hold, to the femtosecond."""
    # rounding keeps the last window's end on the run's last point
    end = step_start(k) + HOLD
    length = math.ceil(WINDOW * frequency - 1e-6) / frequency
    return round(end - length, 15), round(end, 15)


def staircase_text():
    """The level source of p1db_steps.inc."""
    points = [(0.0, -200.0)]
    for k, power in enumerate(POWERS_DBM):
        points += [(step_start(k), power), (step_start(k) + HOLD, power)]
    pairs = [f"{t * 1e9:.4g}n {power:g}" if t else f"0 {power:g}" for t, power in points]
    lines = [" ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8)]
    return ("* " + "=" * 77 + "\n"
            "* p1db_steps.inc  Available-power staircase of the P1dB benches\n"
            "* " + "=" * 77 + "\n"
            "* Written by python3 -m benches.p1db staircase from the step table of\n"
            "* benches/p1db.py, which places its windows by the same table.\n"
            "vlevel level 0 pwl(" + "\n+ ".join(lines) + ")\n")


def source_amplitude(power_dbm):
    return np.sqrt(8 * 50 * 10 ** (power_dbm / 10) / 1000)


def compression_step(powers, gains):
    """First step whose gain has fallen 1 dB below that of the first step."""
    drop = gains[0] - np.asarray(gains)
    beyond = np.flatnonzero(drop >= 1.0)
    if beyond.size == 0:
        raise ReaderError(f"gain fell only {drop.max():.2f} dB up to {powers[-1]:g} dBm")
    k = beyond[0]
    if powers[k] - powers[k - 1] > WIDEST_DB + 1e-9:
        raise ReaderError(f"gain fell 1 dB between {powers[k - 1]:g} and {powers[k]:g} dBm, "
                          f"steps wider than {WIDEST_DB:g} dB")
    return k


def input_p1db(powers, gains):
    """Input power where the gain has fallen 1 dB below that of the first step."""
    k = compression_step(powers, gains)
    drop = gains[0] - np.asarray(gains)
    return float(np.interp(1.0, [drop[k - 1], drop[k]], [powers[k - 1], powers[k]]))


def gains(data, frequency):
    """Gain of each step over its window, and the change from its first half to its second."""
    t, out = data["time"], data["out"]
    values, drifts = [], []
    for k, power in enumerate(POWERS_DBM):
        t0, t1 = window(k, frequency)
        middle = t0 + (t1 - t0) / 2
        amplitude = tone.tone_amplitude(t, out, frequency, t0, t1)
        first = tone.tone_amplitude(t, out, frequency, t0, middle)
        second = tone.tone_amplitude(t, out, frequency, middle, t1)
        values.append(tone.available_gain_db(amplitude, source_amplitude(power)))
        drifts.append(float(20 * np.log10(second / first)))
    return np.array(values), np.array(drifts)


def unsettled(powers, drifts, k):
    """Read steps (the reference and the two around the 1 dB point) that drift."""
    return [f"envelope at {powers[n]:g} dBm drifts {drifts[n]:+.3f} dB across its window"
            for n in sorted({0, k - 1, k}) if abs(drifts[n]) > FLAT_DB]


def figures(data, frequency):
    values, drifts = gains(data, frequency)
    k = compression_step(POWERS_DBM, values)
    late = unsettled(POWERS_DBM, drifts, k)
    if late:
        raise ReaderError("; ".join(late))
    return {"gain_small_db": values[0], "ip1db_dbm": input_p1db(POWERS_DBM, values)}


def main(argv):
    if len(argv) == 2 and argv[1] == "staircase":
        STAIRCASE.write_text(staircase_text())
        return
    if len(argv) != 2 or argv[1] not in FREQUENCY:
        sys.exit("usage: python3 -m benches.p1db lb|hb  (reads $SIGNOFF_DIR)\n"
                 "       python3 -m benches.p1db staircase  (writes benches/p1db_steps.inc)")
    band = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        data = tone.read_wrdata(folder / f"p1db_{band}.txt")
        values = figures(data, FREQUENCY[band])
    except ReaderError as error:
        sys.exit(f"error: {error}")
    print(f"gain_small_db = {values['gain_small_db']:.4f}")
    print(f"ip1db_dbm = {values['ip1db_dbm']:.4f}")


if __name__ == "__main__":
    main(sys.argv)
