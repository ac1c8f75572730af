# =============================================================================
# steering.py  Gain states from the steering array's unit table
# =============================================================================
import re
from typing import NamedTuple

import numpy as np

from model.blocks import ModelError
from rf.noise import BOLTZMANN, T0

CHARGE = 1.602176634e-19

# Typical rppd and cap_cmim values of the kit's models: sheet resistance,
# the head resistance of each end (rzspec / w) and the MIM's area capacitance.
RPPD_SHEET = 260.0              # ohm per square
RPPD_HEAD = 35e-6               # ohm m
CMIM_AREA = 1.5e-3              # F / m^2

STATES = range(9)


class Unit(NamedTuple):
    collector: str              # out or dump
    base: str                   # b_f, b_o<g> or b_d<g>
    area: float                 # emitter count, Nx


# ---- netlist ----------------------------------------------------------------
def subcircuit(text, name):
    """Instance lines of one .subckt of a netlist, continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        tokens = raw.split()
        if tokens[:2] == [".subckt", name]:
            inside = True
        elif inside and tokens[:1] == [".ends"]:
            return lines
        elif inside and raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif inside and tokens and not raw.startswith("*"):
            lines.append(raw)
    raise ModelError(f"the netlist has no subcircuit {name}")


SCALES = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def parameter(tokens, key):
    for token in tokens:
        match = re.fullmatch(rf"{key}=([-+0-9.eE]+)([fpnum]?)", token, re.IGNORECASE)
        if match:
            return float(match.group(1)) * SCALES[match.group(2).lower()]
    raise ModelError(f"{tokens[0]} has no {key}=")


def read_units(text, band):
    """Unit devices of a band's steering array: collector net, base net and Nx."""
    units = []
    for line in subcircuit(text, f"steer_{band}"):
        tokens = line.split()
        if tokens[0].upper().startswith("XQ"):
            collector, base = tokens[1], tokens[2]
            if collector not in ("out", "dump"):
                raise ModelError(f"{tokens[0]}: collector on {collector}, not out or dump")
            units.append(Unit(collector, base, parameter(tokens, "Nx")))
    if not units:
        raise ModelError(f"steer_{band} holds no unit device")
    return units


def read_passives(text, band):
    """Resistance (ohm) of each rppd and capacitance (F) of each cap_cmim of a cascode."""
    values = {}
    for line in subcircuit(text, f"cascode_{band}"):
        tokens = line.split()
        model = next((token for token in tokens if token in ("rppd", "cap_cmim")), None)
        if model is None:
            continue
        w, l = parameter(tokens, "w"), parameter(tokens, "l")
        name = tokens[0][1:]
        if model == "rppd":
            values[name] = RPPD_SHEET * l / w + 2 * RPPD_HEAD / w
        else:
            values[name] = CMIM_AREA * w * l
    return values


def read_bypass(text, band):
    """Capacitance (F) of a unit's base bypass, the same MIM for every unit of the array."""
    values = set()
    for line in subcircuit(text, f"steer_{band}"):
        tokens = line.split()
        if "cap_cmim" in tokens:
            values.add(CMIM_AREA * parameter(tokens, "w") * parameter(tokens, "l"))
    if len(values) != 1:
        raise ModelError(f"steer_{band} needs one bypass size, found {len(values)}")
    return values.pop()


# ---- steering ---------------------------------------------------------------
def conducts(unit, state):
    """Group g's output-side bases are on up to state g, its dump-side bases above it."""
    if unit.base == "b_f":
        return True
    match = re.fullmatch(r"b_([od])(\d+)", unit.base)
    if not match:
        raise ModelError(f"unit base {unit.base} is no steering line")
    group = int(match.group(2))
    return (state <= group) == (match.group(1) == "o")


def output_fraction(units, state):
    """Output-side share of the conducting emitter area in one state."""
    on = [unit for unit in units if conducts(unit, state)]
    total = sum(unit.area for unit in on)
    if total == 0:
        raise ModelError(f"no unit conducts in state {state}")
    return sum(unit.area for unit in on if unit.collector == "out") / total


def dump_coupling(f, passives, lo, lo_resistance):
    """Output-node current per unit of dumped current, through the dump feed and Lo.

    The dumped current is drawn from the dump node's MIMs and, through Rdump,
    from Lo's cold end, whose voltage reaches the output node through Lo and
    Rsh. vcc is taken as an AC ground behind Rfo.
    """
    jw = 2j * np.pi * np.asarray(f, dtype=float)
    try:
        dump = 1 / (jw * (passives["Cdump1"] + passives["Cdump2"]))
        share = dump / (dump + passives["Rdump"])
        cold = 1 / (jw * passives["Cdo"] + 1 / passives["Rfo"])
        into_output = 1 / (lo_resistance + jw * lo) + 1 / passives["Rsh"]
    except KeyError as error:
        raise ModelError(f"the cascode has no {error.args[0]}") from None
    return share * cold * into_output


def base_loading(current, temperature, cbc, bypass, collector_impedance):
    """Loop gain of the output swing through the on bases, gm Cbc / (Cbc + Cb) Zc.

    The output swing reaches each conducting output-side base through its Cbc
    and that base's own bypass Cb, and steers part of the emitter node's
    current to the output side against the swing.
    """
    gm = CHARGE * current / (BOLTZMANN * temperature)
    return gm * cbc / (cbc + bypass) * collector_impedance


def state_transfer(fraction, coupling, loading=0.0):
    """Output current in a state over that in state 0.

    G(n) = G(0) + 20 log10 |(f + (1 - f) k) / (1 + f (1 - f) L)|

    The base loading L moves the split only where both sides conduct, so it
    drops out in state 0.
    """
    return (fraction + (1 - fraction) * coupling) / (1 + fraction * (1 - fraction) * loading)


# ---- noise ------------------------------------------------------------------
def output_noise(f, passives, lo, lo_resistance, temperature, load=50.0):
    """Noise current density (A^2/Hz) of the output node's own loads: Rsh, Lo and the port."""
    jw = 2j * np.pi * f
    admittance = 1 / passives["Rsh"] + 1 / (lo_resistance + jw * lo) + 1 / (load + 1 / (jw * passives["Co"]))
    return 4 * BOLTZMANN * temperature * admittance.real


def state_noise_factor(factor, fraction, current, collector_transfer, load_noise, source=50.0):
    """Noise factor of a state from state 0's.

    F(n) = F(0) + [2qI f(1 - f) + i_o^2 (1 - f^2)] / (f^2 4kT0 Rs |H|^2)

    The partition noise 2qI f(1 - f) of the array current I appears at the
    output node beside the steered signal, and the output node's own noise
    i_o^2 rises against a signal that falls as f. H is the collector current
    per volt of source EMF in state 0.
    """
    partition = 2 * CHARGE * current * fraction * (1 - fraction)
    excess = partition + load_noise * (1 - fraction ** 2)
    return factor + excess / (fraction ** 2 * 4 * BOLTZMANN * T0 * source * abs(collector_transfer) ** 2)
