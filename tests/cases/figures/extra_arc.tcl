#!/usr/bin/env tclsh
# Test input of tests/checks/61_figures.sh: a copy of a cell's measured figures with one delay added on
# a pin pair (input, output) that the bench did not measure (no single-input toggle of the model switches
# that output), at every load, equal to the first measured delay at that load.
#   tclsh extra_arc.tcl CELL IN.tcl OUT.tcl
# Prints the pair as IN->OUT, or nothing (and writes nothing) when the bench measured every pair.
source [file join $::env(ROOT) scripts figures figlib.tcl]
lassign $argv cell in out
set info [bench::cell_info $cell]
set fig [figlib::read_fig $in]
set delay [dict get $fig delay]
set measured [lsort -unique [lmap key [dict keys $delay] {lrange $key 0 1}]]
foreach i [dict get $info inputs] {
    foreach o [dict get $info outputs] {
        if {[list $i $o] in $measured} continue
        foreach li [lsearch -all [dict get $fig loads] *] {
            set first [lindex [lmap {key d} $delay {expr {[lindex $key 2] == $li ? $d : [continue]}}] 0]
            dict set delay [list $i $o $li] $first
        }
        dict set fig delay $delay
        figlib::write_fig $fig $out
        puts "$i->$o"
        exit 0
    }
}
