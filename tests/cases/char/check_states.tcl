#!/usr/bin/env tclsh
# The generated model of CELL, simulated in Icarus over every input state, against the cell's
# function (cells/<cell>/function.tcl, evaluated here).
#   tclsh check_states.tcl ROOT MODEL CELL WORKDIR      exit 1 on any wrong output
lassign $argv root model name dir
source [file join $root scripts char cellfunc.tcl]
source [file join [file dirname [file normalize [info script]]] verilog_sim.tcl]
set cell [cellfunc::load [file join $root cells $name function.tcl]]
if {[catch {set lines [sim::run $root $model $cell $dir]} err]} { puts "simulation failed: $err"; exit 1 }
set ins [dict get $cell inputs]
set bad 0; set seen 0
foreach line $lines {
    if {![regexp {^STATE ([01]+) (.*)$} $line -> bits rest]} continue
    incr seen
    set st [dict create]
    foreach p $ins b [split $bits ""] { dict set st $p $b }
    foreach kv $rest {
        lassign [split $kv =] o got
        set want [cellfunc::eval [dict get $cell function $o] $st]
        if {$got ne $want} { incr bad; puts "state [cellfunc::when $st]: $o = $got, function says $want" }
    }
}
set n [expr {1 << [llength $ins]}]
if {$seen != $n} { puts "$seen states simulated, $n expected"; exit 1 }
if {$bad} { puts "$bad wrong output(s)"; exit 1 }
puts "all $n states match the function"
