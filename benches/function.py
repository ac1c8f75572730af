# =============================================================================
# function.py  Figures of the function bench
# =============================================================================
import os
import sys
from pathlib import Path

import numpy as np

from benches import hbt_bias
from rf import tone
from rf.sparams import ReaderError

# ---- timing shared with the deck ----
SOURCE_AMPLITUDE = 6.325e-3
LIMIT_DB    = {"lb": 12.0, "hb": 10.0}
RAMP_END    = 5e-9
BAND_CHANGE = 65.05e-9
WINDOWS     = {"lb": (62e-9, 65e-9, 28e9), "hb": (113e-9, 116e-9, 39e9)}
ON  = {"lb": ["vce_q1", "vce_q2", "vce_q4_lb", "vce_q5_lb"],
       "hb": ["vce_q1", "vce_q3", "vce_q4_hb", "vce_q5_hb"]}
OFF = {"lb": ["vce_q3", "vce_q5_hb"], "hb": ["vce_q2", "vce_q5_lb"]}
SETTLED   = 0.02
REST      = 0.003
SMOOTHING = 0.5e-9


def settling_time(t, current, start, stop, final):
    """Time from start until the supply current stays within 2% of final, up to stop.

    The current is averaged over 0.5 ns first, so that the tone's ripple and the
    supply line's ringing at a few GHz do not count as unsettled. Each average
    stands for the centre of its span, which sets a resolution of 0.25 ns.
    """
    step = 0.05e-9
    grid = start + step * np.arange(int((stop - SMOOTHING - start) / step + 1e-6) + 1)
    smooth = np.array([tone.mean(t, current, s, min(s + SMOOTHING, stop)) for s in grid])
    outside = np.flatnonzero(np.abs(smooth - final) > SETTLED * abs(final))
    if outside.size == 0:
        return 0.0
    return grid[outside[-1]] + SMOOTHING / 2 - start


def rest_currents(band):
    return ["supply_ma", "ic_q1_ma", f"ilo_{band}"]


def figures(data, points):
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
        values[f"supply_rest_{band}_ma"] = points[band]["supply_ma"]

        # Take the largest departure of a window mean from the operating point.
        # The operating point has no tone, whose rectified current lifts the
        # window by about 0.05 to 0.15 %, so REST allows for it.
        departures = [tone.mean(t, data[name], t0, t1) / points[band][name] - 1
                      for name in rest_currents(band)]
        values[f"rest_{band}_pct"] = 100 * max(departures, key=abs)
    values["margin_db"] = min(margins)
    values["ic_q1_ma"] = min(values["ic_q1_lb_ma"], values["ic_q1_hb_ma"])
    values["iref_v"] = max(values["iref_lb_v"], values["iref_hb_v"])
    values["vce_min_v"] = min(values["vce_min_lb_v"], values["vce_min_hb_v"])
    values["vce_off_max_v"] = max(values["vce_off_max_lb_v"], values["vce_off_max_hb_v"])
    values["vcc_peak_v"] = tone.extreme(t, data["vcc"], 0.0, t[-1], np.max)
    values["startup_ns"] = 1e9 * settling_time(t, data["supply_ma"], RAMP_END, WINDOWS["lb"][1],
                                               points["lb"]["supply_ma"])
    values["switch_ns"] = 1e9 * settling_time(t, data["supply_ma"], BAND_CHANGE, WINDOWS["hb"][1],
                                              points["hb"]["supply_ma"])
    return values


def unsettled(values):
    """Windows that open before the supply current has settled or that sit off the rest."""
    late = []
    if RAMP_END + values["startup_ns"] * 1e-9 > WINDOWS["lb"][0]:
        late.append(f"low-band window opens before start-up ends ({values['startup_ns']:.1f} ns)")
    if BAND_CHANGE + values["switch_ns"] * 1e-9 > WINDOWS["hb"][0]:
        late.append(f"high-band window opens before the band change settles "
                    f"({values['switch_ns']:.1f} ns)")
    for band in WINDOWS:
        departure = values[f"rest_{band}_pct"]
        if abs(departure) > 100 * REST:
            late.append(f"{band.upper()} window is {departure:+.3f} % off the operating point")
    return late


def read_points(folder):
    """Supply, Q1 and output currents of each mode at rest."""
    points = {}
    for band in WINDOWS:
        point = hbt_bias.read_op(folder / f"op_{band}.txt")
        missing = [name for name in rest_currents(band) if name not in point]
        if missing:
            raise ReaderError(f"op_{band}.txt: no {', '.join(missing)}")
        points[band] = point
    return points


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        data = tone.read_wrdata(folder / "function.txt")
        data["vdd"] = float(os.environ["SIGNOFF_VDD"])
        values = figures(data, read_points(folder))
    except (ReaderError, KeyError, ZeroDivisionError) as error:
        sys.exit(f"error: {error}")
    late = unsettled(values)
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    # figures read from an unsettled circuit are void
    if late:
        sys.exit("error: " + "; ".join(late))


if __name__ == "__main__":
    main()
