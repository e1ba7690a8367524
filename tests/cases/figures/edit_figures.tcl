#!/usr/bin/env tclsh
# Test input of tests/checks/61_figures.sh: damaged and shifted copies of measured figures.
#   goal CELL FIGDIR OUTDIR FIGURE FACTOR
#       copy CELL.tcl and kit/PEER.tcl; FIGURE `area` sets the cell's sites to FACTOR x goal_sites,
#       `delay LI` scales the cell's delays at load LI so its worst is FACTOR x its goal (the peer's worst,
#       times goal_delay_ratio where the cell states one).
#       Prints the figure's name as a FIGURES-PENDING.md row gives it.
#   scale IN.tcl OUT.tcl FAMILY FACTOR      scale the first value of FAMILY (delay, trans, cin; leak: the leakage)
#   setrel IN.tcl LIB.tcl OUT.tcl FAMILY REL set the first value of FAMILY to (1 + REL) x LIB's
#   report IN.md OUT.md ROWTEXT FACTOR      scale the first number after ROWTEXT on its line;
#                                           prints the number before and after
source [file join $::env(ROOT) scripts figures figlib.tcl]
set argv [lassign $argv cmd]
switch -- $cmd {
    goal {
        lassign $argv cell figdir outdir figure factor
        set info [bench::cell_info $cell]
        set peer [figlib::peer_tag $info]
        file mkdir [file join $outdir kit]
        file copy -force [file join $figdir kit $peer.tcl] [file join $outdir kit $peer.tcl]
        set fig [figlib::read_fig [file join $figdir $cell.tcl]]
        set kit [figlib::read_fig [file join $figdir kit $peer.tcl]]
        switch -- [lindex $figure 0] {
            area {
                dict set fig sites [expr {[dict get $info goal_sites] * $factor}]
                set name "area"
            }
            delay {
                set li [lindex $figure 1]
                set r [expr {[dict exists $info goal_delay_ratio] ? [dict get $info goal_delay_ratio] : 1.0}]
                set f [expr {$factor * $r * [figlib::worst_delay $kit $li] / [figlib::worst_delay $fig $li]}]
                dict for {arc d} [dict get $fig delay] {
                    if {[lindex $arc 2] == $li} { dict set fig delay $arc [expr {$d * $f}] }
                }
                set name "worst delay, [figlib::load_ff $fig $li] fF"
            }
            default { error "unknown figure $figure" }
        }
        figlib::write_fig $fig [file join $outdir $cell.tcl]
        puts $name
    }
    scale {
        lassign $argv in out family factor
        set fig [figlib::read_fig $in]
        if {$family eq "leak"} {
            dict set fig leakage [expr {[dict get $fig leakage] * $factor}]
            figlib::write_fig $fig $out
            puts "leakage"
            return
        }
        set key [lindex [dict keys [dict get $fig $family]] 0]
        dict set fig $family $key [expr {[dict get $fig $family $key] * $factor}]
        figlib::write_fig $fig $out
        puts "$family [join $key /]"
    }
    setrel {
        lassign $argv in lib out family rel
        set fig [figlib::read_fig $in]
        set ref [figlib::read_fig $lib]
        set key [lindex [dict keys [dict get $ref $family]] 0]
        dict set fig $family $key [expr {[dict get $ref $family $key] * (1 + $rel)}]
        figlib::write_fig $fig $out
        puts "$family [join $key /]"
    }
    report {
        lassign $argv in out rowtext factor
        set f [open $in]
        set lines [split [read $f] \n]
        close $f
        set i [lsearch -glob $lines "*$rowtext*"]
        if {$i < 0} { error "no line with '$rowtext' in $in" }
        set line [lindex $lines $i]
        set at [expr {[string first $rowtext $line] + [string length $rowtext]}]
        regexp -start $at -indices {[0-9]+\.[0-9]+} $line where
        lassign $where a b
        set v [string range $line $a $b]
        set digits [expr {$b - [string first . $line $a]}]
        set new [format %.${digits}f [expr {$v * $factor}]]
        set line [string replace $line $a $b $new]
        lset lines $i $line
        set f [open $out w]
        puts -nonewline $f [join $lines \n]
        close $f
        puts "$v $new"
    }
    default { error "unknown command $cmd" }
}
