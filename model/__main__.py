# =============================================================================
# __main__.py  Model of the LNA against its transistors
# =============================================================================
import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import cascade, decks, network, stages, steering
from model.blocks import ModelError, read_columns
from rf import noise
from rf.sparams import ReaderError

Z0 = 50.0


# ---- simulation -------------------------------------------------------------
def run_deck(folder, name, text):
    (folder / name).write_text(text)
    run = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                         timeout=1800)
    (folder / f"{Path(name).stem}.log").write_text(run.stdout + run.stderr)
    errors = [line for line in (run.stdout + run.stderr).splitlines() if line.startswith("Error")]
    if run.returncode != 0 or errors:
        raise ModelError(f"{name} failed in ngspice: {(errors or ['exit %d' % run.returncode])[0]}")


def prepare(folder):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")


# ---- block results ----------------------------------------------------------
def port_admittance(folder, band):
    """Frequencies and the Y of the block ports, one column per driven port."""
    names = [f"{port}_{part}" for port in decks.PORTS for part in ("re", "im")]
    columns = []
    for port in decks.PORTS:
        f, data = read_columns(folder / f"drive_{band}_{port}.txt", names)
        columns.append(np.stack([data[f"{p}_re"] + 1j * data[f"{p}_im"] for p in decks.PORTS], axis=-1))
    return f, np.stack(columns, axis=-1)


def whole_s21(folder, band):
    f, data = read_columns(folder / f"whole_{band}.txt", ["s21_re", "s21_im"])
    return f, data["s21_re"] + 1j * data["s21_im"]


# ---- model ------------------------------------------------------------------
def coil_admittance(f, band, y_cold):
    """Coupled coils with the secondary's cold end returned through its bypass."""
    coils = decks.coil_values(band)
    rp = network.coil_resistance(coils["lp"], coils["fc"])
    rs = network.coil_resistance(coils["ls"], coils["fc"])
    z = network.coil_impedance(f, coils["lp"], coils["ls"], coils["k"], rp, rs)
    z[:, 1, 1] += 1 / y_cold
    return np.linalg.inv(z)


def model_s21(f, y_ports, y_coils):
    """S21 from the front stage, the coupled coils and the cascode stage, node by node.

    Nodes are rfin, the primary, the secondary and rfout. The front stage joins
    rfin and the primary, the coils the primary and the secondary, and the
    cascode stage the primary (Cp), the secondary and rfout.
    """
    front = y_ports[:, :2, :2]
    back = y_ports[:, 2:5, 2:5]
    y = np.zeros((len(f), 4, 4), dtype=complex)
    y[:, :2, :2] += front
    y[:, 1:3, 1:3] += y_coils
    y[:, 1:, 1:] += back
    y[:, 0, 0] += 1 / Z0
    y[:, 3, 3] += 1 / Z0
    current = np.zeros((len(f), 4), dtype=complex)
    current[:, 0] = 1 / Z0
    voltage = np.linalg.solve(y, current[..., None])[..., 0]
    return 2 * voltage[:, 3]


def node_capacitances(f0, y_ports):
    """Hot-end capacitances and Cp of the network, read from the stage admittances."""
    w = 2 * np.pi * f0
    cp = -y_ports[2, 3].imag / w
    c1 = (y_ports[1, 1].imag + y_ports[2, 2].imag) / w - cp
    c2 = y_ports[3, 3].imag / w - cp
    return c1, c2, cp


def stage_intercepts(folder, band):
    """Input IIP3 (dBm) of each stage and of the chain, from quasi-static transfer curves.

    Each stage's collector current is swept against its input voltage at DC,
    and the cubic fit, closed around the emitter coil's reactance at the band
    centre, gives the intercept amplitude at the stage input. It is referred
    to the source by the node's voltage per volt of EMF. The output's voltage
    swing, which sets the transient P1dB, is not in these curves.
    """
    _, transfer = read_columns(folder / f"transfer_{band}.txt",
                               ["base_re", "base_im", "secondary_re", "secondary_im"])
    gain = {"front": abs(transfer["base_re"][0] + 1j * transfer["base_im"][0]),
            "cascode": abs(transfer["secondary_re"][0] + 1j * transfer["secondary_im"][0])}
    w = 2 * np.pi * decks.BANDS[band]["center"]
    reactance = {"front": 1j * w * decks.coil_inductance("xle1"),
                 "cascode": 1j * w * decks.coil_inductance(f"xle4_{band}")}
    intercepts = {}
    for stage in ("front", "cascode"):
        v, data = read_columns(folder / f"sweep_{band}_{stage}.txt", ["ic"])
        amplitude = stages.intercept_amplitude(v, data["ic"], decks.STEP / 2, reactance[stage])
        emf = amplitude / gain[stage]
        intercepts[stage] = float(cascade.watt_to_dbm(emf ** 2 / (8 * Z0)))
    chain = cascade.cascade_iip3([(cascade.dbm_to_watt(intercepts[stage]), 1.0)
                                  for stage in ("front", "cascode")])
    return {f"iip3_front_{band}_dbm": intercepts["front"],
            f"iip3_cascode_{band}_dbm": intercepts["cascode"],
            f"iip3_{band}_dbm": float(cascade.watt_to_dbm(chain))}


def noise_figures(folder, band, header, netlist, y0):
    """Friis over the front stage and the coils with the cascode, against the transistors.

    The cascade splits at the split device's collector. The front stage (ladder,
    Q1, split pair) ends in a short there, and everything beyond it (the coils,
    Rpri, Cpri, Cp and the cascode) is the second stage, whose noise is an input
    current at the primary with the front stage's output admittance beside it.
    """
    f0 = decks.BANDS[band]["center"]
    front = y0[None, :2, :2]
    output = cascade.port_output_admittance(front, Z0)[0]
    transfer = cascade.short_circuit_transfer(front, Z0)[0]
    run_deck(folder, f"noise_front_{band}.sp", decks.noise_front_deck(band, header, netlist))
    run_deck(folder, f"noise_back_{band}.sp", decks.noise_back_deck(band, header, netlist, output))
    try:
        front_nf = noise.nf_at(folder / f"noise_front_{band}.txt", f0)
        back_current = noise.density_at(folder / f"noise_back_{band}.txt", f0)
        whole = noise.nf_at(folder / f"noise_whole_{band}.txt", f0)
    except ReaderError as error:
        raise ModelError(str(error)) from None
    factor = cascade.junction_noise_factor(cascade.db_to_ratio(front_nf), back_current, transfer, Z0)
    total = float(cascade.ratio_to_db(factor))
    return {f"nf_front_{band}_db": front_nf,
            f"noise_current_cascode_{band}_pa": back_current * 1e12,
            f"transfer_front_{band}_ms": 1e3 * abs(transfer),
            f"nf_model_{band}_db": total, f"nf_transistor_{band}_db": whole,
            f"nf_error_{band}_db": abs(total - whole)}


def band_figures(folder, band, f, y):
    f_whole, s21_whole = whole_s21(folder, band)
    if not np.allclose(f, f_whole):
        raise ModelError(f"block and whole-circuit sweeps differ in {band} mode")
    s21_model = model_s21(f, y, coil_admittance(f, band, y[:, 5, 5]))
    f0 = decks.BANDS[band]["center"]
    at = int(np.argmin(np.abs(f - f0)))
    if abs(f[at] - f0) > 1e6:
        raise ModelError(f"the sweep does not hold {f0 / 1e9:g} GHz")

    # stage equivalents at the band centre
    y0 = y[at]
    leak = np.max(np.abs(y0[:2, 2:5])) / np.abs(y0[1, 0])
    coils = decks.coil_values(band)
    c1, c2, cp = node_capacitances(f0, y0)
    poles = network.natural_frequencies(coils["lp"], coils["ls"], coils["k"], c1, c2, cp)
    zero = network.zero_frequency(coils["lp"], coils["ls"], coils["k"], cp)
    values = {
        f"gain_model_{band}_db": 20 * np.log10(abs(s21_model[at])),
        f"gain_transistor_{band}_db": 20 * np.log10(abs(s21_whole[at])),
        f"gm_front_{band}_ms": 1e3 * abs(y0[1, 0]),
        f"gm_cascode_{band}_ms": 1e3 * abs(y0[4, 3]),
        f"stage_leak_{band}_db": 20 * np.log10(max(leak, 1e-12)),
        f"c_primary_{band}_ff": c1 * 1e15,
        f"c_secondary_{band}_ff": c2 * 1e15,
        f"cp_{band}_ff": cp * 1e15,
    }
    values[f"gain_error_{band}_db"] = abs(values[f"gain_model_{band}_db"]
                                          - values[f"gain_transistor_{band}_db"])
    labels = [pole.mode for pole in poles]
    if sorted(labels) != ["even", "odd"]:
        labels = ["low", "high"]
    for label, pole in zip(labels, poles):
        values[f"pole_{label}_{band}_ghz"] = pole.frequency / 1e9
    if zero is not None:
        values[f"zero_{band}_ghz"] = zero / 1e9
        shunts = {"c1": c1, "c2": c2,
                  "rp": network.coil_resistance(coils["lp"], coils["fc"]),
                  "rs": network.coil_resistance(coils["ls"], coils["fc"])}
        passband = (0.85 * f0, 1.15 * f0)
        values[f"notch_{band}_db"] = network.notch_depth_db(*passband, coils["lp"], coils["ls"],
                                                            coils["k"], cp, **shunts)
    table = np.column_stack([f, 20 * np.log10(np.abs(s21_model)), 20 * np.log10(np.abs(s21_whole))])
    np.savetxt(folder / f"model_{band}.txt", table, header="frequency model_db transistor_db")
    return values, s21_model


def state_figures(folder, band, f, s21_model, nf_model_db, header):
    """Gain and NF of each gain state from the steering equation, against the transistors.

    The unit table and the cascode's passives come from the schematic netlist.
    Q4's emitter current stands for the array's collector current, which is
    lower by the array's alpha, a few per cent at the band centre.
    """
    f0 = decks.BANDS[band]["center"]
    at = int(np.argmin(np.abs(f - f0)))
    schematic = decks.ROOT / "build" / "netlists" / f"cascode_{band}.spice"
    if not schematic.is_file():
        raise ModelError(f"{schematic} is missing; run make netlists")
    text = schematic.read_text()
    units = steering.read_units(text, band)
    passives = steering.read_passives(text, band)
    lo, fc = decks.coil(f"xlo_{band}")
    lo_resistance = network.coil_resistance(lo, fc)
    coupling = steering.dump_coupling(f, passives, lo, lo_resistance)

    _, transfer = read_columns(folder / f"transfer_{band}.txt",
                               ["emitter_re", "emitter_im", "collector_re", "collector_im"])
    collector = transfer["emitter_re"][0] + 1j * transfer["emitter_im"][0]
    collector_impedance = -(transfer["collector_re"][0] + 1j * transfer["collector_im"][0]) / collector
    _, rest = read_columns(folder / f"states_op_{band}_0.txt", "emitter_ma")
    current = rest["emitter_ma"][0] / 1e3
    try:
        temperature = 273.15 + float(os.environ["SIGNOFF_TEMP"])
    except KeyError:
        raise ModelError("SIGNOFF_TEMP is not set; run the model through signoff") from None

    # base loading of the output-side units
    on_area = sum(unit.area for unit in units if steering.conducts(unit, 0))
    run_deck(folder, f"unit_{band}.sp", decks.unit_deck(band, header, current / on_area))
    _, unit = read_columns(folder / f"unit_{band}.txt", "cbc_ff")
    cbc = unit["cbc_ff"][0] * 1e-15
    bypass = steering.read_bypass(text, band)
    loading = steering.base_loading(current, temperature, cbc, bypass, collector_impedance)
    load = steering.output_noise(f0, passives, lo, lo_resistance, temperature)
    factor = cascade.db_to_ratio(nf_model_db)

    values = {f"array_current_{band}_ma": current * 1e3,
              f"dump_coupling_{band}_db": 20 * np.log10(abs(coupling[at])),
              f"unit_cbc_{band}_ff": cbc * 1e15,
              f"collector_impedance_{band}_ohm": abs(collector_impedance),
              f"base_loading_{band}": abs(loading)}
    gain_errors, nf_errors = [], []
    for state in steering.STATES:
        fraction = steering.output_fraction(units, state)
        model = s21_model * steering.state_transfer(fraction, coupling, loading)
        f_state, data = read_columns(folder / f"states_{band}_{state}.txt", ["s21_re", "s21_im"])
        if not np.allclose(f, f_state):
            raise ModelError(f"state {state}: the sweep differs from the block sweep")
        whole = data["s21_re"] + 1j * data["s21_im"]
        gain_model = 20 * np.log10(abs(model[at]))
        gain_transistor = 20 * np.log10(abs(whole[at]))
        nf_model = float(cascade.ratio_to_db(
            steering.state_noise_factor(factor, fraction, current, collector, load)))
        try:
            nf_transistor = noise.nf_at(folder / f"states_noise_{band}_{state}.txt", f0)
        except ReaderError as error:
            raise ModelError(str(error)) from None
        gain_errors.append(abs(gain_model - gain_transistor))
        nf_errors.append(abs(nf_model - nf_transistor))
        values.update({f"output_fraction_{band}_s{state}": fraction,
                       f"gain_model_{band}_s{state}_db": gain_model,
                       f"gain_transistor_{band}_s{state}_db": gain_transistor,
                       f"nf_model_{band}_s{state}_db": nf_model,
                       f"nf_transistor_{band}_s{state}_db": nf_transistor})
        table = np.column_stack([f, 20 * np.log10(np.abs(model)), 20 * np.log10(np.abs(whole))])
        np.savetxt(folder / f"model_{band}_s{state}.txt", table, header="frequency model_db transistor_db")
    values[f"state_gain_error_{band}_db"] = max(gain_errors)
    values[f"state_nf_error_{band}_db"] = max(nf_errors)
    return values


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("--band", choices=["lb", "hb"], action="append")
    arguments = parser.parse_args()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        sys.exit(f"error: {error.args[0]} is not set; run the model through signoff")
    try:
        prepare(folder)
        values = {}
        for band in arguments.band or ["lb", "hb"]:
            run_deck(folder, f"blocks_{band}.sp", decks.block_deck(band, header, netlist))
            run_deck(folder, f"whole_{band}.sp", decks.whole_deck(band, header, netlist))
            run_deck(folder, f"transfer_{band}.sp", decks.transfer_deck(band, header, netlist))
            run_deck(folder, f"states_{band}.sp", decks.states_deck(band, header, netlist))
            f, y = port_admittance(folder, band)
            at = int(np.argmin(np.abs(f - decks.BANDS[band]["center"])))
            figures, s21_model = band_figures(folder, band, f, y)
            values.update(figures)
            values.update(stage_intercepts(folder, band))
            values.update(noise_figures(folder, band, header, netlist, y[at]))
            values.update(state_figures(folder, band, f, s21_model, values[f"nf_model_{band}_db"], header))
    except (ModelError, decks.DeckError) as error:
        sys.exit(f"error: {error}")

    # errors against the transistors first
    errors = {name: value for name, value in values.items() if "_error_" in name}
    for name, value in {**errors, **values}.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
