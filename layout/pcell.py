# ----------------------------------------------------------------------------
# pcell.py   One SG13_dev PCell written to a GDS file
# ----------------------------------------------------------------------------
# Run by centre.py as
#   klayout -zz -r layout/pcell.py -rd name=nmos -rd params=w=1u,l=0.13u,ng=1 -rd out=FILE
# with KLAYOUT_PATH pointing at the kit's klayout folder, which registers the
# SG13_dev library at start-up.

import sys

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    sys.stderr.write("pcell.py: the SG13_dev library is not loaded (KLAYOUT_PATH)\n")
    sys.exit(1)

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

parameters = dict(item.split("=", 1) for item in params.split(","))
cell = layout.create_cell(name, "SG13_dev", parameters)
if cell is None or cell.bbox().empty():
    sys.stderr.write(f"pcell.py: SG13_dev gave no {name} for {params}\n")
    sys.exit(1)

# A plain copy, so that the file carries no PCell context
flat = layout.create_cell(name + "_flat")
flat.copy_tree(cell)
output = pya.Layout()
output.dbu = layout.dbu
target = output.create_cell(name)
target.copy_tree(flat)
output.write(out)
