#!/usr/bin/env tclsh
# Test input of tests/checks/33_pinaccess.sh: a damaged copy of a cell's LEF.
#   tclsh damage_lef.tcl IN.lef OUT.lef PIN KIND ARGS...
#     points X Y ...             the pin's PORT becomes one li1 square per point (um, cell coordinates),
#                                0.17 um a side (li1's minimum width, the landing of the mcon via
#                                L1M1_PR), centred on the point
#     obs LAYER                  an OBS on LAYER covers each rectangle of the pin
#     edge LAYER D               a 0.005 um (one grid step) wide OBS on LAYER along the right edge of the
#                                pin's first rectangle, D um inside it (0: touching it from outside)
# The LEF text is edited as written by Magic's `lef write` (one PORT per pin, `LAYER` and `RECT` lines).
lassign $argv in out pin kind
set args [lrange $argv 4 end]
set f [open $in]; set lines [split [read $f] \n]; close $f

# the pin's block: from `PIN name` to `END name`
set start [lsearch -exact $lines "  PIN $pin"]
set end [lsearch -exact $lines "  END $pin"]
if {$start < 0 || $end < $start} { puts stderr "damage_lef: no PIN $pin in $in"; exit 2 }
set pinrects {}
foreach l [lrange $lines $start $end] {
    if {[regexp {^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $l -> a b c d]} { lappend pinrects [list $a $b $c $d] }
}
if {![llength $pinrects]} { puts stderr "damage_lef: PIN $pin has no RECT"; exit 2 }
proc rectline {r} { return [format "        RECT %.3f %.3f %.3f %.3f ;" {*}$r] }

switch -- $kind {
    points {
        if {![llength $args] || [llength $args] % 2} { puts stderr "damage_lef: points needs X Y pairs"; exit 2 }
        set port [lsearch -exact -start $start $lines "    PORT"]
        set pend [lsearch -exact -start $port $lines "    END"]
        if {$port < 0 || $pend > $end} { puts stderr "damage_lef: PIN $pin has no PORT ... END"; exit 2 }
        set new [list "      LAYER li1 ;"]
        foreach {x y} $args {
            lappend new [rectline [list [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]]]
        }
        set lines [lreplace $lines [expr {$port + 1}] [expr {$pend - 1}] {*}$new]
    }
    obs - edge {
        lassign $args layer d
        set new [list "      LAYER $layer ;"]
        if {$kind eq "obs"} {
            foreach r $pinrects { lappend new [rectline $r] }
        } else {
            lassign [lindex $pinrects 0] x0 y0 x1 y1
            lappend new [rectline [list [expr {$x1 - $d}] $y0 [expr {$x1 - $d + 0.005}] $y1]]
        }
        set o [lsearch -exact $lines "  OBS"]
        if {$o >= 0} {
            set lines [linsert $lines [expr {$o + 1}] {*}$new]
        } else {
            set e [lsearch -regexp $lines {^END \S+$}]
            set lines [linsert $lines $e "  OBS" {*}$new "  END"]
        }
    }
    default { puts stderr "damage_lef: unknown kind $kind"; exit 2 }
}
set f [open $out w]; puts -nonewline $f [join $lines \n]; close $f
