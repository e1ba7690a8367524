#!/usr/bin/env tclsh
# Test input of tests/checks/60_sim.sh: wrap an extracted netlist so the cell's VGND sits FRAC of the
# corner's supply above the bench's ground; every low output then settles FRAC x VDD off its rail.
#   tclsh shift_ground.tcl NETLIST.spice CELL CORNER FRAC OUT.spice
lassign $argv netlist cell corner frac out
source [file join [file dirname [file normalize [info script]]] .. .. .. spec signoff.tcl]
set volts [expr {$frac * [dict get $spec corners $corner voltage]}]
set f [open $netlist]; set text [read $f]; close $f
if {![regexp -line "^\\.subckt $cell (.*)\$" $text -> pins]} {
    puts stderr "shift_ground: no .subckt $cell in $netlist"; exit 2
}
regsub -line "^\\.subckt $cell " $text ".subckt ${cell}_core " text
set inner [lmap p $pins {expr {$p eq "VGND" ? "vgnd_shifted" : $p}}]
append text "\n.subckt $cell $pins\nXcore $inner ${cell}_core\nVshift vgnd_shifted VGND dc $volts\n.ends\n"
set f [open $out w]; puts -nonewline $f $text; close $f
