#!/usr/bin/env tclsh
# Characterizes the cells at one corner and writes $LIBREF/lib/vadda__<corner>.lib.
#   tclsh scripts/char/characterize.tcl CORNER ?-cells "CELL ..."? ?-spicedir DIR? ?-magdir DIR?
#                                              ?-out FILE? ?-run DIR? ?-library NAME?
#                                              ?-function_from "CELL OTHER ..."?
# CORNER: a name of `dict corners` in spec/signoff.tcl. Netlists: <spicedir>/<cell>.pex.spice
# (default $LIBREF/spice); layouts for the area: <magdir>/<cell>.mag (default cells/<cell>/).
# -library: the Liberty library name (default <spec library name>__<corner>).
# -function_from: CELL takes its pins and functions from cells/OTHER/function.tcl, under its own
# name (a kit cell characterized beside the Vadda cell of the same function).
# Models: $MODELS_DIR/<process>.spice (default $BUILD/models, written by mk/01_models.mk).
# The run folder (default $WORK/char/<corner>) gets a .spiceinit (one thread), one circuit per
# cell, the control deck char.cir and ngspice's output (ngspice.log) and warnings (ngspice.err); ONE
# ngspice session runs the whole corner.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
foreach f {cellfunc deck results liberty} { source [file join $here $f.tcl] }

proc env_or {name default} { expr {[info exists ::env($name)] && $::env($name) ne "" ? $::env($name) : $default} }
proc fail {msg} { puts stderr "characterize: $msg"; exit 2 }

set build [env_or BUILD [file join $root build]]
set libref [env_or LIBREF [file join $build libs.ref vadda]]
set work [env_or WORK [file join $build work]]
set kit [file join [env_or PDK_ROOT /opt/pdk] [env_or PDK sky130A]]
if {![file isdirectory [file join $kit libs.tech combined]]} {
    fail "process kit not found: [file join $kit libs.tech combined] is missing (set PDK_ROOT and PDK)"
}
# the kit's models of each process, narrowed to the template's devices (mk/01_models.mk)
set models_dir [env_or MODELS_DIR [file join $build models]]

source [file join $root spec signoff.tcl]
if {[llength $argv] < 1 || [llength $argv] % 2 == 0} {
    fail "usage: characterize.tcl CORNER ?-cells LIST? ?-spicedir DIR? ?-magdir DIR? ?-out FILE? ?-run DIR?\
 ?-library NAME? ?-function_from {CELL OTHER ...}?"
}
set cname [lindex $argv 0]
if {![dict exists $spec corners $cname]} {
    fail "unknown corner '$cname': spec/signoff.tcl defines [join [dict keys [dict get $spec corners]] {, }]"
}
set corner [dict get $spec corners $cname]
set models [file join $models_dir [dict get $corner process].spice]
if {![file exists $models]} { fail "models missing: $models (make models)" }
set opts [dict create -cells {} -spicedir [file join $libref spice] -magdir {} \
    -out [file join $libref lib [dict get $spec library name]__$cname.lib] -run [file join $work char $cname] \
    -library [dict get $spec library name]__$cname -function_from {}]
foreach {k v} [lrange $argv 1 end] {
    if {![dict exists $opts $k]} { fail "unknown option $k" }
    dict set opts $k $v
}
if {[llength [dict get $opts -function_from]] % 2} { fail "-function_from takes pairs CELL OTHER" }
set cells [dict get $opts -cells]
if {![llength $cells]} {
    set cells [lsort [lmap f [glob -nocomplain [file join $root cells * function.tcl]] {file tail [file dirname $f]}]]
}
if {![llength $cells]} { fail "no cells" }

# Cell width from the layout's FIXED_BBOX (Magic units: 0.01 um x magscale); the height must be
# the spec's row height.
proc cell_area {magfile spec} {
    if {![file exists $magfile]} { error "layout missing: $magfile" }
    set f [open $magfile]; set text [read $f]; close $f
    set scale 1.0
    if {[regexp -line {^magscale\s+(\d+)\s+(\d+)} $text -> a b]} { set scale [expr {double($a) / $b}] }
    if {![regexp -line {^string FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $text -> x0 y0 x1 y1]} {
        error "$magfile: no FIXED_BBOX property"
    }
    set unit [expr {0.01 * $scale}]
    set w [expr {($x1 - $x0) * $unit}]
    set h [expr {($y1 - $y0) * $unit}]
    set row [dict get $spec library row_height]
    if {abs($h - $row) > 1e-6} { error "$magfile: FIXED_BBOX height $h um is not the row height $row um" }
    return [expr {$w * $row}]
}

set run [dict get $opts -run]
file mkdir $run
set fh [open [file join $run .spiceinit] w]; puts $fh "set num_threads=1"; close $fh
set control {}
set descr [dict create]
set areas [dict create]
set rails {}
foreach c $cells {
    if {[catch {
        set from [expr {[dict exists $opts -function_from $c] ? [dict get $opts -function_from $c] : $c}]
        set cell [cellfunc::load [file join $root cells $from function.tcl]]
        if {[dict get $cell name] ne $from} { error "cells/$from/function.tcl names the cell [dict get $cell name]" }
        dict set cell name $c
        set magdir [dict get $opts -magdir]
        set mag [expr {$magdir eq "" ? [file join $root cells $c $c.mag] : [file join $magdir $c.mag]}]
        dict set areas $c [cell_area $mag $spec]
        set netlist [file normalize [file join [dict get $opts -spicedir] $c.pex.spice]]
        if {![file exists $netlist]} { error "extracted netlist missing: $netlist" }
        set circuit [file join $run $c.cir]
        deck::write_circuit $circuit $cell $netlist $corner $models
        lappend control {*}[deck::cell_control $cell $circuit $spec $corner]
    } err]} { fail $err }
    dict set descr $c $cell
    foreach p [dict get $cell power] { if {$p ni $rails} { lappend rails $p } }
}
deck::write_control [file join $run char.cir] $control $cname

set log [file join $run ngspice.log]
set t0 [clock milliseconds]
set ::env(OMP_NUM_THREADS) 1
# a safety net only, from the count of transients: a transient takes some 0.05 s, the net allows 2 s
set ntran [tcl::mathop::+ {*}[lmap c $cells {llength [deck::runs [dict get $descr $c]]}]]
set ntran [expr {$ntran * [llength [dict get $spec index slew]] * [llength [dict get $spec index load]]}]
# stdout (the deck's echo lines, parsed) and stderr (ngspice's warnings) go to separate files: written
# to one file, an unbuffered warning can land inside a buffered echo line and split it (the BSIM4
# "Eta0 is negative" checks of vadda_pp4_1's 0.42 um NMOS at ss_100C_1v60 did)
set status [catch {exec sh -c "cd '$run' && exec timeout [expr {60 + 2 * $ntran}] ngspice -b char.cir > ngspice.log 2> ngspice.err"} err]
set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
if {[catch {set data [results::parse_log $log]} perr]} {
    fail "$cname: $perr (ngspice status $status; see $log and ngspice.err beside it)"
}

set lines [liberty::header $spec $cname [dict get $opts -library] $rails]
foreach c $cells {
    if {[catch {set fig [results::reduce [dict get $descr $c] $data $spec $corner]} err]} {
        fail "$cname: $err"
    }
    lappend lines {*}[liberty::cell $spec [dict get $descr $c] $fig [dict get $areas $c]]
}
lappend lines "\}"

set out [dict get $opts -out]
file mkdir [file dirname $out]
set tmp $out.tmp
set fh [open $tmp w]
fconfigure $fh -translation lf
puts $fh [join $lines \n]
close $fh
file rename -force $tmp $out
puts "characterize: $cname: [llength $cells] cell(s), ngspice [format %.1f $seconds] s, wrote $out"
