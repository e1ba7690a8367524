# Shared by the figures scripts: reading measured figures, the goals, number formats.
source [file join [file dirname [file dirname [file normalize [info script]]]] sim bench.tcl]
namespace eval figlib {}

proc figlib::read_fig {file} {
    set f [open $file]
    set fig [dict create]
    foreach line [split [read $f] \n] {
        if {[string trim $line] eq ""} continue
        dict set fig [lindex $line 0] [lindex $line 1]
    }
    close $f
    return $fig
}

proc figlib::write_fig {fig file} {
    set f [open $file w]
    foreach {k v} $fig { puts $f [list $k $v] }
    close $f
}

# Worst delay over every arc at load index li.
proc figlib::worst_delay {fig li} {
    tcl::mathfunc::max {*}[lmap {arc d} [dict get $fig delay] {expr {[lindex $arc 2] == $li ? $d : [continue]}}]
}

proc figlib::load_ff {fig li} { format %g [expr {[lindex [dict get $fig loads] $li] * 1000}] }

# The name of the kit peer's figure file (kit/<tag>.tcl): the kit_peer, or <kit_peer>_row<N> when the
# cell is measured beside a row of N of them (kit_peer_row).
proc figlib::peer_tag {info} {
    set peer [dict get $info kit_peer]
    if {[dict exists $info kit_peer_row]} { return ${peer}_row[llength [dict get $info kit_peer_row]] }
    return $peer
}

# The goals of a cell: a list of dicts {figure goal measured met}, from cells/<cell>/function.tcl
# (goal_sites: area; kit_peer: the worst delay at every bench load is no more than the peer's, or than
# goal_delay_ratio times it where the cell states one).
proc figlib::goals {cell fig kit} {
    set info [bench::cell_info $cell]
    set out {}
    if {[dict exists $info goal_sites]} {
        set g [dict get $info goal_sites]
        set m [dict get $fig sites]
        lappend out [dict create figure "area" goal "<= $g sites" \
                         measured "[format %.2f $m] sites" met [expr {$m <= $g}]]
    }
    if {[dict exists $info kit_peer]} {
        set peer [expr {[dict exists $kit label] ? [dict get $kit label] : [dict get $info kit_peer]}]
        set r [expr {[dict exists $info goal_delay_ratio] ? [dict get $info goal_delay_ratio] : 1.0}]
        set x [expr {$r == 1.0 ? "" : "$r x "}]
        foreach li [lsearch -all [dict get $fig loads] *] {
            set m [worst_delay $fig $li]
            set k [worst_delay $kit $li]
            lappend out [dict create figure "worst delay, [load_ff $fig $li] fF" \
                             goal "<= $x$peer ([format %.1f [expr {$r * $k * 1e12}]] ps)" \
                             measured "[format %.1f [expr {$m * 1e12}]] ps ([format %.3f [expr {$m / $k}]]x)" \
                             met [expr {$m <= $r * $k}]]
        }
    }
    return $out
}

# The FIGURES-PENDING.md rows of a cell: one per missed goal.
proc figlib::pending_rows {cell fig kit} {
    set rows {}
    foreach g [goals $cell $fig $kit] {
        if {[dict get $g met]} continue
        lappend rows "| $cell | [dict get $g figure] | [dict get $g goal] | [dict get $g measured] | reports/$cell.md |"
    }
    return $rows
}
