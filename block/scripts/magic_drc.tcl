# Magic DRC, full style, of a routed GDS. Environment: GDS (input), TOP (cell), DRC_OUT (result file).
# Writes `<rule>: <count>` per rule and `total N` (all error boxes in the cell and its subcells).
gds readonly true
gds read $env(GDS)
load $env(TOP)
select top cell
drc style drc(full)
drc euclidean on
drc check
drc catchup
set total 0
set f [open $env(DRC_OUT) w]
foreach {why boxes} [drc listall why] {
    puts $f "rule {$why} [llength $boxes]"
    incr total [llength $boxes]
}
puts $f "total $total"
close $f
puts "magic_drc: $total error boxes"
quit -noprompt
