#!/usr/bin/env tclsh
# Test input of tests/checks/33_pinaccess.sh: the pin a damaged case works on.
#   tclsh pick_pin.tcl RESULT ORIENT   prints `PIN x y x y ...`: of the signal pins of a pin_access.tcl
#   result, the one with the fewest access points in ORIENT (the last such in LEF order), and its points
source [file join $::env(ROOT) scripts openroad pa_lib.tcl]
lassign $argv result o
set r [pa::read $result]
set best ""
foreach p [dict get $r signal] {
    set n [lindex [dict get $r pin $o $p] 0]
    if {$best eq "" || $n <= $fewest} { set best $p; set fewest $n }
}
set pts [lindex [dict get $r pin $o $best] 1]
puts [concat $best {*}[lmap p $pts {lrange $p 0 1}]]
