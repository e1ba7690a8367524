#!/usr/bin/env tclsh
# Functional simulation of one cell at one corner: ngspice on the extracted netlist with parasitics
# against the cell's Verilog model (simulated in Icarus Verilog over every input state).
#   tclsh run_sim.tcl -cell CELL -corner CORNER -netlist PEX.spice -model CELL.v -dir RUNDIR -report FILE
#         ?-subckt NAME? ?-module NAME?
# Checks: every input state settles each output within tolerance level_rel of the supply from the
# expected rail; every single-input toggle (each input from each state, both directions) crosses
# 50 % exactly once on each output that must change and never on one that must not, and an output
# that must not change stays within level_rel of its rail over the whole toggle (no glitch).
# Writes the report; exits 1 if any check fails, 2 if the run itself failed.
source [file join [file dirname [file normalize [info script]]] bench.tcl]

set opt [dict create -subckt "" -module ""]
foreach {k v} $argv { dict set opt $k $v }
foreach k {-cell -corner -netlist -model -dir -report} {
    if {![dict exists $opt $k]} { puts stderr "run_sim: $k missing"; exit 2 }
}
set cell [dict get $opt -cell]
set corner [dict get $opt -corner]
set subckt [expr {[dict get $opt -subckt] ne "" ? [dict get $opt -subckt] : $cell}]
set module [expr {[dict get $opt -module] ne "" ? [dict get $opt -module] : $cell}]
set dir [file normalize [dict get $opt -dir]]
set report [dict get $opt -report]

proc write_report {lines} {
    file mkdir [file dirname $::report]
    set f [open $::report w]
    puts $f [join $lines \n]
    close $f
}

set lines [list "# Functional simulation: $cell at $corner" ""]
if {[catch {
    set info [bench::cell_info $cell]
    set inputs [dict get $info inputs]
    set outputs [dict get $info outputs]
    set n [llength $inputs]
    set truth [bench::model_truth [dict get $opt -model] $module $inputs $outputs [dict get $info power] \
                   [file join $dir truth]]
    set load [lindex [bench::spec bench loads] 0]
    set run [bench::run [dict create netlist [dict get $opt -netlist] subckt $subckt inputs $inputs \
                             outputs $outputs power [dict get $info power] corner $corner \
                             loads [list $load] leakage 0 dir [file join $dir spice]]]
    set wins [bench::windows $run]
} err]} {
    lappend lines "RESULT FAIL: the run did not complete: $err"
    write_report $lines
    puts stderr "run_sim: $cell $corner: $err"
    exit 2
}

set c [bench::corner $corner]
set vdd [dict get $run vdd]
set tol [expr {[bench::spec tolerance level_rel] * $vdd}]
lappend lines "netlist: [file normalize [dict get $opt -netlist]] (.subckt $subckt)" \
    "expected values: Icarus Verilog simulation of [file normalize [dict get $opt -model]] (module $module) over all [expr {1 << $n}] input states" \
    "conditions: process [dict get $c process], [dict get $c temperature] C, $vdd V; [expr {$load * 1000}] fF on each output;\
 input slew [bench::spec bench input_slew] ns ([bench::spec thresholds slew_lower]-[bench::spec thresholds slew_upper] %);\
 each state held [dict get $run step] ns" \
    "level check: settled output within [format %.3f $tol] V of its rail; toggle check: one [bench::spec thresholds delay] % crossing on an output that must change, none on one that must not;\
 quiet check: an output that must not change stays within [format %.3f $tol] V of its rail over the whole window (GLITCH)" \
    ""

set inst [lindex [dict get $run insts] 0]
set fails 0
set state_ok [dict create]
set toggle_ok 0
set toggle_n 0
set toggles [dict create]
set quiet_max 0.0
set quiet_at -
lappend lines "| window | inputs ([join $inputs { }]) | toggled | [join [lmap o $outputs {set o "$o (V, expected, crossings)"}] { | }] | result |" \
    "|---|---|---|[string repeat ---| [llength $outputs]]---|"
foreach w $wins {
    set s [dict get $w state]
    set k [dict get $w input]
    set exp [dict get $truth $s]
    set cells {}
    set ok 1
    foreach o $outputs e $exp oi [lsearch -all $outputs *] {
        set v [dict get $w level($inst,$o)]
        set rail [expr {$e * $vdd}]
        set lvl_ok [expr {abs($v - $rail) <= $tol}]
        set x [dict get $w cross($inst,$o)]
        set q_ok 1
        if {$k >= 0} {
            set before [lindex [dict get $truth [dict get $w from]] $oi]
            set want [expr {$before != $e ? 1 : 0}]
            set x_ok [expr {$x == $want}]
            if {!$want} {
                # a quiet output stays within the tolerance of its rail over the whole window
                set exc [expr {$e ? $vdd - [dict get $w vmin($inst,$o)] : [dict get $w vmax($inst,$o)]}]
                set q_ok [expr {abs($exc) <= $tol}]
                if {$exc > $quiet_max} { set quiet_max $exc; set quiet_at "window [dict get $w j] $o" }
            }
        } else {
            set want -
            set x_ok 1
        }
        if {!$lvl_ok || !$x_ok || !$q_ok} { set ok 0 }
        lappend cells "[format %.3f [expr {abs($v) < 0.0005 ? 0.0 : $v}]] $e $x/$want[expr {$lvl_ok ? "" : " LEVEL"}][expr {$x_ok ? "" : " CROSSING"}][expr {$q_ok ? "" : " GLITCH"}]"
    }
    set bits [join [lmap p $inputs {bench::bit $s [lsearch $inputs $p] $n}] { }]
    set tog [expr {$k < 0 ? "start" : "[lindex $inputs $k] [expr {[bench::bit $s $k $n] ? "rise" : "fall"}]"}]
    lappend lines "| [dict get $w j] | $bits | $tog | [join $cells { | }] | [expr {$ok ? "ok" : "FAIL"}] |"
    if {!$ok} { incr fails }
    # a state passes if every window ending in it passed
    if {![dict exists $state_ok $s]} { dict set state_ok $s 1 }
    if {!$ok} { dict set state_ok $s 0 }
    if {$k >= 0} {
        incr toggle_n
        dict set toggles "[dict get $w from] $k" 1
        if {$ok} { incr toggle_ok }
    }
}
set states_ok [llength [lmap {s v} $state_ok {expr {$v ? 1 : [continue]}}]]
set nstates [expr {1 << $n}]
set ntog [expr {$n * $nstates}]
# every state reached and every (state, input) toggle made exactly once
set pass [expr {$fails == 0 && [dict size $state_ok] == $nstates && $toggle_n == $ntog && [dict size $toggles] == $ntog}]
lappend lines "" "states $states_ok/$nstates right, toggles $toggle_ok/$toggle_n right (of $ntog)" \
    "quiet outputs: largest excursion from the rail [format %.4f $quiet_max] V ($quiet_at), limit [format %.3f $tol] V" \
    "RESULT [expr {$pass ? "PASS" : "FAIL"}]"
write_report $lines
puts "sim $cell $corner: [expr {$pass ? "PASS" : "FAIL"}] (states $states_ok/$nstates, toggles $toggle_ok/$ntog)"
exit [expr {$pass ? 0 : 1}]
