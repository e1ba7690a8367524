# Draw a hand-placed cell from its placement script.
# env: CELL (name), PLACE (cells/<cell>/<cell>.tcl), OUT (output .mag path)
source [file join [file dirname [info script]] draw.tcl]
set cell $::env(CELL)
cellname rename (UNNAMED) $cell

source $::env(PLACE)
select top cell
save $::env(OUT)
quit -noprompt
