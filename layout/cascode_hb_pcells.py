# =============================================================================
# cascode_hb_pcells.py  rppd feeds and loads of cascode_hb from the kit's PCell
# =============================================================================
# Run as: klayout -zz -rd out=build/pcells/cascode_hb/rppd.gds -r layout/cascode_hb_pcells.py
# with KLAYOUT_PATH pointing at the kit's klayout folder.
import pya

# ---- straight bodies ----
# name            w (um)  l (um)
RESISTORS = [
    ("rppd_rfin",   42.1,   0.5),
    ("rppd_rfo",    84.2,   0.5),
    ("rppd_rpri",    2.0,   4.5),
    ("rppd_rsh",     1.0,   1.2),
    ("rppd_rdamp",  28.0,   0.9),
    ("rppd_roff_t",  0.5,   1.2),
    ("rppd_roff_b",  0.5,   4.8),
    ("rppd_rdump",  20.0,   0.5),
]

layout = pya.Layout()
layout.technology_name = "sg13g2"

for name, width, length in RESISTORS:
    variant = layout.create_cell("rppd", "SG13_dev", {"w": f"{width}u", "l": f"{length}u", "b": 0})
    if variant is None:
        raise SystemExit("error: the kit's SG13_dev library has no rppd PCell")
    static = layout.convert_cell_to_static(variant.cell_index())
    layout.cell(static).name = name
    layout.delete_cell(variant.cell_index())

layout.write(out)
