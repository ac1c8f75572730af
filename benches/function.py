# =============================================================================
# function.py  Figures of the function bench
# =============================================================================
import os
import sys
from pathlib import Path

import numpy as np

from rf import tone
from rf.sparams import ReaderError

SOURCE_AMPLITUDE = 6.325e-3
LIMIT_DB = {"lb": 12.0, "hb": 10.0}
WINDOWS = {"lb": (10e-9, 16e-9, 28e9), "hb": (24e-9, 30e-9, 39e9)}
ON = {"lb": ["vce_q1", "vce_q2", "vce_q4_lb", "vce_q5_lb"],
      "hb": ["vce_q1", "vce_q3", "vce_q4_hb", "vce_q5_hb"]}
OFF = {"lb": ["vce_q3", "vce_q5_hb"], "hb": ["vce_q2", "vce_q5_lb"]}
BAND_CHANGE = 16.05e-9
SETTLED_DB = 1.0


def switch_time(t, v, end):
    """Time from the band change until the HB tone stays within 1 dB of its final value."""
    final = tone.tone_amplitude(t, v, 39e9, end - 1e-9, end)
    starts = np.arange(16e-9, end - 1e-9 + 1e-15, 0.25e-9)
    within = [abs(20 * np.log10(tone.tone_amplitude(t, v, 39e9, s, s + 1e-9) / final))
              <= SETTLED_DB for s in starts]
    for index in range(len(starts)):
        if all(within[index:]):
            return starts[index] + 1e-9 - BAND_CHANGE
    raise ReaderError("the high-band tone never settles")


def figures(data):
    t = data["time"]
    values, margins = {}, []
    for band, (t0, t1, frequency) in WINDOWS.items():
        amplitude = tone.tone_amplitude(t, data[f"out_{band}"], frequency, t0, t1)
        gain = tone.available_gain_db(amplitude, SOURCE_AMPLITUDE)
        values[f"gain_{band}_db"] = gain
        margins.append(gain - LIMIT_DB[band])
        values[f"power_{band}_mw"] = tone.mean(t, data["supply_ma"], t0, t1) * data["vdd"]
        values[f"ic_q1_{band}_ma"] = tone.mean(t, data["ic_q1_ma"], t0, t1)
        values[f"iref_{band}_v"] = tone.mean(t, data["iref_v"], t0, t1)
        values[f"vce_min_{band}_v"] = min(tone.extreme(t, data[n], t0, t1, np.min) for n in ON[band])
        values[f"vce_off_max_{band}_v"] = max(tone.extreme(t, data[n], t0, t1, np.max)
                                              for n in OFF[band])
    values["margin_db"] = min(margins)
    values["ic_q1_ma"] = values["ic_q1_lb_ma"]
    values["iref_v"] = max(values["iref_lb_v"], values["iref_hb_v"])
    values["vce_min_v"] = min(values["vce_min_lb_v"], values["vce_min_hb_v"])
    values["vce_off_max_v"] = max(values["vce_off_max_lb_v"], values["vce_off_max_hb_v"])
    values["switch_ns"] = switch_time(t, data["out_hb"], WINDOWS["hb"][1]) * 1e9
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        data = tone.read_wrdata(folder / "function.txt")
        data["vdd"] = float(os.environ["SIGNOFF_VDD"])
        values = figures(data)
    except (ReaderError, KeyError) as error:
        sys.exit(f"error: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
