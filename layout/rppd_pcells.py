# =============================================================================
# rppd_pcells.py  rppd resistors of the drawn cells from the kit's PCell
# =============================================================================
# Run as: klayout -zz -rd cell=CELL -rd out=build/pcells/CELL/rppd.gds -r layout/rppd_pcells.py
# with KLAYOUT_PATH pointing at the kit's klayout folder.
import pya

# ---- straight bodies, l on the 5 nm grid ----
#  cell            name            w (um)  l (um)
RESISTORS = {
    "lna_split": [
        ("rppd_w1_l0p5",    1.0,   0.5),
    ],
    "bias_mirror": [
        ("rppd_rb1",        0.5,   3.225),
        ("rppd_re1",       40.0,   0.555),
        ("rppd_rb4l",       0.5,   2.185),
        ("rppd_re4l",      10.0,   1.780),
        ("rppd_rb4h",       0.5,   2.200),
        ("rppd_re4h",      10.0,   1.160),
        ("rppd_rf",         2.0,   1.290),
    ],
    "cascode_lb": [
        ("rppd_rfin",      42.1,   0.5),
        ("rppd_rfo",       84.2,   0.5),
        ("rppd_rpri",       2.0,   2.06),
        ("rppd_rsh",        1.0,   4.0),
        ("rppd_rdamp",     28.0,   0.9),
        ("rppd_rofft",      0.5,   1.2),
        ("rppd_roffb",      0.5,   4.8),
        ("rppd_rdump",     20.0,   0.5),
        ("rppd_rmid1",      0.5,  14.0),
        ("rppd_rmid2",      0.5, 176.0),
    ],
    "cascode_hb": [
        ("rppd_rfin",      42.1,   0.5),
        ("rppd_rfo",       84.2,   0.5),
        ("rppd_rpri",       2.0,   4.5),
        ("rppd_rsh",        1.0,   1.2),
        ("rppd_rdamp",     28.0,   0.9),
        ("rppd_roff_t",     0.5,   1.2),
        ("rppd_roff_b",     0.5,   4.8),
        ("rppd_rdump",     20.0,   0.5),
        ("rppd_rmid1",      0.5,   5.0),
        ("rppd_rmid2",      0.5, 185.0),
    ],
}

if cell not in RESISTORS:
    raise SystemExit(f"error: no rppd table for cell {cell}")

layout = pya.Layout()
layout.technology_name = "sg13g2"

for name, width, length in RESISTORS[cell]:
    variant = layout.create_cell("rppd", "SG13_dev", {"w": f"{width}u", "l": f"{length}u", "b": 0})
    if variant is None:
        raise SystemExit("error: the kit's SG13_dev library has no rppd PCell")
    static = layout.convert_cell_to_static(variant.cell_index())
    layout.cell(static).name = name
    layout.delete_cell(variant.cell_index())

layout.write(out)
