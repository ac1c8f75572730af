# =============================================================================
# bias_mirror_pcells.py  rppd resistors of bias_mirror from the kit's PCell
# =============================================================================
# Run as: klayout -zz -rd out=build/pcells/bias_mirror/rppd.gds -r layout/bias_mirror_pcells.py
# with KLAYOUT_PATH pointing at the kit's klayout folder.
import pya

# ---- straight bodies, l on the 5 nm grid ----
# name            w (um)  l (um)
RESISTORS = [
    ("rppd_rb1",      0.5,  3.225),
    ("rppd_re1",     40.0,  0.555),
    ("rppd_rb4l",     0.5,  2.185),
    ("rppd_re4l",    10.0,  1.780),
    ("rppd_rb4h",     0.5,  2.200),
    ("rppd_re4h",    10.0,  1.160),
    ("rppd_rf",       2.0,  1.290),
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
