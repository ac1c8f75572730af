# =============================================================================
# gates.py  Decoder mapped to the kit's standard cells
# =============================================================================
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

TOP = "gain_control"
SUPPLIES = ("vcc", "vss")


class GatesError(Exception):
    pass


def kit_cells():
    try:
        root = Path(os.environ["PDK_ROOT"])
    except KeyError:
        raise GatesError("PDK_ROOT is not set") from None
    return root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


# ---- synthesis --------------------------------------------------------------
# Area mapping (amap) gives the fewest transistors of the abc scripts tried:
# the default delay-driven mapping needs about 50% more.
def yosys_script(rtl, verilog, netlist_json):
    liberty = kit_cells() / "lib" / "sg13g2_stdcell_typ_1p50V_25C.lib"
    return "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {rtl}",
        f"synth -top {TOP} -flatten",
        f"abc -liberty {liberty} -script +strash;amap;topo",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean -purge",
        "insbuf -buf sg13g2_buf_1 A X",
        "check -assert",
        f"write_verilog -noattr {verilog}",
        f"write_json {netlist_json}",
        "",
    ])


def synthesize(rtl, verilog, netlist_json):
    script = Path(verilog).with_suffix(".ys")
    script.write_text(yosys_script(rtl, verilog, netlist_json))
    run = subprocess.run(["yosys", "-q", "-l", str(script.with_suffix(".yosys.log")), str(script)],
                         capture_output=True, text=True, env={**os.environ, "TMPDIR": "/tmp"})
    if run.returncode != 0:
        raise GatesError(f"yosys failed: {(run.stderr or run.stdout).strip()[-400:]}")
    for path in (verilog, netlist_json):
        if not Path(path).is_file() or Path(path).stat().st_size == 0:
            raise GatesError(f"yosys wrote no {path}")


# ---- kit subcircuits --------------------------------------------------------
def read_kit(path):
    """Pin order and MOS count of every .subckt in the kit's SPICE netlist."""
    cells = {}
    name = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = {"pins": words[2:], "mos": 0}
        elif keyword == ".ends":
            name = None
        elif name and keyword.startswith(("x", "m")) and re.search(r"\bsg13_(lv|hv)_[np]mos\b", line):
            cells[name]["mos"] += 1
    if not cells:
        raise GatesError(f"{path} holds no .subckt")
    return cells


# ---- SPICE netlist ----------------------------------------------------------
def port_names(module):
    """Flat name of every port bit in declaration order, and the bit of each."""
    names = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            names.append((port if len(bits) == 1 else f"{port}{index}", bit))
    return names


def to_spice(netlist, kit, title):
    modules = netlist.get("modules", {})
    if TOP not in modules:
        raise GatesError(f"netlist holds no module {TOP}")
    module = modules[TOP]

    nets = {}
    pins = []
    for name, bit in port_names(module):
        if not isinstance(bit, int):
            raise GatesError(f"port {name} is tied to the constant {bit}")
        if bit in nets:
            raise GatesError(f"ports {nets[bit]} and {name} share one net")
        nets[bit] = name
        pins.append(name)

    lines = []
    mos = 0
    for index, (instance, cell) in enumerate(module["cells"].items(), start=1):
        kind = cell["type"]
        if kind not in kit:
            raise GatesError(f"cell {kind} ({instance}) is not in the kit's SPICE netlist")
        order = kit[kind]["pins"]
        signals = [pin for pin in order if pin not in ("VDD", "VSS")]
        if sorted(signals) != sorted(cell["connections"]) or len(order) != len(signals) + 2:
            raise GatesError(f"{kind} pins {sorted(cell['connections'])} differ from the kit's {order}")
        connected = []
        for pin in order:
            if pin == "VDD":
                connected.append(SUPPLIES[0])
                continue
            if pin == "VSS":
                connected.append(SUPPLIES[1])
                continue
            bits = cell["connections"][pin]
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise GatesError(f"{kind} ({instance}) pin {pin} is tied to {bits}")
            connected.append(nets.setdefault(bits[0], f"n{bits[0]}"))
        lines.append(f"x{index} {' '.join(connected)} {kind}")
        mos += kit[kind]["mos"]

    cells = len(lines)
    header = [
        f"* {title}",
        "* Generated from the RTL by Yosys and benches/gates.py. Do not edit.",
        f"* {cells} standard cells, {mos} MOS",
        "* Pins, in this order: the ports of the RTL module in declaration order,",
        "* each bus flattened with bit 0 first, then vcc and vss.",
    ]
    body = [f".subckt {TOP}"] + wrap(pins + list(SUPPLIES)) + lines + [f".ends {TOP}"]
    return "\n".join(header + [""] + body) + "\n", cells, mos


def wrap(words, width=8):
    return ["+ " + " ".join(words[start:start + width]) for start in range(0, len(words), width)]


# ---- command line -----------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Map the decoder to standard cells")
    parser.add_argument("rtl")
    parser.add_argument("verilog")
    parser.add_argument("spice")
    args = parser.parse_args()

    netlist_json = Path(args.verilog).with_suffix(".json")
    try:
        synthesize(args.rtl, args.verilog, netlist_json)
        kit = read_kit(kit_cells() / "spice" / "sg13g2_stdcell.spice")
        text, cells, mos = to_spice(json.loads(netlist_json.read_text()), kit,
                                    f"{TOP}.spice  Decoder gates from the kit's standard cells")
    except (GatesError, OSError, json.JSONDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.spice).write_text(text)
    print(f"{args.spice}: {cells} cells, {mos} MOS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
