# ----------------------------------------------------------------------------
# npn_cells.py
# npn13G2 PCells of the core written to GDS
# ----------------------------------------------------------------------------

# Run by klayout -zz with KLAYOUT_PATH at the kit's KLayout folder, as
#   klayout -zz -rd nx=2 -rd output=build/layout/npn13G2_nx2.gds -r layout/npn_cells.py
# Each variant gets a cell of its own name, so that Magic can read both.

import pya

multiplier = int(nx)

layout = pya.Layout()
layout.dbu = 0.001
device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": multiplier})
if device is None:
    raise SystemExit("the SG13_dev library has no npn13G2 PCell")

cell = layout.create_cell(f"npn13G2_nx{multiplier}")
cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
cell.flatten(True)
cell.write(output)
