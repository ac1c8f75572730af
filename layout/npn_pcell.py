# =============================================================================
# npn_pcell.py  npn13G2 from the kit's PCell, one Nx per file
# =============================================================================
# Run as: klayout -zz -rd nx=8 -rd out=build/pcells/npn13G2_nx8.gds -r layout/npn_pcell.py
# with KLAYOUT_PATH pointing at the kit's klayout folder. The cell is made
# static and renamed npn13G2_nxN, so that Magic can read several sizes.
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": int(nx)})
if variant is None:
    raise SystemExit("error: the kit's SG13_dev library has no npn13G2 PCell")

static = layout.convert_cell_to_static(variant.cell_index())
layout.cell(static).name = f"npn13G2_nx{int(nx)}"
layout.delete_cell(variant.cell_index())
layout.write(out)
