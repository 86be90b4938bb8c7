# ==============================================================================
# pcell.py -- writes one SG13_dev PCell to a GDS file
# ==============================================================================
# Run as: klayout -zz -r layout/pcell.py -rd name=pmosHV -rd params="w=16u l=10u"
#         -rd cell=pmosHV_16u_10u -rd out=build/pcells/pmosHV_16u_10u.gds

import pya

params = dict(item.split("=", 1) for item in params.split())

layout = pya.Layout()
layout.technology_name = "sg13g2"
device = layout.create_cell(name, "SG13_dev", params)
if device is None:
    raise SystemExit(f"pcell: SG13_dev has no PCell {name}")

top = layout.create_cell(cell)
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(out)
