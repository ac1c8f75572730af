# =============================================================================
# logic.py  Decoder testbench on the RTL and its gates
# =============================================================================
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from benches import gates

RTL = Path("rtl/gain_control.sv")
TESTBENCH = Path("rtl/gain_control_tb.sv")
NETLIST = Path("build/netlists/gain_control.spice")
RESULT = re.compile(r"failures = (\d+)")


class LogicError(Exception):
    pass


def read_failures(output):
    """The count from the testbench's one 'failures = N' line."""
    lines = [line.strip() for line in output.splitlines() if line.strip().startswith("failures")]
    if len(lines) != 1:
        raise LogicError(f"{len(lines)} 'failures =' lines in the simulation output, not one")
    match = RESULT.fullmatch(lines[0])
    if not match:
        raise LogicError(f"unreadable result line: {lines[0]!r}")
    return int(match.group(1))


# ---- kit cell models --------------------------------------------------------
# The kit's models hold specify paths of the form 'ifnone (posedge A => ...)',
# which Icarus 13 refuses. Their delays are all zero, so the blocks are dropped
# from a copy and the cells' function is kept as shipped.
def functional_models(text):
    stripped, count = re.subn(r"^\s*specify\b.*?^\s*endspecify\b", "", text, flags=re.S | re.M)
    if count == 0 or re.search(r"\bspecify\b", stripped):
        raise LogicError("specify blocks of the cell models not found or not all removed")
    return stripped


def output_pins(models):
    """Output pins of every cell module."""
    outputs = {}
    for name, body in re.findall(r"^\s*module\s+(\w+)\b(.*?)^\s*endmodule", models, flags=re.S | re.M):
        outputs[name] = {pin.strip() for line in re.findall(r"^\s*output\s+([^;]+);", body, flags=re.M)
                         for pin in line.split(",")}
    return outputs


# ---- gates from the SPICE netlist -------------------------------------------
def subckt_lines(text, name):
    """Lines of one .subckt, continuations joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    inside = None
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = [words]
        elif inside is not None and words[0].lower() == ".ends":
            return inside
        elif inside is not None:
            inside.append(words)
    raise LogicError(f"the netlist holds no complete .subckt {name}")


def verilog_from_spice(text, kit, outputs):
    """A structural Verilog module of the decoder, one cell instance per X line."""
    header, *instances = subckt_lines(text, gates.TOP)
    pins = header[2:]
    if pins[-2:] != list(gates.SUPPLIES):
        raise LogicError(f"the last pins are {pins[-2:]}, not {list(gates.SUPPLIES)}")
    signals = pins[:-2]

    cells, driven = [], set()
    for words in instances:
        instance, *nets, kind = words
        if not instance.lower().startswith("x"):
            raise LogicError(f"{instance} is not a cell instance")
        if kind not in kit or kind not in outputs:
            raise LogicError(f"{instance} is a {kind}, which the kit does not hold")
        order = kit[kind]["pins"]
        if len(nets) != len(order):
            raise LogicError(f"{instance} has {len(nets)} nodes, {kind} has {len(order)} pins")
        connections = []
        for pin, net in zip(order, nets):
            if pin in ("VDD", "VSS"):
                if net != gates.SUPPLIES[pin == "VSS"]:
                    raise LogicError(f"{instance} has {pin} on {net}")
                continue
            if net in gates.SUPPLIES:
                raise LogicError(f"{instance} has {pin} on the supply {net}")
            if pin in outputs[kind]:
                if net in driven:
                    raise LogicError(f"{net} has more than one driver")
                driven.add(net)
            connections.append(f".{pin}({net})")
        cells.append(f"  {kind} {instance} ({', '.join(connections)});")

    # ports: flat pins regrouped into buses, bit 0 first
    buses = {}
    for pin in signals:
        stem, index = re.fullmatch(r"(.*?)(\d*)", pin).groups()
        buses.setdefault(stem, []).append((int(index) if index else None, pin))
    lines, assigns = [], []
    for stem, bits in buses.items():
        direction = "output" if bits[0][1] in driven else "input"
        if any((pin in driven) != (direction == "output") for _, pin in bits):
            raise LogicError(f"the bits of {stem} are not all driven or all undriven")
        indices = [index for index, _ in bits]
        if indices == [None]:
            lines.append(f"  {direction} {stem};")
            continue
        if indices != list(range(len(bits))):
            raise LogicError(f"the bits of {stem} are {indices}, not 0 to {len(bits) - 1}")
        lines.append(f"  {direction} [{len(bits) - 1}:0] {stem};")
        for index, pin in bits:
            lines.append(f"  wire {pin};")
            assigns.append(f"  assign {stem}[{index}] = {pin};" if direction == "output"
                           else f"  assign {pin} = {stem}[{index}];")

    internal = sorted({net for words in instances for net in words[1:-1]} - set(pins))
    lines += [f"  wire {net};" for net in internal]
    return "\n".join([f"module {gates.TOP} ({', '.join(buses)});", *lines, *assigns, *cells,
                      "endmodule", ""])


# ---- simulation -------------------------------------------------------------
def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited {result.returncode}, see {folder / log}")
    return result.stdout


def simulate(folder, name, sources):
    image = f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", image, *[str(Path(source).resolve()) for source in sources]],
        folder, f"{name}_compile.log")
    return read_failures(run(["vvp", "-n", image], folder, f"{name}.log"))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", NETLIST))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise LogicError(f"{tool} is not installed")

        rtl_failures = simulate(folder, "rtl", [TESTBENCH, RTL])

        library = gates.kit_cells()
        models = folder / "sg13g2_stdcell_functional.v"
        models.write_text(functional_models((library / "verilog" / "sg13g2_stdcell.v").read_text()))
        kit = gates.read_kit(library / "spice" / "sg13g2_stdcell.spice")
        structure = folder / "gain_control_gates.v"
        structure.write_text(verilog_from_spice(netlist.read_text(), kit, output_pins(models.read_text())))
        gate_failures = simulate(folder, "gates",
                                 [TESTBENCH, structure, models, library / "verilog" / "sg13g2_udp.v"])
    except (LogicError, gates.GatesError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"rtl_failures = {rtl_failures}")
    print(f"gate_failures = {gate_failures}")
    print(f"failures = {rtl_failures + gate_failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
