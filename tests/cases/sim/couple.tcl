#!/usr/bin/env tclsh
# Test input of tests/checks/60_sim.sh: wrap an extracted netlist with a capacitor of C fF from input
# pin IN to output pin OUT, so that a toggle of IN that must leave OUT unchanged kicks it (a glitch).
#   tclsh couple.tcl NETLIST.spice CELL IN OUT C OUT.spice
lassign $argv netlist cell in out cff dst
set f [open $netlist]; set text [read $f]; close $f
if {![regexp -line "^\\.subckt $cell (.*)\$" $text -> pins] || $in ni $pins || $out ni $pins} {
    puts stderr "couple: no .subckt $cell with pins $in and $out in $netlist"; exit 2
}
regsub -line "^\\.subckt $cell " $text ".subckt ${cell}_core " text
append text "\n.subckt $cell $pins\nXcore $pins ${cell}_core\nCcouple $in $out ${cff}f\n.ends\n"
set f [open $dst w]; puts -nonewline $f $text; close $f
