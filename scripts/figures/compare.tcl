#!/usr/bin/env tclsh
# Compare a committed generated file with a regenerated one: the same text, and every number
# within the spec's tolerance report_rel of the committed one (or one unit of its last digit).
#   tclsh compare.tcl COMMITTED REGENERATED   (prints the differences; exit 1 if any)
source [file join [file dirname [file normalize [info script]]] figlib.tcl]
lassign $argv a b
set rel [bench::spec tolerance report_rel]
set num {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
proc lines_of {file} {
    set f [open $file]
    set l [split [string trimright [read $f] \n] \n]
    close $f
    return $l
}
set la [lines_of $a]
set lb [lines_of $b]
set bad 0
if {[llength $la] != [llength $lb]} {
    puts "$a has [llength $la] lines, $b [llength $lb]"
    set bad 1
}
foreach x $la y $lb {
    regsub -all -- $num $x # tx
    regsub -all -- $num $y # ty
    if {$tx ne $ty} { puts "text differs:\n  $x\n  $y"; incr bad; continue }
    foreach u [regexp -all -inline -- $num $x] v [regexp -all -inline -- $num $y] {
        set unit [expr {[string first . $u] >= 0 ? pow(10, -([string length $u] - [string first . $u] - 1)) : 1}]
        if {abs($u - $v) > max($rel * abs($u), $unit * 1.0000001)} {
            puts "number differs by more than [expr {$rel * 100}] %: $u -> $v in\n  $x"
            incr bad
        }
    }
}
exit [expr {$bad > 0}]
