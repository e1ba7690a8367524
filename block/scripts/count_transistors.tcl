#!/usr/bin/env tclsh
# Transistors of an extracted block: tclsh count_transistors.tcl LAYOUT.spice TOP OUT.txt
# Reads the hierarchical netlist Magic's ext2spice writes (one .subckt per cell). A device is a
# line whose model is sky130_fd_pr__nfet_* / pfet_*; an X line naming a .subckt is an instance.
# The block's logic transistors are those of its logic-cell instances: the kit's fill, tap and
# decap cells (names *__fill_*, *__tapvpwrvgnd_*, *__decap_*) are physical-only and counted apart.
lassign $argv spice_file top out_file
set f [open $spice_file]; set text [read $f]; close $f
set text [string map {"\n+" " "} $text]
set cell ""
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    set key [string tolower [lindex $words 0]]
    if {$key eq ".subckt"} { set cell [lindex $words 1]; set fets($cell) 0; set insts($cell) {}; continue }
    if {$key eq ".ends"} { set cell ""; continue }
    if {$cell eq "" || ![string match {[xXmM]*} $key]} continue
    set model [lindex [lsearch -all -inline -not $words *=*] end]
    if {[regexp {^sky130_fd_pr__[np]fet_} $model]} {
        incr fets($cell)
    } else {
        lappend insts($cell) $model
    }
}
if {![info exists fets($top)]} { error "no .subckt $top in $spice_file" }
proc total {cell} {
    set n $::fets($cell)
    foreach sub $::insts($cell) {
        if {![info exists ::fets($sub)]} { error "instance of undefined cell $sub" }
        incr n [total $sub]
    }
    return $n
}
set logic 0; set physical 0
array set per {}
foreach sub $::insts($top) {
    if {[regexp {__(fill|tapvpwrvgnd|decap)_} $sub]} {
        incr physical [total $sub]
    } else {
        incr per($sub)
        incr logic [total $sub]
    }
}
set f [open $out_file w]
foreach sub [lsort [array names per]] { puts $f "cell $sub $per($sub) [total $sub]" }
puts $f "top_level_transistors $fets($top)"
puts $f "physical_only_transistors $physical"
puts $f "logic_transistors $logic"
puts $f "total_transistors [total $top]"
close $f
