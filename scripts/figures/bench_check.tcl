#!/usr/bin/env tclsh
# Bench check: a kit cell measured on this bench against the kit's own Liberty at the same point
# (OpenSTA, scripts/figures/kit_liberty.tcl): every arc delay, output transition and input
# capacitance and the cell leakage within the spec's tolerance kit_bench_rel. Prints `ok - ` / `not ok - ` lines.
#   tclsh bench_check.tcl -cell CELL -bench PEER.tcl -dir SCRATCH
# With -lib FILE -tol KEY the cell's own figures are checked against its own Liberty FILE
# within the spec's tolerance KEY.
# CELL gives the pins and the kit peer (cells/CELL/function.tcl); PEER.tcl is the peer's measure.
source [file join [file dirname [file normalize [info script]]] figlib.tcl]
set opt [dict create]
foreach {k v} $argv { dict set opt $k $v }
set cell [dict get $opt -cell]
set info [bench::cell_info $cell]
set fig [figlib::read_fig [dict get $opt -bench]]
set corner [dict get $fig corner]
if {[dict exists $opt -lib]} {
    # the cell itself against its own Liberty (-lib FILE), within tolerance -tol (a spec tolerance key)
    set peer $cell
    set lib [dict get $opt -lib]
} else {
    set peer [dict get $info kit_peer]
    if {![regexp {^(.*?)__} $peer -> kitlib]} { puts "not ok - kit peer $peer: no library prefix"; exit 1 }
    set lib [file join $bench::pdk_root $bench::pdk libs.ref $kitlib lib ${kitlib}__$corner.lib]
    # measured beside a row of the peer: the Liberty's row of the same instances
    if {[dict exists $info kit_peer_row]} { set env(KL_ROW) [dict get $info kit_peer_row] }
}
set copies [expr {[info exists env(KL_ROW)] ? [llength $env(KL_ROW)] : 1}]
set label [expr {$copies > 1 ? "$copies x $peer" : $peer}]
set dir [file normalize [dict get $opt -dir]]
file mkdir $dir
set env(KL_LIB) $lib
set env(KL_CELL) $peer
set env(KL_INPUTS) [dict get $info inputs]
set env(KL_OUTPUTS) [dict get $info outputs]
set env(KL_SLEW) [dict get $fig slew]
set env(KL_LOADS) [dict get $fig loads]
set env(KL_DIR) $dir
set env(KL_OUT) [file join $dir liberty.tcl]
# the bench's input capacitance averages rising and falling toggles: compare it with the mean of the two
set env(KL_CIN) mean
if {[catch {exec sta -no_init -no_splash -exit [file join [file dirname [info script]] kit_liberty.tcl] 2>@1} out]} {
    puts "not ok - $peer Liberty read by OpenSTA: $out"
    exit 1
}
set ref [figlib::read_fig [file join $dir liberty.tcl]]
# leakage: the Liberty's cell_leakage_power (in its leakage_power_unit of 1nW) against the bench's
# average over the input states
set f [open $lib]; set text [read $f]; close $f
set lk ""
set at [string first "cell (\"$peer\")" $text]
if {$at >= 0 && [regexp {leakage_power_unit\s*:\s*"1nW"} $text]} {
    regexp -start $at {cell_leakage_power\s*:\s*([-0-9.eE+]+)} $text -> lk
}
if {$lk eq ""} {
    puts "not ok - $peer: no cell_leakage_power in 1nW in $lib"
    exit 1
}
dict set ref leak cell [expr {$copies * $lk * 1e-9}]
dict set fig leak cell [dict get $fig leakage]
set tol [bench::spec tolerance [expr {[dict exists $opt -tol] ? [dict get $opt -tol] : "kit_bench_rel"}]]
proc name {fig family key} {
    switch $family {
        delay { return "[lindex $key 0]->[lindex $key 1] at [figlib::load_ff $fig [lindex $key 2]] fF" }
        trans { return "[lindex $key 0] at [figlib::load_ff $fig [lindex $key 1]] fF" }
        default { return $key }
    }
}
set fails 0
foreach {family unit scale} {delay ps 1e12 trans ps 1e12 cin fF 1e15 leak pW 1e12} {
    set worst ""
    set worst_dev 0
    set out {}
    foreach key [dict keys [dict get $ref $family]] {
        set r [dict get $ref $family $key]
        set m [dict get $fig $family $key]
        set dev [expr {($m - $r) / $r}]
        if {abs($dev) > $tol} {
            lappend out "[name $fig $family $key] [format %.1f [expr {$m * $scale}]] vs [format %.1f [expr {$r * $scale}]] $unit"
        }
        if {abs($dev) >= abs($worst_dev)} { set worst_dev $dev; set worst $key }
    }
    set what "$label on this bench: $family within [expr {$tol * 100}] % of its Liberty at $corner\
 ([dict size [dict get $ref $family]] values, farthest [name $fig $family $worst] [format %+.1f [expr {$worst_dev * 100}]] %)"
    if {[llength $out]} {
        puts "not ok - $what: [join $out {; }]"
        incr fails
    } else {
        puts "ok - $what"
    }
}
exit [expr {$fails > 0}]
