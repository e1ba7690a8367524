#!/usr/bin/env tclsh
# LVS sign-off of one cell: Netgen compares the Magic LVS extraction with the hand-written schematic
# under the kit's sky130A_setup.tcl, and the extraction's devices are counted against function.tcl.
# Netgen exits 0 whatever the result, so the verdict is read from its report and its JSON:
#   unique match = report's final result "Circuits match uniquely." with no property errors, and in the
#   JSON equal device counts and net counts, no bad nets or elements, no property errors, pins paired.
# Port order: the .subckt pin order of the extraction (Magic's port indices) equals the schematic's
# (Netgen pairs pins by name and ignores their order; simulations bind them by position).
# Devices: exactly `transistors` of function.tcl, each sky130_fd_pr__nfet_01v8 or __pfet_01v8_hvt.
# Writes REPORT_DIR/<cell>.lvs.txt (Netgen), <cell>.lvs.json (Netgen), <cell>.lvs.summary (verdict lines,
# also printed). Exit 0 only if every check passes.
# Run: tclsh scripts/netgen/lvs.tcl LAYOUT_SPICE SCHEMATIC_SPICE FUNCTION_TCL REPORT_DIR
package require json
lassign $argv layout schematic function_tcl report_dir
if {$report_dir eq ""} {
    puts stderr "usage: lvs.tcl LAYOUT_SPICE SCHEMATIC_SPICE FUNCTION_TCL REPORT_DIR"; exit 2
}
set allowed_models {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt}
set setup [file join $::env(PDK_ROOT) $::env(PDK) libs.tech netgen $::env(PDK)_setup.tcl]
source $function_tcl
set name [dict get $cell name]
set layout [file normalize $layout]; set schematic [file normalize $schematic]
file mkdir $report_dir
set report_dir [file normalize $report_dir]
set txt  [file join $report_dir $name.lvs.txt]
set json [file join $report_dir $name.lvs.json]
file delete -force $txt $json

set summary {}
proc verdict {key ok text} {
    lappend ::summary "$key: [expr {$ok ? {pass} : {FAIL}}] - $text"
    if {!$ok} { set ::failed 1 }
}
set failed 0

# --- Netgen
cd $report_dir
if {[catch {exec netgen -batch lvs "$layout $name" "$schematic $name" $setup $txt -json \
        > [file join $report_dir $name.netgen.log] 2>@1} err]} {
    verdict lvs 0 "netgen did not run: $err"
} elseif {![file exists $txt] || ![file exists $json]} {
    verdict lvs 0 "netgen wrote no report ($txt, $json)"
} else {
    set f [open $txt]; set report [read $f]; close $f
    set final ""
    foreach {-> r} [regexp -all -inline {Final result:\s*([^\n]*)} $report] { set final [string trim $r] }
    set prop_errors [regexp {Property errors were found} $report]
    set f [open $json]; set top [lindex [::json::json2dict [read $f]] end]; close $f
    set problems {}
    if {$final ne "Circuits match uniquely."} { lappend problems "final result '$final'" }
    if {$prop_errors} { lappend problems "property errors" }
    if {![dict exists $top name] || [lindex [dict get $top name] 0] ne $name} {
        lappend problems "JSON has no entry for $name"
    } else {
        lassign [dict get $top devices] d1 d2
        if {[lsort -index 0 $d1] ne [lsort -index 0 $d2]} { lappend problems "device classes differ ($d1 / $d2)" }
        lassign [dict get $top nets] n1 n2
        if {$n1 != $n2} { lappend problems "nets $n1 vs $n2" }
        foreach k {badnets badelements} {
            if {[llength [dict get $top $k]]} { lappend problems "$k [llength [dict get $top $k]]" }
        }
        if {[dict exists $top properties] && [llength [dict get $top properties]]} {
            lappend problems "property mismatches [llength [dict get $top properties]]"
        }
        lassign [dict get $top pins] p1 p2
        if {$p1 ne $p2 || [lsearch -glob $p2 "(no matching pin)"] >= 0 || [lsearch -glob $p1 "(no matching pin)"] >= 0} {
            lappend problems "pins not paired ($p1 / $p2)"
        }
    }
    if {[llength $problems]} {
        verdict lvs 0 "mismatch: [join $problems {; }]"
    } else {
        verdict lvs 1 "unique match ($n1 nets, [llength $p1] pins)"
    }
}

# --- port order, extraction against schematic
proc subckt_pins {file name} {
    set f [open $file]; set text [read $f]; close $f
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s+(.*)$" [string trim $line] -> pins]} {
            return [lmap p [split [regsub -all {\s+} [string trim $pins] " "] " "] {
                expr {[string match *=* $p] ? [continue] : $p}}]
        }
    }
    return {}
}
set lay_pins [subckt_pins $layout $name]
set sch_pins [subckt_pins $schematic $name]
verdict ports [expr {[llength $lay_pins] && $lay_pins eq $sch_pins}] \
    "extraction .subckt {$lay_pins}, schematic .subckt {$sch_pins}"

# --- device count of the extraction
set f [open $layout]; set text [read $f]; close $f
set count 0; set bad {}; set per [dict create]
foreach line [split $text \n] {
    if {![regexp {^[XxMm]} $line]} continue
    set model [lindex [regsub -all {\s+} [string trim $line] " "] 5]
    incr count
    dict incr per $model
    if {$model ni $allowed_models} { lappend bad "[lindex $line 0] $model" }
}
set expected [dict get $cell transistors]
verdict devices [expr {$count == $expected}] "$count devices in the extraction, function.tcl says $expected"
verdict models [expr {[llength $bad] == 0 && $count > 0}] \
    "[join [lmap {m n} $per {list $m $n}] {, }][expr {[llength $bad] ? "; not allowed: [join $bad {, }]" : ""}]"

set f [open [file join $report_dir $name.lvs.summary] w]
puts $f [join $summary \n]; close $f
puts [join $summary \n]
exit $failed
