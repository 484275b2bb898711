# ----------------------------------------------------------------------------
# hbt_sites.py
# Drawn npn13G2 instances of the core and their Nx
# ----------------------------------------------------------------------------

# Run by klayout -zz as
#   klayout -zz -rd source=build/layout/core.gds -rd output=SITES.txt -r layout/hbt_sites.py
# Writes one line for each drawn npn13G2 cell: its Nx and its box in um, in
# the top cell's frame. The extracted netlist takes each HBT's Nx from here.

import re

import pya

CELL_NAME = re.compile(r"npn13G2_nx(\d+)$")

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()

sites = []
iterator = top.begin_instances_rec()
while not iterator.at_end():
    child = layout.cell(iterator.inst_cell().cell_index())
    match = CELL_NAME.match(child.name)
    if match:
        box = child.dbbox().transformed(iterator.dtrans() * iterator.inst_dtrans())
        sites.append((int(match.group(1)), box))
    iterator.next()

if not sites:
    raise SystemExit(f"{source}: no npn13G2_nx cell is placed")

with open(output, "w") as table:
    table.write("# nx x1 y1 x2 y2 (um)\n")
    for nx, box in sorted(sites, key=lambda site: (site[1].left, site[1].bottom)):
        table.write(f"{nx} {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}\n")
print(f"{len(sites)} npn13G2 cells written to {output}")
