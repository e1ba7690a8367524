#!/usr/bin/env tclsh
# Compares a Liberty file with a reference one:
#   tclsh scripts/char/compare_liberty.tcl REFERENCE NEW ?SPEC?
# Same structure required (groups, attributes and their order, strings, count of numbers).
# Numbers, against the reference value r (tolerances from the spec's `tolerance` entry):
#  - times (tables cell_rise, cell_fall, rise_transition, fall_transition; *max_transition;
#    in ns): |new - r| <= max(liberty_rel * |r|, liberty_abs_ns);
#  - every other number (pF, pJ, nW, um2, V, C): |new - r| <= max(liberty_rel * |r|, 1e-10),
#    relative only: 1e-10 is the last printed digit of the writer's fixed format, so the floor
#    covers rounding only, never a figure's own change.
# Prints every difference and exits 1 on any; 0 and "same within tolerance" otherwise.
set here [file dirname [file normalize [info script]]]
source [file join $here libparse.tcl]
if {[llength $argv] < 2} { puts stderr "usage: compare_liberty.tcl REFERENCE NEW ?SPEC?"; exit 2 }
lassign $argv reffile newfile specfile
if {$specfile eq ""} { set specfile [file join $here .. .. spec signoff.tcl] }
source $specfile
set rel [dict get $spec tolerance liberty_rel]
set abs_ns [dict get $spec tolerance liberty_abs_ns]
set floor 1e-10
set time_tables {cell_rise cell_fall rise_transition fall_transition}
set time_attrs {max_transition default_max_transition}

foreach which {ref new} file [list $reffile $newfile] {
    if {![file exists $file]} { puts "missing: $file"; exit 1 }
    if {[catch {set rec($which) [libparse::records [libparse::parse_file $file]]} err]} {
        puts "$file: $err"; exit 1
    }
}
set bad 0
proc report {msg} { global bad; incr bad; if {$bad <= 50} { puts $msg } }

set n [llength $rec(ref)]
if {$n != [llength $rec(new)]} { report "structure: $n records in reference, [llength $rec(new)] in new" }
set worst_rel 0.0
for {set i 0} {$i < min($n, [llength $rec(new)])} {incr i} {
    lassign [lindex $rec(ref) $i] rpath rkind rname rvals
    lassign [lindex $rec(new) $i] npath nkind nname nvals
    set where "$rpath $rkind $rname"
    if {$rpath ne $npath || $rkind ne $nkind || $rname ne $nname} {
        report "structure: record $i is '$where' in reference, '$npath $nkind $nname' in new"
        break
    }
    if {[llength $rvals] != [llength $nvals]} {
        report "$where: [llength $rvals] values in reference, [llength $nvals] in new"; continue
    }
    set is_time [expr {$rname in $time_attrs || ($rname eq "values" && [regexp {/([a-z_]+)\([^/]*\)#\d+$} $rpath -> g] && $g in $time_tables)}]
    set k 0
    foreach r $rvals v $nvals {
        if {[string is double -strict $r] && [string is double -strict $v]} {
            set lim [expr {max($rel * abs($r), $is_time ? $abs_ns : $floor)}]
            if {abs($v - $r) > $lim} {
                report "$where\[$k\]: $v vs reference $r (off [format %.4g [expr {abs($v - $r)}]], limit [format %.4g $lim])"
            }
            if {$r != 0} { set worst_rel [expr {max($worst_rel, abs($v - $r) / abs($r))}] }
        } elseif {$r ne $v} {
            report "$where\[$k\]: '$v' vs reference '$r'"
        }
        incr k
    }
}
if {$bad} {
    puts "$bad difference(s) beyond tolerance ($newfile vs $reffile)"
    exit 1
}
puts "same within tolerance: $n records, largest relative difference [format %.3g $worst_rel]"
exit 0
