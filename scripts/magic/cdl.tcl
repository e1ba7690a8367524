#!/usr/bin/env tclsh
# Write the CDL netlist of one cell from its Magic LVS extraction (Magic has no CDL writer, so this is
# plain Tcl; it runs under tclsh). Kit conventions (sky130_fd_sc_hd.cdl): upper-case .SUBCKT/.ENDS,
# a *.PININFO line (inputs :I, outputs :O, power and wells :I), MOS devices named M..., short model
# names (nfet_01v8, pfet_01v8_hvt) with m= w= l= mult=.
# Run: tclsh scripts/magic/cdl.tcl LVS_SPICE FUNCTION_TCL OUT_CDL
lassign $argv lvs_spice function_tcl out
if {$out eq ""} { puts stderr "usage: cdl.tcl LVS_SPICE FUNCTION_TCL OUT_CDL"; exit 2 }
source $function_tcl
set cellname [dict get $cell name]

# join continuation lines
set f [open $lvs_spice]; set text [read $f]; close $f
set lines {}
foreach line [split $text \n] {
    if {[string match +* $line] && [llength $lines]} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else { lappend lines $line }
}

set pins {}; set devices {}
foreach line $lines {
    if {[regexp -nocase "^\\.subckt\\s+$cellname\\s+(.*)$" $line -> p]} { set pins $p; continue }
    if {![regexp {^[Xx]} $line]} continue
    set w [split [regsub -all {\s+} [string trim $line] " "] " "]
    lassign $w name d g s b model
    if {![regexp {^sky130_fd_pr__(.*)$} $model -> short]} { puts stderr "cdl.tcl: not a kit device: $line"; exit 1 }
    set params [dict create]
    foreach kv [lrange $w 6 end] { lassign [split $kv =] k v; dict set params $k $v }
    foreach k {w l} { if {![dict exists $params $k]} { puts stderr "cdl.tcl: no $k= in: $line"; exit 1 } }
    set mult [expr {[dict exists $params m] ? [dict get $params m] : 1}]
    set dev "M[string range $name 1 end] $d $g $s $b $short m=$mult w=[dict get $params w] l=[dict get $params l] mult=$mult"
    foreach k {ad as pd ps} { if {[dict exists $params $k]} { append dev " $k=[dict get $params $k]" } }
    lappend devices $dev
}
if {![llength $pins]} { puts stderr "cdl.tcl: no .subckt $cellname in $lvs_spice"; exit 1 }
if {![llength $devices]} { puts stderr "cdl.tcl: no device in $lvs_spice"; exit 1 }

set info {}
foreach p $pins {
    if {$p in [dict get $cell inputs] || $p in [dict get $cell power]} { lappend info $p:I
    } elseif {$p in [dict get $cell outputs]} { lappend info $p:O
    } else { puts stderr "cdl.tcl: port $p of the extraction is not a pin of $function_tcl"; exit 1 }
}
foreach p [concat [dict get $cell inputs] [dict get $cell outputs] [dict get $cell power]] {
    if {$p ni $pins} { puts stderr "cdl.tcl: pin $p of $function_tcl is not a port of the extraction"; exit 1 }
}

file mkdir [file dirname $out]
set f [open $out w]
puts $f "* CDL of $cellname from its Magic LVS extraction ([file tail $lvs_spice])"
puts $f ""
puts $f ".SUBCKT $cellname $pins"
puts $f "*.PININFO $info"
foreach dev $devices { puts $f $dev }
puts $f ".ENDS"
close $f
