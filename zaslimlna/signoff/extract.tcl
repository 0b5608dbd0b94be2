# Magic extraction of one cell from GDS, in its own process (never after DRC: see kit-notes).
# In: env ZL_GDS, ZL_CELL, ZL_SCHEM, ZL_LVS, ZL_PEX.
# readspice runs before extract so the ports take the schematic's names and order.
set gds   $::env(ZL_GDS)
set cell  $::env(ZL_CELL)
set schem $::env(ZL_SCHEM)

drc off
gds drccheck off
gds read $gds
load $cell
select top cell
expand
readspice $schem
extract all

# LVS netlist: devices only.
ext2spice lvs
ext2spice -o $::env(ZL_LVS)

# Simulation netlist: same devices plus every extracted capacitance (cthresh 0).
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $::env(ZL_PEX)
quit -noprompt
