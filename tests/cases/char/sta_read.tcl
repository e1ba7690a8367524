#!/usr/bin/env tclsh
# Writes an OpenSTA script that reads one Liberty and times a netlist with one instance of each
# cell (pins from cells/<cell>/function.tcl), every input driven at the table's middle slew and
# every output loaded with the spec's output_load.
#   tclsh sta_read.tcl ROOT LIBERTY OUTDIR CELL ?CELL ...?   -> OUTDIR/top.v, OUTDIR/read.tcl
set root [lindex $argv 0]
lassign [lrange $argv 1 2] lib outdir
set cells [lrange $argv 3 end]
source [file join $root scripts char cellfunc.tcl]
source [file join $root spec signoff.tcl]
file mkdir $outdir
set ports {}; set decl {}; set insts {}
foreach c $cells {
    set cell [cellfunc::load [file join $root cells $c function.tcl]]
    set conns {}
    foreach dir {input output} key {inputs outputs} {
        foreach p [dict get $cell $key] {
            lappend ports ${c}_$p
            lappend decl "  $dir ${c}_$p;"
            lappend conns ".$p\(${c}_$p\)"
        }
    }
    lappend insts "  $c u_$c ([join $conns {, }]);"
}
set f [open [file join $outdir top.v] w]
puts $f "module top ([join $ports {, }]);"
puts $f [join $decl \n]
puts $f [join $insts \n]
puts $f "endmodule"
close $f
set slews [dict get $spec index slew]
set f [open [file join $outdir read.tcl] w]
puts $f "read_liberty $lib"
puts $f "read_verilog [file join $outdir top.v]"
puts $f "link_design top"
puts $f "set_input_transition [lindex $slews [expr {[llength $slews] / 2}]] \[all_inputs\]"
puts $f "set_load [dict get $spec sdc output_load] \[all_outputs\]"
puts $f "report_checks -unconstrained -format full"
close $f
