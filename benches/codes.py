# =============================================================================
# codes.py  Figures of the codes bench
# =============================================================================
import os
import sys
from pathlib import Path

import numpy as np

from benches import hbt_bias
from rf import tone
from rf.sparams import ReaderError

# ---- settled window of each code and gain state in the transient ----
WINDOWS = {
    "00_0": (27e-9, 30e-9),
    "11_0": (52e-9, 55e-9),
    "10_0": (77e-9, 80e-9),
    "01_0": (102e-9, 105e-9),
    "01_8": (127e-9, 130e-9),
    "10_8": (152e-9, 155e-9),
    "11_8": (177e-9, 180e-9),
    "00_8": (202e-9, 205e-9),
}

# collector and emitter node of each HBT or group of array units
NODES = {
    "q1": ("split", "emit1"),
    "q2": ("pri_lb", "split"),
    "q3": ("pri_hb", "split"),
    "q4_lb": ("xcas_lb.mid", "emit4_lb"),
    "q4_hb": ("xcas_hb.mid", "emit4_hb"),
    "array_out_lb": ("coll_lb", "xcas_lb.mid"),
    "array_dump_lb": ("xcas_lb.dump", "xcas_lb.mid"),
    "array_out_hb": ("coll_hb", "xcas_hb.mid"),
    "array_dump_hb": ("xcas_hb.dump", "xcas_hb.mid"),
}


def off_devices(code, state):
    """HBTs, or array sides holding units, that carry no current."""
    lb, hb = code[0] == "1", code[1] == "1"
    off = []
    if not (lb or hb):
        off += ["q1"]
    for band, active, split in (("lb", lb, "q2"), ("hb", hb, "q3")):
        if not active:
            off += [split, f"q4_{band}", f"array_out_{band}", f"array_dump_{band}"]
        elif state == 0:
            off += [f"array_dump_{band}"]
        else:
            off += [f"array_out_{band}"]
    return off


def read_op(path):
    """Node voltages of one operating point, written by wrdata of all vectors."""
    return hbt_bias.read_op(path)


def collector_emitter(point, devices):
    voltages = {}
    for device in devices:
        collector, emitter = NODES[device]
        try:
            voltages[device] = point[f"xfixture.xdut.{collector}"] - point[f"xfixture.xdut.{emitter}"]
        except KeyError as error:
            raise ReaderError(f"operating point lacks {error}") from None
    return voltages


def figures(data, points, reverse):
    t = data["time"]
    values = {}
    for name, (t0, t1) in WINDOWS.items():
        code, state = name.split("_")
        suffix = "" if state == "0" else f"_s{state}"
        values[f"supply_{code}{suffix}_ma"] = tone.mean(t, data["supply_ma"], t0, t1)
    for name, point in points.items():
        code, state = name.split("_")
        vce = collector_emitter(point, off_devices(code, int(state)))
        values[f"vce_off_max_{name}_v"] = max(vce.values())
    values["vce_off_max_v"] = max(v for k, v in values.items() if k.startswith("vce_off_max_"))
    for name, (volts, _device) in reverse.items():
        values[f"reverse_veb_{name}_v"] = volts
    values["reverse_veb_max_v"] = max(volts for volts, _device in reverse.values())
    values["vcc_peak_v"] = tone.extreme(t, data["vcc"], 0.0, t[-1], np.max)
    values["vcc_overshoot_mv"] = 1000 * (values["vcc_peak_v"] - np.max(data["source"]))
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        data = tone.read_wrdata(folder / "codes.txt")
        points = {name: read_op(folder / f"op_{name}.txt") for name in WINDOWS}
        devices = hbt_bias.run_devices(folder)
        reverse = {name: hbt_bias.reverse_veb(devices, point) for name, point in points.items()}
        values = figures(data, points, reverse)
    except (ReaderError, KeyError) as error:
        sys.exit(f"error: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    worst = max(reverse.items(), key=lambda item: item[1][0])
    print(f"largest reverse VEB in {worst[0]}: {worst[1][1]}", file=sys.stderr)


if __name__ == "__main__":
    main()
