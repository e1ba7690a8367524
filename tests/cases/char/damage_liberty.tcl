#!/usr/bin/env tclsh
# Damaged Liberty copy: scales one delay (the largest value of the first cell_rise table).
#   tclsh damage_liberty.tcl IN OUT FACTOR
# Prints "<old> <new>" (ns).
lassign $argv in out factor
set f [open $in]; set text [read $f]; close $f
set start [string first "cell_rise (" $text]
if {$start < 0} { puts stderr "no cell_rise table in $in"; exit 2 }
set vstart [string first "values (" $text $start]
set vend [string first ");" $text $vstart]
set block [string range $text $vstart $vend]
set best ""; set bestpos -1
foreach m [regexp -all -inline -indices {\-?[0-9]+\.[0-9]+} $block] {
    set s [string range $block {*}$m]
    if {$best eq "" || $s > $best} { set best $s; set bestpos $m }
}
set new [format %.10f [expr {$best * $factor}]]
set block [string replace $block {*}$bestpos $new]
set text [string replace $text $vstart $vend $block]
set f [open $out w]; puts -nonewline $f $text; close $f
puts "$best $new"
