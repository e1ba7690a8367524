#!/usr/bin/env tclsh
# Runs every tests/checks/*.sh from the repository root, as many at a time as make's -j, and counts
# the `ok - ` and `not ok - ` lines they print. A script that exits non-zero without
# printing a `not ok` line counts as one failure. Ends with `N passed, N failed`.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
# scripts at a time: TEST_JOBS, else make's -j (from MAKEFLAGS under `make -jN test`), else one
set jobs 1
if {[info exists ::env(TEST_JOBS)]} {
    set jobs $::env(TEST_JOBS)
} elseif {[info exists ::env(MAKEFLAGS)] && [regexp {(?:^|\s)-j\s*(\d+)} $::env(MAKEFLAGS) -> n]} {
    set jobs $n
}
set ::env(ROOT) $root
if {![info exists ::env(BUILD)]} { set ::env(BUILD) [file join $root build] }
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
if {![info exists ::env(PDK)]} { set ::env(PDK) sky130A }
set scripts [lsort [glob -nocomplain tests/checks/*.sh]]
if {[llength $argv]} {
    set scripts [lmap s $scripts {expr {[lsearch -glob $argv *[file rootname [file tail $s]]*] >= 0 ? $s : [continue]}}]
}
set ::passed 0; set ::failed 0; set ::running 0
set logdir [file join $::env(BUILD) tests]
file mkdir $logdir

proc finish {chan name} {
    set out [read $chan]
    fconfigure $chan -blocking 1
    set code 0
    if {[catch {close $chan} err opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    set ok 0; set bad 0
    foreach line [split $::buf($name)$out \n] {
        if {[string match "ok - *" $line]} { incr ok; puts "$name: $line" }
        if {[string match "not ok - *" $line]} { incr bad; puts "$name: $line" }
    }
    if {$code != 0 && $bad == 0} { incr bad; puts "$name: not ok - exited $code without a failing assertion" }
    if {$ok == 0 && $bad == 0} { incr bad; puts "$name: not ok - printed no assertion" }
    incr ::passed $ok; incr ::failed $bad
    incr ::running -1
}
proc reader {chan name} {
    append ::buf($name) [read $chan]
    if {[eof $chan]} { finish $chan $name }
}
foreach s $scripts {
    while {$::running >= $jobs} { vwait ::running }
    set name [file rootname [file tail $s]]
    set ::buf($name) ""
    set chan [open "|bash $s 2> [file join $logdir $name.stderr] " r]
    fconfigure $chan -blocking 0
    fileevent $chan readable [list reader $chan $name]
    incr ::running
}
while {$::running > 0} { vwait ::running }
puts "$::passed passed, $::failed failed"
exit [expr {$::failed > 0}]
