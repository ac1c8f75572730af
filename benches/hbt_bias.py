# =============================================================================
# hbt_bias.py  Reverse emitter-base voltage of every HBT
# =============================================================================
import re
from collections import namedtuple
from pathlib import Path

from rf import tone
from rf.sparams import ReaderError

HBT = "npn13g2"
GROUND = {"0", "gnd"}

# Kit subcircuits that hold no npn13G2. They come from the kit's model
# libraries, which the deck reaches by .lib, so they are never defined in the
# deck itself. The other HBT types of the kit are left out on purpose: one of
# them in the circuit fails as undefined instead of escaping the figure.
KIT_LEAVES = {
    "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_hv_svaricap",
    "rppd", "rsil", "rhigh", "rparasitic",
    "cap_cmim", "cap_rfcmim", "cparasitic",
    "bondpad", "dantenna", "dpantenna", "ddnwpsub", "dpwdnw", "isolbox", "schottky_nbl1",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv",
    "nmoscl_2", "nmoscl_4", "ntap1", "ptap1",
}

Device = namedtuple("Device", "name base emitter")
Subcircuit = namedtuple("Subcircuit", "pins instances")
Instance = namedtuple("Instance", "name nodes cell")


# ---- netlist text ------------------------------------------------------------
def logical_lines(text):
    """Lower-cased lines with comments dropped and '+' continuations joined."""
    lines = []
    control = False
    for raw in text.lower().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            control = True
            continue
        if line.startswith(".endc"):
            control = False
            continue
        if control:
            continue
        line = re.split(r"\s\$|;|//", line)[0].strip()
        if line.startswith("+"):
            if not lines:
                raise ReaderError(f"continuation with nothing to continue: {raw.strip()}")
            lines[-1] += " " + line[1:]
        elif line:
            lines.append(line)
    return lines


def tokens(line):
    # glue 'name = value' and spaced expressions in braces into single tokens
    line = re.sub(r"\s*=\s*", "=", line)
    line = re.sub(r"\{[^}]*\}", lambda match: re.sub(r"\s+", "", match.group(0)), line)
    return [token for token in line.split() if token != "params:"]


def nodes_and_cell(fields):
    names = [field for field in fields if "=" not in field]
    return names[:-1], names[-1]


def parse(text):
    """Subcircuit definitions and the top-level X instances of a netlist."""
    cells = {}
    top = []
    current = None
    for line in logical_lines(text):
        fields = tokens(line)
        keyword = fields[0]

        if keyword == ".subckt":
            if current is not None:
                raise ReaderError(f"nested .subckt {fields[1]} inside {current[0]}")
            if len(fields) < 2:
                raise ReaderError(f"unnamed subcircuit: {line}")
            name = fields[1]
            if name in cells:
                raise ReaderError(f"subcircuit {name} defined twice")
            pins = [field for field in fields[2:] if "=" not in field]
            current = (name, Subcircuit(pins, []))
        elif keyword == ".ends":
            if current is None:
                raise ReaderError(f".ends outside a subcircuit: {line}")
            cells[current[0]] = current[1]
            current = None
        elif keyword.startswith("x"):
            if len([field for field in fields[1:] if "=" not in field]) < 1:
                raise ReaderError(f"instance without a subcircuit: {line}")
            nodes, cell = nodes_and_cell(fields[1:])
            instance = Instance(keyword, nodes, cell)
            (current[1].instances if current else top).append(instance)

    if current is not None:
        raise ReaderError(f"subcircuit {current[0]} has no .ends")
    return cells, top


# ---- hierarchy ---------------------------------------------------------------
def flatten(deck_text, cells_text):
    """Every npn13G2 of the deck with the op dump's names of its base and emitter."""
    # ngspice reads the deck's first line as its title, whatever it holds
    deck_cells, top = parse(deck_text.split("\n", 1)[1] if "\n" in deck_text else "")
    library, stray = parse(cells_text)
    if stray:
        raise ReaderError(f"instance {stray[0].name} outside any subcircuit of the cells")
    for name in deck_cells:
        if name in library:
            raise ReaderError(f"subcircuit {name} defined in both the deck and the cells")
    library.update(deck_cells)

    devices = []

    def walk(instances, path, nets):
        def resolve(node):
            if node in GROUND:
                return "0"
            if node in nets:
                return nets[node]
            return path + node

        for instance in instances:
            nodes = [resolve(node) for node in instance.nodes]
            if instance.cell == HBT:
                if len(nodes) < 3:
                    raise ReaderError(f"{path}{instance.name}: npn13G2 with {len(nodes)} nodes")
                devices.append(Device(path + instance.name, nodes[1], nodes[2]))
                continue
            if instance.cell in KIT_LEAVES:
                continue
            if instance.cell not in library:
                raise ReaderError(f"{path}{instance.name}: subcircuit {instance.cell} is not defined")
            cell = library[instance.cell]
            if len(cell.pins) != len(nodes):
                raise ReaderError(f"{path}{instance.name}: {len(nodes)} nodes on "
                                  f"{instance.cell}, which has {len(cell.pins)} pins")
            walk(cell.instances, f"{path}{instance.name}.", dict(zip(cell.pins, nodes)))

    walk(top, "", {})
    return devices


# ---- operating point -----------------------------------------------------------
def read_op(path):
    """Node voltages of one operating point written by wrdata."""
    names, data = tone.read_table(path)
    if len(data) != 1:
        raise ReaderError(f"{path}: {len(data)} value lines, not one")

    # the first column is the op plot's scale, which repeats one node
    point = {}
    for name, value in zip(names[1:], data[0][1:]):
        name = name.lower()
        match = re.fullmatch(r"v\((.*)\)", name)
        if match:
            name = match.group(1)
        if name in point:
            raise ReaderError(f"{path}: {name} appears twice")
        point[name] = float(value)
    return point


def voltage(point, node, device):
    if node == "0":
        return 0.0
    if node not in point:
        raise ReaderError(f"{device}: node {node} is not in the operating point")
    return point[node]


def reverse_veb(devices, point):
    """Largest V(E) - V(B) over the devices, and the device that has it."""
    if not devices:
        raise ReaderError("no npn13G2 in the netlist")
    worst = None
    for device in devices:
        veb = voltage(point, device.emitter, device.name) - voltage(point, device.base, device.name)
        if worst is None or veb > worst[0]:
            worst = (veb, device.name)
    return worst


def run_devices(folder):
    """Every npn13G2 of a run folder's deck and cells."""
    folder = Path(folder)
    texts = []
    for name in ("run.sp", "cells.spice"):
        if not (folder / name).is_file():
            raise ReaderError(f"{folder / name}: no such netlist")
        texts.append((folder / name).read_text(errors="replace"))
    return flatten(*texts)


def worst_reverse_veb(folder, op_path):
    return reverse_veb(run_devices(folder), read_op(op_path))
