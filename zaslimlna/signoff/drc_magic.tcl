# Magic full DRC of one cell read from GDS.
# In: env ZL_GDS, ZL_CELL, ZL_OUT.  Out: ZL_OUT with "total N" then one "count<TAB>why" per rule.
set gds  $::env(ZL_GDS)
set cell $::env(ZL_CELL)
set out  $::env(ZL_OUT)

gds drccheck off
gds read $gds
load $cell
select top cell
expand
drc style drc(full)
drc check
drc catchup

set fh [open $out w]
puts $fh "total [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts $fh "[llength $boxes]\t$why"
}
close $fh
quit -noprompt
