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
RAMP_END = 5e-9
BAND_CHANGE = 33.05e-9
WINDOWS = {"lb": (27e-9, 33e-9, 28e9), "hb": (55e-9, 61e-9, 39e9)}
ON = {"lb": ["vce_q1", "vce_q2", "vce_q4_lb", "vce_q5_lb"],
      "hb": ["vce_q1", "vce_q3", "vce_q4_hb", "vce_q5_hb"]}
OFF = {"lb": ["vce_q3", "vce_q5_hb"], "hb": ["vce_q2", "vce_q5_lb"]}
SETTLED = 0.02
SMOOTHING = 0.5e-9


def settling_time(t, current, start, window):
    """Time from start until the supply current stays within 2% of its value in the window.

    The current is averaged over 0.5 ns first, so that the tone's ripple and the
    supply line's ringing at a few GHz do not count as unsettled. Each average
    stands for the centre of its span, which sets a resolution of 0.25 ns.
    """
    t0, t1, _ = window
    final = tone.mean(t, current, t0, t1)
    grid = np.arange(start, t1 - SMOOTHING + 1e-15, 0.05e-9)
    smooth = np.array([tone.mean(t, current, s, s + SMOOTHING) for s in grid])
    outside = np.flatnonzero(np.abs(smooth - final) > SETTLED * abs(final))
    if outside.size == 0:
        return 0.0
    return grid[outside[-1]] + SMOOTHING / 2 - start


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
    values["ic_q1_ma"] = min(values["ic_q1_lb_ma"], values["ic_q1_hb_ma"])
    values["iref_v"] = max(values["iref_lb_v"], values["iref_hb_v"])
    values["vce_min_v"] = min(values["vce_min_lb_v"], values["vce_min_hb_v"])
    values["vce_off_max_v"] = max(values["vce_off_max_lb_v"], values["vce_off_max_hb_v"])
    values["vcc_peak_v"] = tone.extreme(t, data["vcc"], 0.0, t[-1], np.max)
    values["startup_ns"] = settling_time(t, data["supply_ma"], RAMP_END, WINDOWS["lb"]) * 1e9
    values["switch_ns"] = settling_time(t, data["supply_ma"], BAND_CHANGE, WINDOWS["hb"]) * 1e9
    return values


def unsettled(values):
    """Windows that open before the supply current has settled."""
    late = []
    if RAMP_END + values["startup_ns"] * 1e-9 > WINDOWS["lb"][0]:
        late.append(f"low-band window opens before start-up ends ({values['startup_ns']:.1f} ns)")
    if BAND_CHANGE + values["switch_ns"] * 1e-9 > WINDOWS["hb"][0]:
        late.append(f"high-band window opens before the band change settles "
                    f"({values['switch_ns']:.1f} ns)")
    return late


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        data = tone.read_wrdata(folder / "function.txt")
        data["vdd"] = float(os.environ["SIGNOFF_VDD"])
        values = figures(data)
    except (ReaderError, KeyError) as error:
        sys.exit(f"error: {error}")
    late = unsettled(values)
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    # figures read from an unsettled circuit are void
    if late:
        sys.exit("error: " + "; ".join(late))


if __name__ == "__main__":
    main()
