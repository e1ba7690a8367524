#!/usr/bin/env tclsh
# Bench check: a kit cell measured on this bench against the kit's own Liberty at the same point
# (OpenSTA, scripts/figures/kit_liberty.tcl): every arc delay, output transition and input
# capacitance within the spec's tolerance kit_bench_rel, and the cell leakage within it of the kit's own
# netlist at DC (the kit's Liberty leakage came from other models). Prints `ok - ` / `not ok - ` lines.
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
# the arcs the bench measured: every one must be in the Liberty
set env(KL_PAIRS) [lsort -unique [lmap key [dict keys [dict get $fig delay]] {lrange $key 0 1}]]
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
set liberty_leak [expr {$copies * $lk * 1e-9}]
if {[dict exists $opt -lib]} {
    dict set ref leak cell $liberty_leak
} else {
    # a kit cell's leakage against the kit's own netlist (libs.ref/<lib>/spice, no parasitics) at the DC
    # operating point of every input state, with the kit's full model library at the corner: the kit's
    # Liberty leakage was characterized with other models (sky130_fd_sc_hd__and2_1 in state A&B: 1.47 pW
    # there, 8.3 pW with these), so it is printed beside, not compared
    set c [bench::corner $corner]
    set sp [file join $bench::pdk_root $bench::pdk libs.ref $kitlib spice $kitlib.spice]
    set lines [list "* leakage of $label from the kit's netlist" \
        ".lib [file join $bench::pdk_root $bench::pdk libs.tech combined sky130.lib.spice] [dict get $c process]" \
        ".include $sp" ".temp [dict get $c temperature]" "Vsup vsup 0 [dict get $c voltage]"]
    set row [expr {[info exists env(KL_ROW)] ? $env(KL_ROW) : [list [concat {*}[lmap p [concat [dict get $info inputs] [dict get $info outputs]] {list $p $p}]]]}]
    set ins [dict get $info inputs]
    foreach p $ins { lappend lines "V_$p in_$p 0 0" }
    foreach map $row i [lsearch -all $row *] {
        set pins [bench::subckt_ports $sp $peer]
        set nodes [lmap p $pins {
            if {[dict exists $map $p]} { set q [dict get $map $p]; expr {$q in $ins ? "in_$q" : "out${i}_$q"}
            } elseif {$p in {VPWR VPB}} { set _ vsup } elseif {$p in {VGND VNB}} { set _ 0
            } else { puts "not ok - $peer pin $p not mapped"; exit 1 }
        }]
        lappend lines "X$i [join $nodes { }] $peer"
    }
    lappend lines ".control" "option gmin=1e-15"
    set n [llength $ins]
    for {set st 0} {$st < (1 << $n)} {incr st} {
        foreach p $ins k [lsearch -all $ins *] {
            lappend lines "alter v_$p dc=[expr {(($st >> ($n - 1 - $k)) & 1) * [dict get $c voltage]}]"
        }
        lappend lines "op" "let p = -v(vsup) * vsup#branch" "echo \"LEAK $st \$&p\""
    }
    lappend lines "quit" ".endc" ".end"
    set f [open [file join $dir leak.sp] w]; puts $f [join $lines \n]; close $f
    set f [open [file join $dir .spiceinit] w]; puts $f "set num_threads=1"; close $f
    catch {exec sh -c "cd '$dir' && exec ngspice -b leak.sp 2>leak.err"} out
    set ps [lmap {- v} [regexp -all -inline -line {^LEAK \d+ (\S+)} $out] {set v}]
    if {[llength $ps] != (1 << $n)} { puts "not ok - $label leakage from the kit's netlist: [llength $ps] states of [expr {1 << $n}] ([file join $dir leak.sp])"; exit 1 }
    dict set ref leak cell [expr {[tcl::mathop::+ {*}$ps] / [llength $ps]}]
}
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
    set against [expr {$family eq "leak" && ![dict exists $opt -lib] ? "the kit's netlist at DC (its Liberty: [format %.2f [expr {$liberty_leak * 1e12}]] pW)" : "its Liberty"}]
    set what "$label on this bench: $family within [expr {$tol * 100}] % of $against at $corner\
 ([dict size [dict get $ref $family]] values, farthest [name $fig $family $worst] [format %+.1f [expr {$worst_dev * 100}]] %)"
    if {[llength $out]} {
        puts "not ok - $what: [join $out {; }]"
        incr fails
    } else {
        puts "ok - $what"
    }
}
exit [expr {$fails > 0}]
