#!/usr/bin/env tclsh
# The pin-access gate on a result of pin_access.tcl:
#   tclsh pin_verdict.tcl RESULT REPORT ?ORIENTS?
# Every signal pin has at least the spec's pinaccess min_points access points in each orientation
# (ORIENTS, default the spec's pinaccess orients), pin_access ran without error in each, and no OBS
# overlaps a signal pin's shape on the pin's layer (the router's analysis does not see an OBS on li1).
# Writes REPORT (one line per pin and orientation, `pass:` or `FAIL:`, the counts, `verdict: pass|FAIL`),
# prints it, exits 1 on FAIL.
source [file join [file dirname [file normalize [info script]]] pa_lib.tcl]
lassign $argv result report orients
set min [dict get $spec pinaccess min_points]
if {$orients eq ""} { set orients [dict get $spec pinaccess orients] }
set r [pa::read $result]
set cell [lindex [dict get $r cell] 0]
set lines [list "pin access of $cell: OpenROAD pin_access, at least $min access points per signal pin in $orients"]
set bad 0
proc line {ok text} {
    lappend ::lines "[expr {$ok ? {pass} : {FAIL}}]: $text"
    if {!$ok} { incr ::bad }
}
foreach e [dict get $r error] {
    lassign $e o msg
    line 0 "$o: pin_access stopped: $msg"
}
foreach o $orients {
    if {![dict exists $r place $o]} {
        set stopped [lsearch -index 0 -exact [dict get $r error] $o]
        if {$stopped < 0} { line 0 "$o: orientation not analysed" }
    }
    foreach p [dict get $r signal] {
        if {![dict exists $r pin $o $p]} {
            if {[dict exists $r place $o]} { line 0 "$o $p: no result" }
            continue
        }
        lassign [dict get $r pin $o $p] n pts nopref
        set what "$o $p: [pa::plural $n {access point}]"
        if {$n > 0} { append what ", x [join [pa::columns $pts] { }], y [join [pa::rows $pts] { }]" }
        if {$n < $min} { append what " (fewer than $min)" }
        if {$nopref ne "-" && $nopref > 0} { append what "; $nopref instance pins without a preferred point" }
        line [expr {$n >= $min}] $what
    }
}
foreach ov [dict get $r overlap] {
    lassign $ov p layer area
    line 0 "OBS on $layer overlaps $p ([format %.4f $area] um2 of the pin's shapes)"
}
# access points per pin, the orientations in the order checked
set counts {}
foreach p [dict get $r signal] {
    lappend counts "$p [join [lmap o $orients {expr {[dict exists $r pin $o $p] ? [lindex [dict get $r pin $o $p] 0] : {-}}}] /]"
}
lappend lines "access points ([join $orients /]): [join $counts {; }]"
lappend lines "verdict: [expr {$bad ? {FAIL} : {pass}}]"
set f [open $report w]; puts $f [join $lines \n]; close $f
puts [join $lines \n]
exit [expr {$bad > 0}]
