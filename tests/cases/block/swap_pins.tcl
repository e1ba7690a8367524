#!/usr/bin/env tclsh
# Miswired copy of a Verilog netlist: the nets on two pins of one instance swapped.
#   tclsh swap_pins.tcl IN.v INSTANCE PIN1 PIN2 OUT.v
lassign $argv in inst pin1 pin2 out
set f [open $in]; set text [read $f]; close $f
if {![regexp -indices "\\m${inst}\\s*\\((\[^;\]*)\\);" $text -> body]} { error "no instance $inst in $in" }
set conn [string range $text {*}$body]
foreach pin [list $pin1 $pin2] {
    if {![regexp -indices "\\.${pin}\\s*\\((\[^)\]*)\\)" $conn -> where($pin)]} { error "no pin $pin on $inst" }
    set net($pin) [string range $conn {*}$where($pin)]
}
# replace the later connection first so the earlier one's indices stay valid
foreach pin [lsort -command {apply {{a b} {expr {[lindex $::where($b) 0] - [lindex $::where($a) 0]}}}} [list $pin1 $pin2]] {
    if {$pin eq $pin1} { set to $net($pin2) } else { set to $net($pin1) }
    set conn [string replace $conn {*}$where($pin) $to]
}
set text [string replace $text {*}$body $conn]
set f [open $out w]; puts -nonewline $f $text; close $f
puts "swap_pins: $inst .${pin1}($net($pin1)) <-> .${pin2}($net($pin2))"
