# =============================================================================
# lna_split_pcells.py  Base stopper rppd from the kit's PCell
# =============================================================================
# Run as: klayout -zz -rd out=build/pcells/lna_split/rppd_w1_l0p5.gds -r layout/lna_split_pcells.py
# with KLAYOUT_PATH pointing at the kit's klayout folder.
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
variant = layout.create_cell("rppd", "SG13_dev", {"w": "1u", "l": "0.5u", "b": 0})
if variant is None:
    raise SystemExit("error: the kit's SG13_dev library has no rppd PCell")

static = layout.convert_cell_to_static(variant.cell_index())
layout.cell(static).name = "rppd_w1_l0p5"
layout.delete_cell(variant.cell_index())
layout.write(out)
