# =============================================================================
# codes.py  Figures of the codes bench
# =============================================================================
import os
import sys
from pathlib import Path

import numpy as np

from rf import tone
from rf.sparams import ReaderError

# ---- settled window of each code in the transient ----
WINDOWS = {
    "00": (27e-9, 30e-9),
    "11": (52e-9, 55e-9),
    "10": (77e-9, 80e-9),
    "01": (102e-9, 105e-9),
}

# ---- HBTs that carry no current in each code ----
OFF = {
    "00": ["q1", "q2", "q3", "q4_lb", "q5_lb", "q4_hb", "q5_hb"],
    "11": [],
    "10": ["q3", "q4_hb", "q5_hb"],
    "01": ["q2", "q4_lb", "q5_lb"],
}

# collector and emitter node of each HBT, as saved by the deck
NODES = {
    "q1": ("split", "emit1"),
    "q2": ("pri_lb", "split"),
    "q3": ("pri_hb", "split"),
    "q4_lb": ("xcas_lb.mid", "emit4_lb"),
    "q5_lb": ("coll_lb", "xcas_lb.mid"),
    "q4_hb": ("xcas_hb.mid", "emit4_hb"),
    "q5_hb": ("coll_hb", "xcas_hb.mid"),
}


def read_op(path):
    """Node voltages of one operating point, written by wrdata with vector names."""
    names, data = tone.read_table(path)
    if len(data) != 1:
        raise ReaderError(f"{path}: {len(data)} value lines, not one")
    return dict(zip(names, data[0]))


def collector_emitter(point):
    voltages = {}
    for device, (collector, emitter) in NODES.items():
        try:
            high = point[f"v(xfixture.xdut.{collector})"]
            low = point[f"v(xfixture.xdut.{emitter})"]
        except KeyError as error:
            raise ReaderError(f"operating point lacks {error}") from None
        voltages[device] = high - low
    return voltages


def figures(data, points):
    t = data["time"]
    values = {}
    for code, (t0, t1) in WINDOWS.items():
        values[f"supply_{code}_ma"] = tone.mean(t, data["supply_ma"], t0, t1)
    for code, off in OFF.items():
        if off:
            vce = collector_emitter(points[code])
            values[f"vce_off_max_{code}_v"] = max(vce[device] for device in off)
    values["vce_off_max_v"] = max(v for k, v in values.items() if k.startswith("vce_off_max_"))
    values["vcc_peak_v"] = tone.extreme(t, data["vcc"], 0.0, t[-1], np.max)
    values["vcc_overshoot_mv"] = 1000 * (values["vcc_peak_v"] - np.max(data["source"]))
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        data = tone.read_wrdata(folder / "codes.txt")
        points = {code: read_op(folder / f"op_{code}.txt") for code in OFF}
        values = figures(data, points)
    except (ReaderError, KeyError) as error:
        sys.exit(f"error: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
