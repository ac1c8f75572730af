# =============================================================================
# steps.py  Figures of the gain-step benches
# =============================================================================
import sys
from pathlib import Path

import numpy as np

from rf import noise, report, sparams, tone
from rf.report import BANDS
from rf.sparams import ReaderError

STATES = range(9)
ON_WINDOW = 0.15


# ---- readers ----------------------------------------------------------------
def is_base(name, band):
    """A steering base of the band's array: b_... alone, or inside xcas_<band>.

    The extracted cascode names the array's nets xarray_b_..., flat.
    """
    leaf = name.rsplit(".", 1)[-1].removeprefix("xarray_")
    return leaf.startswith("b_") and ("." not in name or f"xcas_{band}." in name)


def read_op(path, band):
    """Supply current and steering-base voltages of one operating point."""
    names, data = tone.read_table(path)
    if len(data) != 1:
        raise ReaderError(f"{path}: {len(data)} value lines, not one")

    # ngspice puts the op plot's default scale (its first node) in front of
    # the written vectors, so the first column is dropped. A repeated name
    # means the file was written without wr_singlescale.
    names, values = names[1:], data[0][1:]
    if len(set(names)) != len(names):
        raise ReaderError(f"{path}: repeated column names (written without wr_singlescale?)")
    point = dict(zip(names, values))
    if "supply_ma" not in point:
        raise ReaderError(f"{path}: no supply_ma column")
    if point["supply_ma"] <= 0:
        raise ReaderError(f"{path}: supply_ma is {point['supply_ma']:g}, not positive")
    bases = np.array([value for name, value in point.items() if is_base(name, band)])
    if bases.size == 0:
        raise ReaderError(f"{path}: no steering base column (b_...)")
    return point["supply_ma"], bases


def transmission(network, frequency):
    f = network.f
    if not f[0] <= frequency <= f[-1]:
        raise ReaderError(f"{frequency / 1e9:g} GHz lies outside the sweep")
    s21 = network.s[:, 1, 0]
    return np.interp(frequency, f, s21.real) + 1j * np.interp(frequency, f, s21.imag)


# ---- figures ----------------------------------------------------------------
def wrap_deg(angle):
    """Angle folded into (-180, 180]."""
    return 180.0 - (180.0 - angle) % 360.0


def on_base_spread_mv(bases):
    on = bases[bases >= bases.max() - ON_WINDOW]
    return 1000.0 * float(on.max() - on.min())


def worst(errors):
    """Entry of the largest magnitude, with its sign."""
    errors = np.asarray(errors)
    return float(errors[np.argmax(np.abs(errors))])


def figures(band, folder):
    plan = BANDS[band]
    centre = plan["own"]
    folder = Path(folder)

    gain, phase, nf, s11, supply, spread = [], [], [], [], [], []
    for n in STATES:
        network = sparams.read_touchstone(folder / f"steps_{band}_{n}.s2p")
        network = sparams.check_forward(network)
        gain.append(sparams.gain_db(network, centre))
        phase.append(np.degrees(np.angle(transmission(network, centre))))
        s11.append(sparams.s11_max_db(network, *plan["edges"]))
        nf.append(noise.nf_at(folder / f"noise_{band}_{n}.txt", centre))
        current, bases = read_op(folder / f"op_{band}_{n}.txt", band)
        supply.append(current)
        spread.append(on_base_spread_mv(bases))

    gain = np.array(gain)
    relative = wrap_deg(np.array(phase) - phase[0])
    errors = gain[1:] - (gain[0] - np.arange(1, 9))

    values = {
        "state_error_db": float(np.max(np.abs(errors))),
        "state_error_signed_db": worst(errors),
        "phase_spread_deg": float(relative.max() - relative.min()),
        "s11_max_db": max(s11),
        "nf_max_db": max(nf),
        "nf_step_db": nf[8] - nf[0],
        "supply_change_pct": 100.0 * (max(supply) - min(supply)) / supply[0],
        "on_base_diff_mv": max(spread),
    }
    for n in STATES:
        values[f"gain_{n}_db"] = float(gain[n])
        values[f"phase_{n}_deg"] = float(relative[n])
        values[f"nf_{n}_db"] = nf[n]
        values[f"s11_{n}_db"] = s11[n]
    return values


def finite_figures(band, folder):
    values = figures(band, folder)
    bad = [name for name, value in values.items() if not np.isfinite(value)]
    if bad:
        raise ReaderError(f"not finite: {', '.join(bad)}")
    return values


def main(argv):
    report.run(argv, "usage: python3 -m benches.steps lb|hb  (reads $SIGNOFF_DIR)",
               finite_figures)


if __name__ == "__main__":
    main(sys.argv)
