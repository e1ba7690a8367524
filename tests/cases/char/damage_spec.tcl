#!/usr/bin/env tclsh
# Damaged spec copy: one value changed by +10 % (for a list, its middle element), or set to VALUE.
#   tclsh damage_spec.tcl IN OUT ?-to VALUE? KEY ?KEY ...?
# The copy is the spec followed by one `dict set spec KEY... VALUE` line. Prints "<old> -> <new>".
lassign $argv in out
set keys [lrange $argv 2 end]
set to ""
if {[lindex $keys 0] eq "-to"} { set to [lindex $keys 1]; set keys [lrange $keys 2 end] }
source $in
set old [dict get $spec {*}$keys]
if {$to ne ""} {
    set new $to
} elseif {[llength $old] > 1} {
    set i [expr {[llength $old] / 2}]
    set new [lreplace $old $i $i [expr {[lindex $old $i] * 1.1}]]
} else {
    set new [expr {$old * 1.1}]
}
set f [open $in]; set text [read $f]; close $f
set f [open $out w]
puts -nonewline $f $text
puts $f "dict set spec $keys [list $new]"
close $f
puts "$keys: $old -> $new"
