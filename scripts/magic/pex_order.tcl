# Puts the capacitors of an ext2spice netlist in one order: Magic writes its coupling capacitors in
# hash-table order, which changes from run to run, and ngspice's results move with the order of the
# elements (the sparse matrix is ordered differently; energies changed by up to 0.5 %). Each
# capacitor's two nodes are sorted, the lines sorted by nodes and value (a trailing `$` comment
# kept), and renumbered C0, C1, ...
# Devices and everything else keep their place; the capacitors take the place of the first one.
#   tclsh scripts/magic/pex_order.tcl IN OUT     (or `source` it and call pex_order::lines)
namespace eval pex_order {}

proc pex_order::lines {lines} {
    set caps {}
    set out {}
    set at -1
    foreach line $lines {
        if {[regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s+([^\s$]+)\s*(\$.*)?$} $line -> a b value note]} {
            if {$at < 0} { set at [llength $out] }
            lappend caps [string trimright [join [list {*}[lsort [list $a $b]] $value $note]]]
        } else {
            lappend out $line
        }
    }
    if {$at < 0} { return $out }
    set n 0
    set sorted {}
    foreach c [lsort -dictionary $caps] { lappend sorted "C$n $c"; incr n }
    return [linsert $out $at {*}$sorted]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} { puts stderr "usage: pex_order.tcl IN OUT"; exit 2 }
    lassign $argv in outfile
    set f [open $in]; set text [read $f]; close $f
    set f [open $outfile w]; puts $f [join [pex_order::lines [split [string trimright $text \n] \n]] \n]; close $f
}
