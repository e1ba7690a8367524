#!/usr/bin/env tclsh
# Writes one variant of the block netlist: tclsh netlist_variant.tcl SOURCE.v VARIANT OUT.v
# The source instantiates the kit full adder; a variant only renames that cell (block/variants.tcl).
lassign $argv source_v variant out_v
source [file join [file dirname [file normalize [info script]]] .. variants.tcl]
set kit_fa [dict get $variants kit fa_cell]
set fa [dict get $variants $variant fa_cell]
set f [open $source_v]; set text [read $f]; close $f
set n [regexp -all "(?n)^\\s*$kit_fa\\s" $text]
if {$n != 8} { error "expected 8 $kit_fa instances in $source_v, found $n" }
set text [regsub -all "(?n)^(\\s*)${kit_fa}(\\s)" $text "\\1$fa\\2"]
set f [open $out_v w]; puts -nonewline $f $text; close $f
