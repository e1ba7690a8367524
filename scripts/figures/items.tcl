#!/usr/bin/env tclsh
# The request's items (spec/request_items.tcl) against the repository.
#   tclsh items.tcl coverage -request REQUEST.md ?-items FILE?
#       every word of REQUEST.md lies in a quote of an item or of the narrative, and every quote is
#       found in REQUEST.md; prints the uncovered stretches and the quotes not found, exits 1 on either
#   tclsh items.tcl status -cells "CELL..." ?-items FILE?
#       one line per item: ID built|missing, and the evidence that is missing
#   tclsh items.tcl update -pending FIGURES-PENDING.md -cells "CELL..." ?-items FILE?
#       rewrites the pending list's `not built` rows: one per item not built, in the items' order,
#       right under the table header; the figure rows stay
# -cells: the Makefile's CELLS (make -s cells-list). The evidence is read from the repository root
# (-root, default this script's repository).
set here [file dirname [file normalize [info script]]]
set opt [dict create -root [file normalize [file join $here .. ..]] -items {} -cells {} -request {} -pending {}]
set cmd [lindex $argv 0]
foreach {k v} [lrange $argv 1 end] {
    if {![dict exists $opt $k]} { puts stderr "items: unknown option $k"; exit 2 }
    dict set opt $k $v
}
set root [dict get $opt -root]
if {[dict get $opt -items] eq ""} { dict set opt -items [file join $root spec request_items.tcl] }

proc fail {msg} { puts stderr "items: $msg"; exit 2 }

# Read the items file in a safe interpreter that knows only `item`, `narrative` and Tcl's core.
proc load_items {file} {
    if {![file exists $file]} { fail "items file missing: $file" }
    set i [interp create -safe]
    $i eval {
        set ::items {}; set ::narrative {}
        proc item {id kind what where quotes built} {
            if {$kind ni {cell block view corner check fault figure study}} { error "item $id: unknown kind '$kind'" }
            foreach e $built {
                if {[lindex $e 0] ni {cell corner variant every-cell-block file grep each}} {
                    error "item $id: unknown evidence '[lindex $e 0]'"
                }
            }
            foreach it $::items { if {[dict get $it id] eq $id} { error "item $id listed twice" } }
            lappend ::items [dict create id $id kind $kind what $what where $where quotes $quotes built $built]
        }
        proc narrative {quotes} { lappend ::narrative {*}$quotes }
    }
    set f [open $file]; set text [read $f]; close $f
    if {[catch {$i eval $text} err]} { interp delete $i; fail "$file: $err" }
    set items [$i eval {set ::items}]
    set narrative [$i eval {set ::narrative}]
    interp delete $i
    return [list $items $narrative]
}

proc read_file {path} { set f [open $path]; set t [read $f]; close $f; return $t }

# ---- evidence
proc cells_of_variants {root} {
    set i [interp create]
    $i eval [list source [file join $root block variants.tcl]]
    set v [$i eval {set ::variants}]
    interp delete $i
    return $v
}
# the reason the evidence E is missing, "" when it holds
proc missing {root cells e} {
    set args [lrange $e 1 end]
    switch -- [lindex $e 0] {
        cell {
            set c [lindex $args 0]
            if {$c ni $cells} { return "$c is not in the Makefile's CELLS" }
            foreach p [list cells/$c/function.tcl views/lef/$c.lef reports/$c.md] {
                if {![file exists [file join $root $p]]} { return "$p missing" }
            }
            set spec [file join $root spec signoff.tcl]
            set i [interp create]; $i eval [list source $spec]; set corners [$i eval {dict get $spec characterized}]
            interp delete $i
            foreach k $corners {
                set lib [file join $root views lib vadda__$k.lib]
                if {![file exists $lib] || ![regexp "cell \\(\"$c\"\\)" [read_file $lib]]} {
                    return "$c missing from views/lib/vadda__$k.lib"
                }
            }
        }
        corner {
            set k [lindex $args 0]
            set i [interp create]; $i eval [list source [file join $root spec signoff.tcl]]
            set corners [$i eval {dict get $spec characterized}]; interp delete $i
            if {$k ni $corners} { return "spec/signoff.tcl does not characterize $k" }
            if {![file exists [file join $root views lib vadda__$k.lib]]} { return "views/lib/vadda__$k.lib missing" }
        }
        variant {
            set v [lindex $args 0]
            set variants [cells_of_variants $root]
            if {![dict exists $variants $v]} { return "block/variants.tcl has no variant $v" }
            foreach {kit cell} [dict get $variants $v] {
                if {$cell ni $cells} { return "variant $v maps $cell, not in CELLS" }
            }
        }
        every-cell-block {
            set placed {}
            dict for {v map} [cells_of_variants $root] { lappend placed {*}[dict values $map] }
            set absent [lmap c $cells {expr {$c in $placed ? [continue] : $c}}]
            if {[llength $absent]} { return "no block variant places [join $absent {, }]" }
        }
        file {
            if {![file exists [file join $root [lindex $args 0]]]} { return "[lindex $args 0] missing" }
        }
        grep {
            lassign $args path re
            set p [file join $root $path]
            if {![file exists $p]} { return "$path missing" }
            if {![regexp -line -- $re [read_file $p]]} { return "$path holds no line matching '$re'" }
        }
        each {
            lassign $args fmt re
            foreach c $cells {
                set path [format $fmt $c]
                set p [file join $root $path]
                if {![file exists $p]} { return "$path missing" }
                if {![regexp -line -- [format $re $c] [read_file $p]]} { return "$path holds no line matching '[format $re $c]'" }
            }
        }
    }
    return ""
}
proc item_missing {root cells item} {
    set out {}
    foreach e [dict get $item built] {
        set m [missing $root $cells $e]
        if {$m ne ""} { lappend out $m }
    }
    return $out
}

lassign [load_items [dict get $opt -items]] items narrative
set cells [dict get $opt -cells]

switch -- $cmd {
    coverage {
        set req [dict get $opt -request]
        if {$req eq "" || ![file exists $req]} { fail "coverage: -request FILE needed (the copy of REQUEST.md)" }
        set text [read_file $req]
        set covered [lrepeat [string length $text] 0]
        set bad 0
        set quotes $narrative
        foreach it $items { lappend quotes {*}[dict get $it quotes] }
        foreach q $quotes {
            set start 0; set found 0
            while {[set at [string first $q $text $start]] >= 0} {
                set found 1
                for {set k $at} {$k < $at + [string length $q]} {incr k} { lset covered $k 1 }
                set start [expr {$at + 1}]
            }
            if {!$found} { puts "quote not in the request: \"$q\""; incr bad }
        }
        # stretches of uncovered text that hold a word
        set n [string length $text]
        for {set k 0} {$k < $n} {incr k} {
            if {[lindex $covered $k]} continue
            set s $k
            while {$k < $n && ![lindex $covered $k]} { incr k }
            set piece [string range $text $s [expr {$k - 1}]]
            if {[regexp {[[:alnum:]]} $piece]} {
                puts "not an item nor narrative: \"[string trim $piece]\""
                incr bad
            }
        }
        set nq [llength $quotes]
        if {$bad} { puts "coverage: $bad fault(s)"; exit 1 }
        puts "coverage: every word of $req lies in one of $nq quotes ([llength $items] items)"
    }
    status {
        foreach it $items {
            set m [item_missing $root $cells $it]
            if {[llength $m]} {
                puts "[dict get $it id] missing: [join $m {; }]"
            } else {
                puts "[dict get $it id] built"
            }
        }
    }
    update {
        set file [dict get $opt -pending]
        if {$file eq "" || ![file exists $file]} { fail "update: -pending FILE needed" }
        set lines [split [string trimright [read_file $file] \n] \n]
        set sep [lsearch -regexp $lines {^\|\s*-+\s*\|}]
        if {$sep < 0} { fail "$file has no table header" }
        set rows {}
        foreach it $items {
            if {![llength [item_missing $root $cells $it]]} continue
            lappend rows "| [dict get $it id] | not built | [dict get $it what] | - | [dict get $it where] |"
        }
        set kept [lmap l [lrange $lines $sep+1 end] {
            expr {[string trim [lindex [split $l |] 2]] eq "not built" ? [continue] : $l}
        }]
        set f [open $file.tmp w]
        puts $f [join [concat [lrange $lines 0 $sep] $rows $kept] \n]
        close $f
        file rename -force $file.tmp $file
    }
    default { fail "usage: items.tcl coverage|status|update ?options?" }
}
