#!/usr/bin/env tclsh
# Damaged spec copy: one value changed by +10 % (for a list, its middle element).
#   tclsh damage_spec.tcl IN OUT KEY ?KEY ...?
# The copy is the spec followed by one `dict set spec KEY... VALUE` line. Prints "<old> -> <new>".
lassign $argv in out
set keys [lrange $argv 2 end]
source $in
set old [dict get $spec {*}$keys]
if {[llength $old] > 1} {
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
