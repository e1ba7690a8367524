#!/usr/bin/env tclsh
# Rewrite the rows of FIGURES-PENDING.md that belong to the given cells from their measured
# figures: one row per missed goal, none for a met one. The header and other cells' rows stay.
#   tclsh pending.tcl -pending FIGURES-PENDING.md -figdir DIR CELL...
# DIR holds CELL.tcl and kit/PEER.tcl (scripts/figures/measure.tcl).
source [file join [file dirname [file normalize [info script]]] figlib.tcl]

set file ""
set figdir ""
set cells {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -pending { set file [lindex $argv [incr i]] }
        -figdir { set figdir [lindex $argv [incr i]] }
        default { lappend cells [lindex $argv $i] }
    }
}
if {$file eq "" || $figdir eq "" || ![llength $cells]} {
    puts stderr "usage: pending.tcl -pending FILE -figdir DIR CELL..."
    exit 2
}
set f [open $file]
set lines [split [string trimright [read $f] \n] \n]
close $f
set sep [lsearch -regexp $lines {^\|\s*-+\s*\|}]
if {$sep < 0} { puts stderr "pending: $file has no table header"; exit 2 }
set out [lrange $lines 0 $sep]
foreach line [lrange $lines $sep+1 end] {
    set first [string trim [lindex [split $line |] 1]]
    if {$first ni $cells} { lappend out $line }
}
foreach cell $cells {
    set info [bench::cell_info $cell]
    set fig [figlib::read_fig [file join $figdir $cell.tcl]]
    set kit [figlib::read_fig [file join $figdir kit [figlib::peer_tag $info].tcl]]
    lappend out {*}[figlib::pending_rows $cell $fig $kit]
}
set f [open $file w]
puts $f [join $out \n]
close $f
