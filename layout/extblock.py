# ----------------------------------------------------------------------------
# extblock.py
# EXTBlock over the rppd cells that Magic writes
# ----------------------------------------------------------------------------

# Run by klayout -zz as
#   klayout -zz -rd source=IN.gds -rd output=OUT.gds -r layout/extblock.py
# Magic's GDS of an rppd has no EXTBlock (111/0), without which the kit's
# decks see no resistor. Every cell that holds PolyRes (128/0) gets one
# EXTBlock box over its whole extent, as the kit's own rppd cell has.

import pya

layout = pya.Layout()
layout.read(source)
polyres = layout.find_layer(128, 0)
if polyres is None:
    raise SystemExit(f"{source}: no PolyRes shapes, so no rppd to mark")

extblock = layout.layer(111, 0)
marked = 0
for cell in layout.each_cell():
    if cell.shapes(polyres).is_empty():
        continue
    cell.shapes(extblock).insert(cell.bbox())
    marked += 1

if marked == 0:
    raise SystemExit(f"{source}: no cell holds PolyRes")
print(f"EXTBlock added to {marked} rppd cells")
layout.write(output)
