# =============================================================================
# p1db.py  Input P1dB from the stepped-amplitude bench
# =============================================================================
import os
import sys
from pathlib import Path

import numpy as np

from rf import tone
from rf.sparams import ReaderError

FREQUENCY = {"lb": 28e9, "hb": 39e9}
FIRST_STEP = 1e-9
STEP = 1.5e-9
POWERS_DBM = np.arange(-60, -9, 2.0)


def source_amplitude(power_dbm):
    return np.sqrt(8 * 50 * 10 ** (power_dbm / 10) / 1000)


def input_p1db(powers, gains):
    """Input power where the gain has fallen 1 dB below that of the first step."""
    drop = gains[0] - np.asarray(gains)
    beyond = np.flatnonzero(drop >= 1.0)
    if beyond.size == 0:
        raise ReaderError(f"gain fell only {drop.max():.2f} dB up to {powers[-1]:g} dBm")
    k = beyond[0]
    return float(np.interp(1.0, [drop[k - 1], drop[k]], [powers[k - 1], powers[k]]))


def gains(data, frequency):
    t, out = data["time"], data["out"]
    values = []
    for k, power in enumerate(POWERS_DBM):
        t0 = FIRST_STEP + k * STEP + 0.5e-9
        amplitude = tone.tone_amplitude(t, out, frequency, t0, t0 + 1e-9)
        values.append(tone.available_gain_db(amplitude, source_amplitude(power)))
    return np.array(values)


def main(argv):
    if len(argv) != 2 or argv[1] not in FREQUENCY:
        sys.exit("usage: python3 benches/p1db.py lb|hb  (reads $SIGNOFF_DIR)")
    band = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        data = tone.read_wrdata(folder / f"p1db_{band}.txt")
        values = gains(data, FREQUENCY[band])
        print(f"gain_small_db = {values[0]:.4f}")
        print(f"ip1db_dbm = {input_p1db(POWERS_DBM, values):.4f}")
    except ReaderError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main(sys.argv)
