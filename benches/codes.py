# =============================================================================
# codes.py  Figures of the codes bench
# =============================================================================
import os
import sys
from pathlib import Path

import numpy as np

from rf import tone
from rf.sparams import ReaderError

# code: (start, end) of its settled window, devices off in it
CODES = {
    "00": (27e-9, 30e-9, ["vce_q1", "vce_q2", "vce_q3", "vce_q4_lb", "vce_q5_lb", "vce_q4_hb",
                          "vce_q5_hb"]),
    "11": (52e-9, 55e-9, []),
    "10": (77e-9, 80e-9, ["vce_q3", "vce_q4_hb", "vce_q5_hb"]),
    "01": (102e-9, 105e-9, ["vce_q2", "vce_q4_lb", "vce_q5_lb"]),
}


def figures(data):
    t = data["time"]
    values = {}
    for code, (t0, t1, off) in CODES.items():
        values[f"supply_{code}_ma"] = tone.mean(t, data["supply_ma"], t0, t1)
        if off:
            values[f"vce_off_max_{code}_v"] = max(tone.extreme(t, data[name], t0, t1, np.max)
                                                  for name in off)
    values["vce_off_max_v"] = max(v for k, v in values.items() if k.startswith("vce_off"))
    values["vcc_peak_v"] = tone.extreme(t, data["vcc"], 0.0, t[-1], np.max)
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(tone.read_wrdata(folder / "codes.txt"))
    except (ReaderError, KeyError) as error:
        sys.exit(f"error: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
