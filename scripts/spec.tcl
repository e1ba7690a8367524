#!/usr/bin/env tclsh
# Print one value of spec/signoff.tcl: tclsh scripts/spec.tcl KEY ?KEY ...?
source [file join [file dirname [file normalize [info script]]] .. spec signoff.tcl]
if {[catch {puts [dict get $spec {*}$argv]} err]} {
    puts stderr "spec: no value at '$argv'"
    exit 2
}
