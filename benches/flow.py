# =============================================================================
# flow.py  Decoder through the OpenROAD flow, routed figures
# =============================================================================
import fcntl
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from benches import gates, logic

FLOW = Path("build/flow")
RESULTS = FLOW / "results/ihp-sg13g2/gain_control/base"
LOGS = FLOW / "logs/ihp-sg13g2/gain_control/base"
SDC = Path("flow/gain_control.sdc")
SLACK_TCL = Path("flow/slack.tcl")
DERATE = 0.05

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p35V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p65V_m40C.lib",
}


class FlowError(Exception):
    pass


def last(pattern, text, what):
    """The last match of a pattern, which must occur at least once."""
    matches = list(re.finditer(pattern, text, flags=re.M))
    if not matches:
        raise FlowError(f"no {what} line")
    return matches[-1]


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


# ---- detailed routing log ---------------------------------------------------
def read_route(text):
    """DRC count after the last router pass, and the antenna check after it."""
    drc = last(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", text, "DRT-0199 violation count")
    nets = last(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, "ANT-0002 antenna net count")
    pins = last(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$", text, "ANT-0001 antenna pin count")
    if nets.start() < drc.start() or pins.start() < drc.start():
        raise FlowError("no antenna check after the last routing pass")
    return int(drc.group(1)), int(nets.group(1)), int(pins.group(1))


# ---- final metrics -----------------------------------------------------------
def read_core_area(text):
    try:
        area = float(json.loads(text)["finish__design__core__area"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise FlowError(f"no core area in the final metrics ({error})") from None
    if not area > 0:
        raise FlowError(f"core area of {area} um2")
    return area


# ---- OpenSTA -----------------------------------------------------------------
def read_sta(text):
    """Cell count and worst setup and hold slack from one corner's report."""
    cells = int(last(r"^cells = (\d+)$", text, "cell count").group(1))
    unannotated = last(r"^Found (\d+) unannotated drivers\.$", text, "unannotated drivers")
    partial = last(r"^Found (\d+) partially unannotated drivers\.$", text, "partially unannotated drivers")
    if int(unannotated.group(1)) or int(partial.group(1)):
        raise FlowError("drivers without parasitics in the SPEF")
    slack = {}
    for kind, check in (("max", "setup"), ("min", "hold")):
        value = float(last(rf"^worst slack {kind} (\S+)$", text, f"worst {kind} slack").group(1))
        if not math.isfinite(value):
            raise FlowError(f"{check} slack is {value}: no constrained path")
        slack[check] = value
    return cells, slack


def run_sta(corner, folder):
    liberty = gates.kit_cells() / "lib"
    environment = {**os.environ,
                   "SLACK_LIBERTY": str(liberty / LIBERTY[corner]),
                   "SLACK_RESULTS": str(RESULTS.resolve()),
                   "SLACK_SDC": str(SDC.resolve()),
                   "SLACK_DERATE": str(DERATE)}
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SLACK_TCL.resolve())],
                            capture_output=True, text=True, env=environment)
    log = folder / f"sta_{corner}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"sta exited {result.returncode} at the {corner} corner, see {log}")
    return read_sta(result.stdout)


# ---- netlist under test -----------------------------------------------------
# The structure that the logic bench simulates names every port bit as a wire
# of its own. Yosys folds those wires into the bus ports, so the flow reads
# plain cell instances and no assign.
def gate_verilog(spice, folder):
    library = gates.kit_cells()
    models = logic.functional_models((library / "verilog" / "sg13g2_stdcell.v").read_text())
    kit = gates.read_kit(library / "spice" / "sg13g2_stdcell.spice")
    structure = folder / "gain_control_cells.v"
    structure.write_text(logic.verilog_from_spice(spice.read_text(), kit, logic.output_pins(models)))

    verilog = folder / "gain_control.v"
    script = folder / "gain_control.ys"
    script.write_text("\n".join([
        f"read_liberty -lib {library / 'lib' / 'sg13g2_stdcell_typ_1p50V_25C.lib'}",
        f"read_verilog {structure}",
        f"hierarchy -check -top {gates.TOP}",
        "rename -hide w:*",
        "opt_clean -purge",
        "check -assert",
        f"write_verilog -noattr {verilog}",
        "",
    ]))
    result = subprocess.run(["yosys", "-q", "-l", str(folder / "gain_control.yosys.log"), str(script)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not verilog.is_file():
        raise FlowError(f"yosys could not write {verilog}: {(result.stderr or result.stdout).strip()[-400:]}")
    return verilog


# ---- the flow ----------------------------------------------------------------
# Runs started together (one for each corner asked for) share build/flow, which
# every run clears first, so they take turns under a lock. The lock is held
# until the caller has read the results.
def run_flow(folder, verilog, lock):
    fcntl.flock(lock, fcntl.LOCK_EX)
    command = ["make", "--no-print-directory", "flow"]
    if verilog:
        command.append(f"FLOW_NETLIST={verilog}")
    log = folder / "flow.log"
    with log.open("w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"make flow exited {result.returncode}, see {log}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/flow_bench")).resolve()
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        verilog = gate_verilog(Path(netlist), folder) if netlist else None
        with open(FLOW.parent / "flow.lock", "w") as lock:
            run_flow(folder, verilog, lock)
            drc, antenna_nets, antenna_pins = read_route(read_text(LOGS / "5_2_route.log"))
            core_area = read_core_area(read_text(LOGS / "6_report.json"))
            figures = {corner: run_sta(corner, folder) for corner in LIBERTY}
    except (FlowError, logic.LogicError, gates.GatesError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    counts = {cells for cells, _ in figures.values()}
    if len(counts) != 1:
        print(f"error: the corners read {sorted(counts)} cells", file=sys.stderr)
        return 1

    for corner, (_, slack) in figures.items():
        print(f"setup_slack_{corner}_ns = {slack['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slack['hold']:.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna_nets}")
    print(f"antenna_pins = {antenna_pins}")
    print(f"cells = {counts.pop()}")
    print(f"core_area_um2 = {core_area:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
