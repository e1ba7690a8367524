# Paint one damage rectangle onto a copy of a cell. env: MAG (copy to edit in place), LAYER, BOX (x1 y1 x2 y2 um)
source $::env(ROOT)/scripts/magic/draw.tcl
load $::env(MAG)
R $::env(LAYER) {*}$::env(BOX)
select top cell
save $::env(MAG)
quit -noprompt
