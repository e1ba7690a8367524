# Magic DRC, style drc(full), of one cell. env: MAG (path to .mag), CELL, REPORT (output file)
# Writes one line per rule: "<count>\t<rule text>", and a last line "total\t<n>".
drc style drc(full)
load $::env(MAG)
select top cell
drc check
drc catchup
set out [open $::env(REPORT) w]
set total 0
foreach {why boxes} [drc listall why] {
    set n [llength $boxes]
    incr total $n
    puts $out "$n\t$why"
    if {[info exists ::env(DRC_BOXES)]} { foreach b [lrange $boxes 0 5] { puts $out "\t[lmap v $b {expr {$v / 200.0}}]" } }
}
puts $out "total\t$total"
close $out
quit -noprompt
