#!/usr/bin/env tclsh
# Test input of tests/checks/60_sim.sh: print the inner node that drives output PIN in an
# extracted netlist: the gate net shared by the devices between PIN and a supply rail
# (the output stage's input, e.g. the carry-bar node CN of a mirror adder for COUT).
#   tclsh inner_node.tcl NETLIST.spice PIN RAIL...
set netlist [lindex $argv 0]
set pin [lindex $argv 1]
set rails [lrange $argv 2 end]
set f [open $netlist]
set text [read $f]
close $f
regsub -all {\n\+} $text " " text
set gates {}
foreach line [split $text \n] {
    if {![string match -nocase x* $line]} continue
    lassign $line name d g s
    if {($d eq $pin && $s in $rails) || ($s eq $pin && $d in $rails)} {
        if {$g ni $gates} { lappend gates $g }
    }
}
if {[llength $gates] != 1} {
    puts stderr "inner_node: output $pin of $netlist is driven from gates {$gates}, not one node"
    exit 2
}
puts [lindex $gates 0]
