# =============================================================================
# steer_array.py  Writes the steering-array cells steer_lb and steer_hb
# =============================================================================
"""Run from the project root: python3 xschem/steer_array.py

The arrays hold 124 (low band) and 118 (high band) devices on 16 control pins
each, so their schematics and symbols are written from the unit table below
rather than drawn by hand.
"""
from pathlib import Path

HERE = Path(__file__).resolve().parent
HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\n"

# ---- unit table ----
# npn13G2 units of Nx=1, always-on units and then the eight switched groups.
# Group k moves to the dump side in every state from k on. The low band holds
# 39, 35, 32, 28, 25, 23, 20, 18, 16 output-side units in states 0 to 8, the
# high band 37, 33, 30, 27, 24, 21, 19, 17, 15. Plain rounding of N*10^(-n/20)
# reads up to 0.5 dB low, as the output swing reaches the output-side bases
# through their collector-base capacitance and the dumped current couples back
# through the dump node, so the counts lean to the higher gain. With 32 units
# the kit's 10 % area draw of each instance put a mismatch sample past 0.5 dB
# of state error in either band, so the low band has 39 and the high band 37.
#            fixed   groups
UNITS = {
    "lb": (16, [4, 3, 4, 3, 2, 3, 2, 2]),
    "hb": (15, [4, 3, 3, 3, 3, 2, 2, 2]),
}

# ---- unit base network ----
# Each unit's base sits on its group's line with a bypass of its own, and each
# line's switches scale with the group, so every on base sees the same drop.
BASE_BYPASS = {"w": "14e-6", "l": "14e-6"}       # about 0.3 pF, RF ground of the base
SWITCH_WIDTH_UM = 1.0                            # PMOS width per unit, L = 0.13 um
SWITCH_FINGER_UM = 10.0                          # the kit's PCell limit per finger

CONTROL = [f"steer{suffix}{index}" for suffix in ("", "_n") for index in range(8)]
POWER = ["emit", "out", "dump", "on", "off", "vss_band", "substrate"]


def label(x, y, net, flip=0):
    label.count += 1
    return (f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} "
            f"{{name=l{label.count} sig_type=std_logic lab={net}}}")


label.count = 0


def hbt(name, x, y, collector, base):
    return [f"C {{sg13g2_pr/npn13G2.sym}} {x} {y} 0 0 {{name={name}\nmodel=npn13G2\n"
            f"spiceprefix=X\nNx=1}}",
            label(x + 20, y - 30, collector, 1), label(x - 20, y, base),
            label(x + 20, y + 30, "emit", 1), label(x + 20, y, "substrate", 1)]


def bypass(name, x, y, base):
    return [f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name=C{name}\nmodel=cap_cmim\n"
            f"w={BASE_BYPASS['w']}\nl={BASE_BYPASS['l']}\nm=1\nspiceprefix=X}}",
            label(x, y - 30, base), label(x, y + 30, "vss_band")]


def switch(name, x, y, gate, source, line, units):
    width = SWITCH_WIDTH_UM * units
    fingers = 1
    while width / fingers > SWITCH_FINGER_UM:
        fingers += 1
    return [f"C {{sg13g2_pr/sg13_lv_pmos.sym}} {x} {y} 0 0 {{name={name}\nl=0.13u\nw={width:g}u\n"
            f"ng={fingers}\nm=1\nmodel=sg13_lv_pmos\nspiceprefix=X}}",
            label(x + 20, y + 30, line, 1), label(x - 20, y, gate),
            label(x + 20, y - 30, source, 1), label(x + 20, y, "on", 1)]


def unit(prefix, x, y, collector, line):
    return hbt(f"Q{prefix}", x, y, collector, line) + bypass(prefix, x + 60, y + 120, line)


def schematic(cell):
    fixed, groups = UNITS[cell.removeprefix("steer_")]
    lines = [HEADER.rstrip(), "K {}", "V {}", "S {}", "E {}",
             f"T {{{'=' * 60}\n{cell}.sch  Steering array of one cascode\n{'=' * 60}\n"
             f"Written by xschem/steer_array.py from its unit table}} 0 -700 0 0 0.35 0.35 {{}}"]
    label.count = 0

    # ---- pins ----
    for index, pin in enumerate(POWER + CONTROL):
        direction = "ipin" if pin in CONTROL else "iopin"
        lines.append(f"C {{devices/{direction}.sym}} -400 {index * 40} 0 0 {{name=p{index + 1} lab={pin}}}")

    # ---- always-on units ----
    lines.append(f"T {{{fixed} units always on the output side}} 0 -540 0 0 0.3 0.3 {{}}")
    lines += switch("Pfix", 0, -420, "substrate", "on", "b_f", fixed)
    lines.append("T {gate held low: the same switch\nin every unit's base path} 60 -470 0 0 0.2 0.2 {}")
    for number in range(1, fixed + 1):
        lines += unit(f"f{number}", 200 * number, -420, "out", "b_f")

    # ---- switched groups ----
    for group, size in enumerate(groups):
        y = 400 + 900 * group
        lines.append(f"T {{group {group + 1}: {size} unit pairs, dumped from state {group + 1}}} "
                     f"0 {y - 260} 0 0 0.3 0.3 {{}}")
        lines += switch(f"Pon_o{group}", 0, y - 120, f"steer{group}", "on", f"b_o{group}", size)
        lines += switch(f"Poff_o{group}", 0, y, f"steer_n{group}", "off", f"b_o{group}", size)
        lines += switch(f"Pon_d{group}", 0, y + 300, f"steer_n{group}", "on", f"b_d{group}", size)
        lines += switch(f"Poff_d{group}", 0, y + 420, f"steer{group}", "off", f"b_d{group}", size)
        for number in range(1, size + 1):
            lines += unit(f"o{group}_{number}", 200 * number, y - 60, "out", f"b_o{group}")
            lines += unit(f"d{group}_{number}", 200 * number, y + 360, "dump", f"b_d{group}")
    return "\n".join(lines) + "\n"


def symbol(cell):
    height = 20 * (len(CONTROL) + 2)
    lines = [HEADER.rstrip(),
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"L 4 -100 -20 100 -20 {{}}", f"L 4 -100 {height} 100 {height} {{}}",
             f"L 4 -100 -20 -100 {height} {{}}", f"L 4 100 -20 100 {height} {{}}",
             f"T {{@symname}} -60 {height + 10} 0 0 0.3 0.3 {{}}",
             f"T {{@name}} -60 -40 0 0 0.2 0.2 {{}}"]
    for index, pin in enumerate(POWER):
        y = 20 * index
        lines.append(f"B 5 117.5 {y - 2.5} 122.5 {y + 2.5} {{name={pin} dir=inout}}")
        lines.append(f"L 7 100 {y} 120 {y} {{}}")
        lines.append(f"T {{{pin}}} 95 {y - 5} 0 1 0.15 0.15 {{}}")
    for index, pin in enumerate(CONTROL):
        y = 20 * index
        lines.append(f"B 5 -122.5 {y - 2.5} -117.5 {y + 2.5} {{name={pin} dir=in}}")
        lines.append(f"L 4 -120 {y} -100 {y} {{}}")
        lines.append(f"T {{{pin}}} -95 {y - 5} 0 0 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


def pin_positions(x, y):
    """Symbol pin points of an instance placed at (x, y), for the cascode schematics."""
    return ({pin: (x + 120, y + 20 * index) for index, pin in enumerate(POWER)}
            | {pin: (x - 120, y + 20 * index) for index, pin in enumerate(CONTROL)})


if __name__ == "__main__":
    for cell in ("steer_lb", "steer_hb"):
        (HERE / f"{cell}.sch").write_text(schematic(cell))
        (HERE / f"{cell}.sym").write_text(symbol(cell))
