# Magic extraction of one cell from GDS in one RC-corner style, in its own process (never after
# DRC: see kit-notes). Three netlists from one read of the layout:
#   ZL_LVS (if set)  devices only, for netgen
#   ZL_PEX           devices + every extracted capacitance (C-only view, diagnostic)
#   ZL_RAW           devices + extresist's resistor network + capacitances (Magic's RC netlist;
#                    rc_view.py rebuilds its capacitances, see docs/tool-notes.md)
# and, in ZL_OUTDIR, the .ext of each run and the .res.ext that rc_view.py reads.
# In: env ZL_GDS, ZL_CELL, ZL_SCHEM, ZL_STYLE ("" nominal, hrhc, lrlc, ...), ZL_OUTDIR;
# ZL_TECH (a tech file to load first: the flow's stacked copy, stacked_tech.py; unset: the kit's
# as the magicrc loaded it); ZL_RAW unset: the C-only netlist alone.
# readspice runs before extract so the ports take the schematic's names and order.
if {[info exists ::env(ZL_TECH)] && $::env(ZL_TECH) ne ""} {
    tech load $::env(ZL_TECH)
    puts "zaslimlna: tech [tech filename]"
}
set gds    $::env(ZL_GDS)
set cell   $::env(ZL_CELL)
set schem  $::env(ZL_SCHEM)
set style  $::env(ZL_STYLE)
set outdir $::env(ZL_OUTDIR)

drc off
gds drccheck off
gds read $gds
load $cell
select top cell
expand
readspice $schem
extract style "ngspice($style)"
puts "zaslimlna: extract style ngspice($style)"

# -- C only ------------------------------------------------------------------------------------
extract all
if {[info exists ::env(ZL_LVS)] && $::env(ZL_LVS) ne ""} {
    ext2spice lvs
    ext2spice -o $::env(ZL_LVS)
}
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $::env(ZL_PEX)
file copy -force $cell.ext [file join $outdir $cell.c.ext]
if {![info exists ::env(ZL_RAW)] || $::env(ZL_RAW) eq ""} {
    quit -noprompt
}

# -- R and C: every net (tolerance 1), resistor network from extresist, no substrate --------
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 1
# The substrate is not a wire: extresist makes the pwell under a ring of p+ taps into one tile
# row of nodes, which joins the ring's opposite sides through the tap contacts (~2.5 ohm across
# lna_fb's 100 um; the real path is kOhm at 4.4 kOhm/sq). Skip it, as squares.py leaves it out.
extresist skip pwell
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o $::env(ZL_RAW)
file copy -force $cell.ext [file join $outdir $cell.rc.ext]
file copy -force $cell.res.ext [file join $outdir $cell.res.ext]
quit -noprompt
