# ----------------------------------------------------------------------------
# extract.tcl
# Magic capacitance extraction of the flattened core
# ----------------------------------------------------------------------------

# Run from the project root by make, after build/layout/core.gds. The kit's
# npn13G2 cells must be read with gds readonly, or Magic shorts their
# terminals. The flattened copy keeps the top cell's port labels as net names.

crashbackups stop
drc off
gds readonly true
gds read build/layout/core.gds
load core
flatten core_flat
load core_flat
select top cell

file mkdir build/layout/extract
cd build/layout/extract

# capacitance only, every coupling kept
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o core_flat.spice
quit -noprompt
