# =============================================================================
# datasheet.py  Datasheet plots of the corner and function runs
# =============================================================================
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from benches.function import BAND_CHANGE, RAMP_END, WINDOWS  # noqa: E402
from rf import noise, sparams, tone  # noqa: E402
from rf.report import BANDS  # noqa: E402
from rf.sparams import ReaderError  # noqa: E402

CORNER_FILE = Path(__file__).parents[1] / "signoff" / "corners.limits.toml"
MODES       = {"lb": "Low-band mode", "hb": "High-band mode"}
SOURCE      = "every cell drawn and extracted, coils lumped, decoder as its standard cells"
COLOURS     = ["black", "tab:red", "tab:blue", "tab:green", "tab:orange", "tab:purple"]
SP_RANGE    = (10, 60)
NF_RANGE    = (20, 50)
ENVELOPE    = 0.1e-9
SIZE        = (9, 7)
DPI         = 100


# ---- reading ------------------------------------------------------------------
def read_corners(path=CORNER_FILE):
    """Corner names in the specification's order, each with its conditions."""
    with open(path, "rb") as file:
        corners = tomllib.load(file)["corner"]
    return {c["name"]: f"{c['process']}, {c['vdd']:g} V, {c['temp']:g} °C" for c in corners}


def read_sp_runs(spec, band, corners):
    """Network and NF curve of bench sp_BAND at each corner, from a signoff sim --out folder."""
    runs = {}
    for corner in corners:
        folder = Path(spec) / f"sp_{band}" / corner
        if not folder.is_dir():
            raise ReaderError(f"{folder}: no run folder for corner {corner}")
        network = sparams.check_forward(sparams.read_touchstone(folder / f"sp_{band}.s2p"))
        f_noise, inoise = noise.read_inoise(folder / f"noise_{band}.txt")
        runs[corner] = (network, f_noise, noise.nf_db(inoise))
    return runs


def read_function_run(folder):
    data = tone.read_wrdata(Path(folder) / "function.txt")
    missing = [name for name in ("supply_ma", "out_lb", "out_hb") if name not in data]
    if missing:
        raise ReaderError(f"{folder}/function.txt: no column {', '.join(missing)}")
    return data


def envelope(t, v, step=ENVELOPE):
    """Lowest and highest value in each step of time, at the step's centre."""
    edges = np.arange(t[0], t[-1] + step, step)
    starts = np.searchsorted(t, edges[:-1])
    filled = np.flatnonzero(np.diff(np.append(starts, len(t))) > 0)
    starts = starts[filled]
    return edges[filled] + step / 2, np.minimum.reduceat(v, starts), np.maximum.reduceat(v, starts)


# ---- S-parameters and NF over the corners ---------------------------------------
def plot_corners(spec, band, out, corners=None):
    corners = corners or read_corners()
    runs = read_sp_runs(spec, band, corners)
    f_low, f_high = (edge / 1e9 for edge in BANDS[band]["edges"])
    figure, (gain, match, nf) = plt.subplots(3, 1, figsize=SIZE)

    for (corner, conditions), colour in zip(corners.items(), COLOURS):
        network, f_noise, nf_curve = runs[corner]
        ghz = network.f / 1e9
        shown = (ghz >= SP_RANGE[0]) & (ghz <= SP_RANGE[1])
        style = {"color": colour, "linewidth": 1.0, "label": f"{corner} ({conditions})"}
        gain.plot(ghz[shown], sparams.db(network.s[shown, 1, 0]), **style)
        match.plot(ghz[shown], sparams.db(network.s[shown, 0, 0]), **style)
        nf.plot(f_noise / 1e9, nf_curve, **style)

    # band edges
    match.axvspan(f_low, f_high, color="tab:gray", alpha=0.15, linewidth=0)
    for edge in (f_low, f_high):
        match.axvline(edge, color="tab:gray", linewidth=0.8, linestyle="--")
    match.text(f_low, 0.9, f" {band.upper()} band {f_low:g} to {f_high:g} GHz",
               transform=match.get_xaxis_transform(), fontsize=8, color="dimgray")
    nf.axvspan(f_low, f_high, color="tab:gray", alpha=0.15, linewidth=0)

    gain.set_ylabel("S21 (dB)")
    match.set_ylabel("S11 (dB)")
    match.set_ylim(top=0)
    nf.set_ylabel("NF (dB)")
    for axis, span in ((gain, SP_RANGE), (match, SP_RANGE), (nf, NF_RANGE)):
        axis.set_xlim(*span)
        axis.grid(True, linewidth=0.5, alpha=0.6)
        axis.tick_params(labelsize=8)
    nf.set_xlabel("Frequency (GHz)")
    gain.legend(fontsize=8, loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=4,
                frameon=False)

    figure.suptitle(f"{MODES[band]} (sp_{band}), S21, S11 and NF at each corner\n{SOURCE}",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


# ---- start-up and band change ----------------------------------------------------
def plot_startup(folder, corner, out):
    data = read_function_run(folder)
    ns = data["time"] * 1e9
    figure, (supply, out_lb, out_hb) = plt.subplots(3, 1, figsize=SIZE, sharex=True)

    supply.plot(ns, data["supply_ma"], color="black", linewidth=0.6)
    supply.set_ylabel("Supply current (mA)")
    for axis, band in ((out_lb, "lb"), (out_hb, "hb")):
        centre, low, high = envelope(data["time"], data[f"out_{band}"])
        axis.fill_between(centre * 1e9, low * 1e3, high * 1e3, color="tab:blue", alpha=0.7,
                          linewidth=0)
        axis.set_ylabel(f"out_{band} (mV)")

    # ramp end, band change and measurement windows
    for axis in (supply, out_lb, out_hb):
        axis.axvline(RAMP_END * 1e9, color="tab:red", linewidth=0.8, linestyle="--")
        axis.axvline(BAND_CHANGE * 1e9, color="tab:purple", linewidth=0.8, linestyle="--")
        for t0, t1, _ in WINDOWS.values():
            axis.axvspan(t0 * 1e9, t1 * 1e9, color="tab:gray", alpha=0.2, linewidth=0,
                         zorder=0)
        axis.grid(True, linewidth=0.5, alpha=0.6)
        axis.tick_params(labelsize=8)
    # window labels end at the window, as the LB window closes at the band change
    labels = [(RAMP_END, " supply ramp ends", "tab:red", "left"),
              (BAND_CHANGE, " band change", "tab:purple", "left")]
    labels += [(t0, f"{band.upper()} window ", "dimgray", "right")
               for band, (t0, _, _) in WINDOWS.items()]
    for time, text, colour, align in labels:
        supply.text(time * 1e9, 0.04, text, transform=supply.get_xaxis_transform(),
                    fontsize=8, color=colour, horizontalalignment=align)

    out_hb.set_xlabel("Time (ns)")
    out_hb.set_xlim(0, ns[-1])
    figure.suptitle(f"Start-up and band change (function), {corner} corner, "
                    f"{WINDOWS['lb'][2] / 1e9:g} GHz then {WINDOWS['hb'][2] / 1e9:g} GHz tone, "
                    f"outputs as envelopes\n{SOURCE}", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


# ---- gain states -------------------------------------------------------------------
def plot_steps(folder, band, corner, out):
    """S21 magnitude and phase of the nine gain states of one steps run."""
    states = [sparams.check_forward(sparams.read_touchstone(folder / f"steps_{band}_{n}.s2p"))
              for n in range(9)]
    centre = BANDS[band]["own"] / 1e9
    f_low, f_high = (edge / 1e9 for edge in BANDS[band]["edges"])
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=SIZE)
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.9, len(states)))

    reference = None
    for n, (network, colour) in enumerate(zip(states, colours)):
        ghz = network.f / 1e9
        shown = (ghz >= SP_RANGE[0]) & (ghz <= SP_RANGE[1])
        s21 = network.s[shown, 1, 0]
        if reference is None:
            reference = s21
        # phase of each state against state 0, so the spread reads directly
        relative = np.degrees(np.angle(s21 / reference))
        style = {"color": colour, "linewidth": 1.0, "label": f"state {n}"}
        magnitude.plot(ghz[shown], sparams.db(s21), **style)
        phase.plot(ghz[shown], relative, **style)

    for axis in (magnitude, phase):
        axis.axvspan(f_low, f_high, color="tab:gray", alpha=0.15, linewidth=0)
        axis.axvline(centre, color="tab:gray", linewidth=0.8, linestyle="--")
        axis.set_xlim(*SP_RANGE)
        axis.grid(True, linewidth=0.5, alpha=0.6)
        axis.tick_params(labelsize=8)
    magnitude.set_ylabel("S21 (dB)")
    phase.set_ylabel("S21 phase against state 0 (deg)")
    phase.set_ylim(-10, 10)
    phase.set_xlabel("Frequency (GHz)")
    magnitude.legend(fontsize=8, loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=5,
                     frameon=False)
    figure.suptitle(f"{MODES[band]} (steps_{band}), S21 in gain states 0 to 8, {corner} corner\n"
                    f"{SOURCE}", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


# ---- command line ------------------------------------------------------------------
USAGE = """usage: python3 -m benches.datasheet corners SPEC_DIR lb|hb OUT.png
       python3 -m benches.datasheet startup RUN_DIR CORNER OUT.png
       python3 -m benches.datasheet steps RUN_DIR lb|hb CORNER OUT.png"""


def main(argv):
    try:
        if len(argv) == 5 and argv[1] == "corners" and argv[3] in MODES:
            plot_corners(Path(argv[2]), argv[3], argv[4])
        elif len(argv) == 5 and argv[1] == "startup":
            plot_startup(Path(argv[2]), argv[3], argv[4])
        elif len(argv) == 6 and argv[1] == "steps" and argv[3] in MODES:
            plot_steps(Path(argv[2]), argv[3], argv[4], argv[5])
        else:
            sys.exit(USAGE)
    except ReaderError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main(sys.argv)
