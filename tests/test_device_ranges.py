# =============================================================================
# test_device_ranges.py  Kit device sizes in the schematic netlists
# =============================================================================
import json
import os
import re
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
NETLISTS = ROOT / "build" / "netlists"


class NetlistError(Exception):
    pass


# ---- kit data -----------------------------------------------------------------
def kit_tech():
    if "PDK_ROOT" not in os.environ:
        raise NetlistError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech"


def tech_params(path):
    if not path.is_file():
        raise NetlistError(f"{path}: no such tech file")
    return json.loads(path.read_text())["techParams"]


@pytest.fixture(scope="module")
def tech():
    return tech_params(kit_tech() / "klayout/python/sg13g2_pycell_lib/sg13g2_tech.json")


# Every limit below is a key of the PCells' tech data. The MOS width is taken
# per finger (w/ng), as the kit's own xschem DRC does, and the MIM capacitance
# is computed as the cmim PCell does from w and l.
RANGES = {
    "rppd":         [("w", "rppd_minW", "rppd_maxW"),
                     ("l", "rppd_minL", "rppd_maxL"),
                     ("b", "rppd_minB", "rppd_maxB")],
    "cap_cmim":     [("w", "cmim_minLW", "cmim_maxLW"),
                     ("l", "cmim_minLW", "cmim_maxLW"),
                     ("c", "cmim_minC", "cmim_maxC")],
    "npn13g2":      [("nx", "npn13G2_minNX", "npn13G2_maxNX"),
                     ("ny", "npn13G2_minNY", "npn13G2_maxNY")],
    "sg13_lv_nmos": [("w/ng", "nmos_minW", "nmos_maxW"),
                     ("l", "nmos_minL", "nmos_maxL"),
                     ("ng", None, "nmos_maxNG")],
    "sg13_lv_pmos": [("w/ng", "pmos_minW", "pmos_maxW"),
                     ("l", "pmos_minL", "pmos_maxL"),
                     ("ng", None, "pmos_maxNG")],
}
REQUIRED = {"rppd": ("w", "l"), "cap_cmim": ("w", "l"), "npn13g2": ("nx",),
            "sg13_lv_nmos": ("w", "l"), "sg13_lv_pmos": ("w", "l")}

# defaults of the kit's model subcircuits
DEFAULTS = {"m": 1, "b": 0, "ny": 1, "ng": 1}
WHOLE = ("m", "b", "nx", "ny", "ng")
UNITS = {"w": (1e-6, "um"), "l": (1e-6, "um"), "w/ng": (1e-6, "um"), "c": (1e-12, "pF")}


# ---- values and lines ---------------------------------------------------------
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?",
                    re.IGNORECASE)


def si_value(text):
    match = NUMBER.fullmatch(str(text).strip())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def logical_lines(text, source):
    """Lines with their '+' continuations joined, each with its first line's number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if not raw.strip() or raw.startswith("*"):
            continue
        if raw.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation with no line before it")
            lines[-1][1] += " " + raw[1:]
        else:
            lines.append([number, raw])
    return lines


@dataclass
class Instance:
    source: str
    name: str
    device: str
    params: dict


def instances(text, source):
    """Every instance of a kit device in a netlist."""
    found = []
    for number, line in logical_lines(text, source):
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        if tokens[0].startswith("."):
            continue
        words = [token.lower() for token in tokens[1:] if "=" not in token]
        if not RANGES.keys() & set(words):
            continue

        where = f"{source}:{number} {tokens[0]}"
        if tokens[0][0] not in "xX":
            raise NetlistError(f"{where}: a kit device outside a subcircuit instance")
        first = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
        device = tokens[first - 1].lower()
        if device not in RANGES or any("=" not in token for token in tokens[first:]):
            raise NetlistError(f"{where}: cannot read the line")

        params = {}
        for token in tokens[first:]:
            key, _, value = token.partition("=")
            if not key or key.lower() in params:
                raise NetlistError(f"{where}: cannot read '{token}'")
            try:
                params[key.lower()] = si_value(value)
            except NetlistError as error:
                raise NetlistError(f"{where}: {error}") from None
        for key in REQUIRED[device]:
            if key not in params:
                raise NetlistError(f"{where}: {device} has no {key}")
        found.append(Instance(source, tokens[0], device, {**DEFAULTS, **params}))
    return found


# ---- sizes and limits -----------------------------------------------------------
def mim_capacitance(w, l, tech):
    """Capacitance of a cap_cmim as the cmim PCell computes it (CbCapCalc)."""
    area = si_value(tech["cmim_caspec"])
    edge = si_value(tech["cmim_cpspec"])
    bias = si_value(tech["cmim_lwd"])
    return (l + bias) * (w + bias) * area + 2 * (l + w + 2 * bias) * edge


def sizes(instance, tech):
    values = dict(instance.params)
    if instance.device == "cap_cmim":
        values["c"] = mim_capacitance(values["w"], values["l"], tech)
    if instance.device.startswith("sg13_lv_"):
        values["w/ng"] = values["w"] / values["ng"] if values["ng"] >= 1 else 0.0
    return values


def shown(quantity, value):
    scale, unit = UNITS.get(quantity, (1, ""))
    return f"{value / scale:.4g} {unit}".strip()


def violations(instance, tech):
    """Every way in which an instance leaves the kit's drawn range."""
    found = []
    values = sizes(instance, tech)
    label = f"{instance.source} {instance.name} ({instance.device})"
    if values["m"] != 1:
        found.append(f"{label}: m = {values['m']:g}, a kit device is drawn once an instance")
    for key in WHOLE:
        if key in values and values[key] != round(values[key]):
            found.append(f"{label}: {key} = {values[key]:g} is not a whole number")

    for quantity, low_key, high_key in RANGES[instance.device]:
        value = values[quantity]
        low = si_value(tech[low_key]) if low_key else 1
        high = si_value(tech[high_key])
        # tolerance for decimal values read as floats
        if value < low * (1 - 1e-9):
            found.append(f"{label}: {quantity} = {shown(quantity, value)} is below "
                         f"{low_key or 'one'} ({shown(quantity, low)})")
        if value > high * (1 + 1e-9):
            found.append(f"{label}: {quantity} = {shown(quantity, value)} is above "
                         f"{high_key} ({shown(quantity, high)})")
    return found


def check_folder(folder, tech):
    """Device count and every violation over the netlists of a folder."""
    files = sorted(folder.glob("*.spice"))
    if not files:
        raise NetlistError(f"{folder}: no netlist (make netlists writes them)")
    count, found = 0, []
    for path in files:
        for instance in instances(path.read_text(), path.name):
            count += 1
            found += violations(instance, tech)
    if count == 0:
        raise NetlistError(f"{folder}: no kit device in any netlist")
    return count, found


# ---- the schematics' netlists ------------------------------------------------------
def test_schematic_netlists_within_kit_ranges(tech):
    count, found = check_folder(NETLISTS, tech)
    assert not found, f"{len(found)} of {count} kit devices out of range:\n" + "\n".join(found)


# ---- values and lines ----------------------------------------------------------------
@pytest.mark.parametrize("text, value", [
    ("2u", 2e-6), ("0.475e-6", 0.475e-6), ("640.00n", 640e-9), ("1m", 1e-3),
    ("1meg", 1e6), ("8p", 8e-12), ("7", 7.0), (".5U", 0.5e-6),
])
def test_si_values(text, value):
    assert si_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["0.5q", "", "1e", "u", "{w}", "2*l"])
def test_unreadable_value_fails(text):
    with pytest.raises(NetlistError, match="not a number"):
        si_value(text)


def test_mim_capacitance(tech):
    # (134.01 um)^2 at 1.5 fF/um^2 plus 536.04 um at 0.04 fF/um
    assert mim_capacitance(134e-6, 134e-6, tech) == pytest.approx(26.9596e-12, rel=1e-4)
    assert mim_capacitance(7e-6, 7e-6, tech) == pytest.approx(74.832e-15, rel=1e-4)


def test_mim_coefficients_agree_with_the_model(tech):
    models = kit_tech() / "ngspice" / "models"
    corner = (models / "cornerCAP.lib").read_text()
    typical = re.search(r"\.LIB cap_typ\n(.*?)\.ENDL", corner, re.DOTALL)[1]
    area = re.search(r"cap_carea\s*=\s*(\S+)", typical)[1]
    core = re.search(r"\.model cmim_core C \(([^)]*)\)", (models / "capacitors_mod.lib").read_text())
    edge = re.search(r"CJSW=(\S+)", core[1])[1]

    # the model takes w and l in um
    assert si_value(area) == pytest.approx(si_value(tech["cmim_caspec"]) * 1e-12, rel=1e-9)
    assert si_value(edge) == pytest.approx(si_value(tech["cmim_cpspec"]) * 1e-6, rel=1e-9)


# ---- known cases -----------------------------------------------------------------------
def case(name):
    return instances((CASES / name).read_text(), name)


def test_devices_in_range_pass(tech):
    found = case("devices_in_range.spice")
    assert [instance.name for instance in found] == [
        "XRmin", "XRbent", "XCmin", "XCmax", "XQ1", "XQo[12]", "XMN", "XMP[3]", "XMPL"]
    assert [message for instance in found for message in violations(instance, tech)] == []


def test_continued_and_spaced_lines_read(tech):
    found = {instance.name: instance for instance in case("devices_in_range.spice")}
    assert found["XCmax"].params["l"] == pytest.approx(72.9e-6)
    assert sizes(found["XCmax"], tech)["c"] == pytest.approx(7.986e-12, rel=1e-3)
    assert found["XMPL"].params["l"] == pytest.approx(10e-6)
    assert found["XRbent"].params["b"] == 3


@pytest.mark.parametrize("name, expected", [
    ("XRfin", "l = 0.475 um is below rppd_minL (0.5 um)"),
    ("XRthin", "w = 0.4 um is below rppd_minW (0.5 um)"),
    ("XCdamp", "c = 26.96 pF is above cmim_maxC (8 pF)"),
    ("XCsmall", "w = 1.1 um is below cmim_minLW (1.14 um)"),
    ("XCtwo", "m = 2"),
    ("XQbig", "nx = 11 is above npn13G2_maxNX (10)"),
    ("XQo[0]", "nx = 0 is below npn13G2_minNX (1)"),
    ("XMwide", "w/ng = 32 um is above pmos_maxW (10 um)"),
    ("XMshort", "l = 0.1 um is below nmos_minL (0.13 um)"),
])
def test_devices_out_of_range_named(tech, name, expected):
    found = {instance.name: violations(instance, tech)
             for instance in case("devices_out_of_range.spice")}
    assert len(found[name]) == 1
    assert found[name][0].startswith(f"devices_out_of_range.spice {name} (")
    assert expected in found[name][0]
    assert found["XRok"] == []


@pytest.mark.parametrize("name, message", [
    ("devices_garbled.spice", ":6 XRbad: '0.5q' is not a number"),
    ("devices_no_length.spice", ":5 XCbad: cap_cmim has no l"),
])
def test_unreadable_device_fails(name, message):
    with pytest.raises(NetlistError, match=re.escape(name + message)):
        case(name)


def test_standard_cells_hold_no_device():
    assert case("standard_cells.spice") == []


# ---- folders -------------------------------------------------------------------------------
def test_folder_faults_counted(tmp_path, tech):
    for name in ("devices_out_of_range.spice", "devices_in_range.spice", "standard_cells.spice"):
        (tmp_path / name).write_text((CASES / name).read_text())
    count, found = check_folder(tmp_path, tech)
    assert count == 19
    assert len(found) == 9


@pytest.mark.parametrize("names, message", [
    ([], "no netlist"),
    (["standard_cells.spice"], "no kit device"),
    (["devices_in_range.spice", "devices_garbled.spice"], "not a number"),
])
def test_folder_that_cannot_be_checked_fails(tmp_path, tech, names, message):
    for name in names:
        (tmp_path / name).write_text((CASES / name).read_text())
    with pytest.raises(NetlistError, match=message):
        check_folder(tmp_path, tech)
