#!/usr/bin/env tclsh
# Write a cell's side-by-side report and its one-page datasheet from the measured figures.
#   tclsh report.tcl -cell CELL -fig CELL.tcl -kit PEER.tcl -report OUT.md -datasheet OUT.md
#         -model CELL.v -truthdir DIR
# Every number comes from the figure files (scripts/figures/measure.tcl); nothing is typed.
source [file join [file dirname [file normalize [info script]]] figlib.tcl]

set opt [dict create]
foreach {k v} $argv { dict set opt $k $v }
foreach k {-cell -fig -kit -report -datasheet -model -truthdir} {
    if {![dict exists $opt $k]} { puts stderr "report: $k missing"; exit 2 }
}
set cell [dict get $opt -cell]
set info [bench::cell_info $cell]
set fig [figlib::read_fig [dict get $opt -fig]]
set kit [figlib::read_fig [dict get $opt -kit]]
set peer [expr {[dict exists $kit label] ? [dict get $kit label] : [dict get $kit subckt]}]
set inputs [dict get $info inputs]
set outputs [dict get $info outputs]
set loads [dict get $fig loads]
set c [bench::corner [dict get $fig corner]]

proc ratio {a b} { format %.3f [expr {double($a) / $b}] }
# one row: figure, unit scale, format, value of the cell, of the kit peer
proc row {name scale fmt a b} {
    list $name [format $fmt [expr {$a * $scale}]] [format $fmt [expr {$b * $scale}]] [ratio $a $b]
}

set rows {}
lappend rows [row "area (sites of [bench::spec library site_width] um)" 1 %.2f [dict get $fig sites] [dict get $kit sites]]
foreach li [lsearch -all $loads *] {
    lappend rows [row "worst delay, [figlib::load_ff $fig $li] fF (ps)" 1e12 %.1f \
                      [figlib::worst_delay $fig $li] [figlib::worst_delay $kit $li]]
}
foreach li [lsearch -all $loads *] {
    foreach in $inputs {
        foreach o $outputs {
            set arc [list $in $o $li]
            if {![dict exists $fig delay $arc]} continue
            lappend rows [row "delay $in->$o, [figlib::load_ff $fig $li] fF (ps)" 1e12 %.1f \
                              [dict get $fig delay $arc] [dict get $kit delay $arc]]
        }
    }
}
foreach li [lsearch -all $loads *] {
    foreach o $outputs {
        lappend rows [row "output transition $o, [figlib::load_ff $fig $li] fF (ps)" 1e12 %.1f \
                          [dict get $fig trans [list $o $li]] [dict get $kit trans [list $o $li]]]
    }
}
lappend rows [row "energy per output transition, [figlib::load_ff $fig 0] fF (fJ)" 1e15 %.2f \
                  [dict get $fig energy] [dict get $kit energy]]
lappend rows [row "leakage, average of [llength [dict get $fig leakage_states]] states (pW)" 1e12 %.2f \
                  [dict get $fig leakage] [dict get $kit leakage]]
foreach in $inputs {
    lappend rows [row "input capacitance $in (fF)" 1e15 %.3f [dict get $fig cin $in] [dict get $kit cin $in]]
}

set conditions [list \
    "corner [dict get $fig corner]: process [dict get $c process], [dict get $c temperature] C, [dict get $fig vdd] V" \
    "input slew [dict get $fig slew] ns ([bench::spec thresholds slew_lower]-[bench::spec thresholds slew_upper] %, linear ramp), ideal sources;\
 [join [lmap li [lsearch -all $loads *] {figlib::load_ff $fig $li}] { and }] fF on each output" \
    "both cells extracted by the same Magic script, parasitics: C only (no resistance)" \
    "delay: [bench::spec thresholds delay] % input to [bench::spec thresholds delay] % output, worst of rise and fall and of every side-input state;\
 transition: [bench::spec thresholds slew_lower]-[bench::spec thresholds slew_upper] % output time, worst of every switching toggle" \
    "energy per output transition: the energy drawn from VPWR (with VPB) over all [dict get $fig energy_toggles] single-input toggles\
 (each input from each state, both directions) divided by the [dict get $fig energy_transitions] output transitions they cause\
 ([dict get $kit energy_transitions] for $peer); includes charging the output load" \
    "leakage: supply power at the DC operating point, averaged over every input state" \
    "input capacitance: charge the input source delivers during a toggle of that input (until the next toggle) over the supply voltage,\
 averaged over every toggle of the input"]

# goals
set goal_lines [lmap g [figlib::goals $cell $fig $kit] {
    format "%s: goal %s, measured %s: %s" [dict get $g figure] [dict get $g goal] [dict get $g measured] \
        [expr {[dict get $g met] ? "met" : "missed (listed in FIGURES-PENDING.md)"}]
}]

proc table {header rows} {
    set out [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach r $rows { lappend out "| [join $r { | }] |" }
    return $out
}

# the report
set r [list "# $cell beside $peer" "" \
    "Measured by scripts/figures on one bench (scripts/sim/bench.tcl), the two cells in the same way; parasitics: C only." ""]
lappend r {*}[table [list figure $cell $peer "$cell / $peer"] $rows] "" "Goals:" ""
foreach g $goal_lines { lappend r "- $g" }
lappend r "" "Conditions:" ""
foreach x $conditions { lappend r "- $x" }
file mkdir [file dirname [dict get $opt -report]]
set f [open [dict get $opt -report] w]
puts $f [join $r \n]
close $f

# the datasheet
set truth [bench::model_truth [dict get $opt -model] $cell $inputs $outputs [dict get $info power] [dict get $opt -truthdir]]
set n [llength $inputs]
set f [open [dict get $fig netlist]]
set nfet 0
foreach line [split [read $f] \n] {
    if {[regexp -nocase {^x\S*\s.*\s(sky130_fd_pr__[np]fet\S*)} $line]} { incr nfet }
}
close $f
set d [list "# $cell" "" "Vadda library, SKY130 ([bench::spec library site] site, [bench::spec library row_height] um rows)." "" "## Function" ""]
foreach o $outputs { lappend d "- $o = [dict get $info function $o]" }
lappend d "" "Truth table (the Verilog model [file tail [dict get $opt -model]] simulated in Icarus Verilog):" ""
set trows {}
for {set s 0} {$s < (1 << $n)} {incr s} {
    lappend trows [concat [lmap k [lsearch -all $inputs *] {bench::bit $s $k $n}] [dict get $truth $s]]
}
lappend d {*}[table [concat $inputs $outputs] $trows]
lappend d "" "## Pins" ""
set prows {}
foreach p $inputs { lappend prows [list $p input [format %.3f [expr {[dict get $fig cin $p] * 1e15}]]] }
foreach p $outputs { lappend prows [list $p output -] }
foreach p [dict get $info power] {
    set kind [expr {[bench::supply_level $p] ? "power" : "ground"}]
    if {[regexp {^V[PN]B} $p]} { set kind "[expr {$kind eq "power" ? "n-well" : "p-well"}] bias" }
    lappend prows [list $p $kind -]
}
lappend d {*}[table {pin direction "capacitance (fF)"} $prows]
lappend d "" "## Area" "" \
    "[dict get $fig width] x [dict get $fig height] um = [format %.2f [dict get $fig sites]] sites = [format %.3f [dict get $fig area]] um2;\
 $nfet transistors (extracted netlist)." \
    "" "## Figures (measured beside $peer, ratio = $cell / $peer)" ""
set ff [lmap li [lsearch -all $loads *] {figlib::load_ff $fig $li}]
set hdr [list "arc"]
foreach x $ff { lappend hdr "delay $x fF (ps)" "ratio" }
set drows {}
foreach in $inputs {
    foreach o $outputs {
        if {![dict exists $fig delay [list $in $o 0]]} continue
        set r [list "$in->$o"]
        foreach li [lsearch -all $loads *] {
            set a [dict get $fig delay [list $in $o $li]]
            lappend r [format %.1f [expr {$a * 1e12}]] [ratio $a [dict get $kit delay [list $in $o $li]]]
        }
        lappend drows $r
    }
}
lappend d {*}[table $hdr $drows] ""
set hdr [list "output"]
foreach x $ff { lappend hdr "transition $x fF (ps)" "ratio" }
set trows {}
foreach o $outputs {
    set r [list $o]
    foreach li [lsearch -all $loads *] {
        set a [dict get $fig trans [list $o $li]]
        lappend r [format %.1f [expr {$a * 1e12}]] [ratio $a [dict get $kit trans [list $o $li]]]
    }
    lappend trows $r
}
lappend d {*}[table $hdr $trows] ""
lappend d {*}[table [list figure $cell ratio] [list \
    [list "energy per output transition, [lindex $ff 0] fF (fJ)" [format %.2f [expr {[dict get $fig energy] * 1e15}]] [ratio [dict get $fig energy] [dict get $kit energy]]] \
    [list "leakage, average of every input state (pW)" [format %.2f [expr {[dict get $fig leakage] * 1e12}]] [ratio [dict get $fig leakage] [dict get $kit leakage]]] \
    [list "area (sites)" [format %.2f [dict get $fig sites]] [ratio [dict get $fig sites] [dict get $kit sites]]] \
    {*}[lmap in $inputs {list "input capacitance $in (fF)" [format %.3f [expr {[dict get $fig cin $in] * 1e15}]] [ratio [dict get $fig cin $in] [dict get $kit cin $in]]}]]]
lappend d "" "## Conditions" ""
foreach x $conditions { lappend d "- $x" }
lappend d "" "Goals: [join $goal_lines {; }]."
file mkdir [file dirname [dict get $opt -datasheet]]
set f [open [dict get $opt -datasheet] w]
puts $f [join $d \n]
close $f
