# =============================================================================
# budget.py  Noise factor shares by element from the steps benches
# =============================================================================
import math
import re
import sys
from pathlib import Path

from rf.noise import BOLTZMANN, T0
from rf.sparams import ReaderError

SOURCE_OHM = 50.0
STATES = (0, 8)
BAND_DEVICE = {"lb": "xq2", "hb": "xq3"}

# Shares must add up to F - 1 within this, or a contribution was lost
SUM_TOLERANCE = 0.01

GROUPS = (
    "Q1",
    "Active split device",
    "Ladder coils L1, L2, Lsh, Le1",
    "Interstage network",
    "Q4 and Le4",
    "Steering array HBTs",
    "Switches and resistors of the cascode cell",
    "Lo",
    "Bias, ground network and the other band",
)


# ---- reader -----------------------------------------------------------------
def read_budget(path):
    """Output noise by element at one frequency, from wrdata with wr_vecnames.

    ngspice's names for the parts of an OSDI device hold spaces (nr1_body
    thermal noise), so the header is split before each onoise_ and not at
    every blank. wr_singlescale writes the frequency twice.
    """
    path = Path(path)
    if not path.is_file():
        raise ReaderError(f"{path}: no such budget file")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) != 2:
        raise ReaderError(f"{path}: {len(lines)} lines, not a header and one point")
    head = re.split(r"\s+(?=onoise_)", lines[0].strip())
    names = head[0].split() + [name.strip() for name in head[1:]]
    fields = lines[1].split()
    if len(fields) != len(names):
        raise ReaderError(f"{path}: {len(names)} names but {len(fields)} values")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise ReaderError(f"{path}: a value is not numeric") from None
    point = dict(zip(names, values))
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in point:
            raise ReaderError(f"{path}: no {name}")
        if not point[name] > 0:
            raise ReaderError(f"{path}: {name} is {point[name]:g}")
    return point


def device_totals(point):
    """Each device's own total; its parts carry the total's name and a suffix."""
    names = [name for name in point
             if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {}
    for name in sorted(names):
        if any(name.startswith(total + "_") for total in totals):
            continue
        totals[name] = point[name]
    return {name.removeprefix("onoise_"): value for name, value in totals.items()}


# ---- grouping ---------------------------------------------------------------
def group(device, band, hbt_instances):
    """Contributor of one device, named as ngspice flattens it (q.xfixture.xdut...)."""
    kind, _, path = device.partition(".")
    dut = "xfixture.xdut."
    if not path.startswith(dut):
        return GROUPS[8]
    path = path.removeprefix(dut)
    top = path.split(".", 1)[0]
    instance = path.rsplit(".", 1)[0]
    if path.startswith("xinput.xq1."):
        return GROUPS[0]
    if path.startswith(f"xsplit.{BAND_DEVICE[band]}."):
        return GROUPS[1]
    if top in ("xl1", "xl2", "xlsh", "xle1"):
        return GROUPS[2]
    if top == f"xnet_{band}":
        return GROUPS[3]
    if top == f"xle4_{band}" or path.startswith(f"xcas_{band}.xq4."):
        return GROUPS[4]
    if top == f"xcas_{band}":
        return GROUPS[5] if instance in hbt_instances else GROUPS[6]
    if top == f"xlo_{band}":
        return GROUPS[7]
    return GROUPS[8]


def device_shares(point):
    """Noise factor F and each device's share of it, the source counting 1."""
    gain2 = (point["onoise_spectrum"] / point["inoise_spectrum"]) ** 2
    source = 4 * BOLTZMANN * T0 * SOURCE_OHM
    factor = 1 + point["inoise_spectrum"] ** 2 / source
    return factor, {device: value ** 2 / gain2 / source
                    for device, value in device_totals(point).items()}


def shares(path, band):
    """F and each group's share, checked to add up to F - 1."""
    factor, devices = device_shares(read_budget(path))

    # the kit's npn13G2 is a subcircuit: its HBT, substrate and thermal resistors
    hbt_instances = {device.partition(".")[2].removeprefix("xfixture.xdut.").rsplit(".", 1)[0]
                     for device in devices if device.startswith("q.")}
    result = dict.fromkeys(GROUPS, 0.0)
    for device, share in devices.items():
        result[group(device, band, hbt_instances)] += share
    lost = abs(sum(result.values()) - (factor - 1)) / (factor - 1)
    if lost > SUM_TOLERANCE:
        raise ReaderError(f"{path}: shares add up to {sum(result.values()):.4f}, "
                          f"F - 1 is {factor - 1:.4f}")
    return factor, result


# ---- table ------------------------------------------------------------------
def table(folder, band, corner):
    """F and the shares of states 0 and 8 from one steps run folder."""
    run = Path(folder) / f"steps_{band}" / corner
    return {state: shares(run / f"budget_{band}_{state}.txt", band) for state in STATES}


def text(folder, bands=("lb", "hb"), corners=("slow",)):
    lines = []
    for band in bands:
        for corner in corners:
            columns = table(folder, band, corner)
            lines.append(f"steps_{band} at {corner}" +
                         "".join(f"   state {state}" for state in STATES))
            lines.append(f"{'F (NF dB)':<44}" + "".join(
                f"{factor:6.2f} ({10 * math.log10(factor):.2f})"
                for factor, _ in columns.values()))
            for name in GROUPS:
                lines.append(f"{name:<44}" + "".join(
                    f"{columns[state][1][name]:12.3f}" for state in STATES))
            lines.append("")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: python3 -m benches.budget RUN_SPEC_FOLDER [CORNER ...]")
    try:
        print(text(argv[1], corners=tuple(argv[2:]) or ("slow",)))
    except ReaderError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main(sys.argv)
