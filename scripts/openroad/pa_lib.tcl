# Reading the result file of pin_access.tcl (one Tcl list per line) into a dict:
#   cell {name W H}  orients {...}  signal {...}  met1 {pins obs total rails cellarea}
#   met1tracks {{track ys} {free track ys}} (horizontal met1 tracks across the cell, um)
#   met1pin {PIN area ...}  overlap {{PIN layer area} ...}  error {{ORIENT message} ...}
#   place {ORIENT {insts phases}}  pin {ORIENT {PIN {count points nopref}}}
source [file join [file dirname [file normalize [info script]]] .. .. spec signoff.tcl]
namespace eval pa {}
proc pa::read {file} {
    set r [dict create overlap {} error {} pin {} place {} met1pin {}]
    set f [open $file]
    foreach line [split [string trimright [::read $f] \n] \n] {
        set rest [lassign $line kind]
        switch -- $kind {
            cell    { dict set r cell $rest }
            orients { dict set r orients [lindex $rest 0] }
            signal  { dict set r signal [lindex $rest 0] }
            setup   { dict set r setup $rest }
            met1    { dict set r met1 $rest }
            met1pin { dict set r met1pin [lindex $rest 0] [lindex $rest 1] }
            met1tracks { dict set r met1tracks $rest }
            overlap { dict lappend r overlap $rest }
            error   { dict lappend r error $rest }
            place   { lassign $rest o insts phases; dict set r place $o [list $insts $phases] }
            pin     { lassign $rest o p n pts nopref; dict set r pin $o $p [list $n $pts $nopref] }
            default { close $f; error "pa::read: unknown record '$kind' in $file" }
        }
    }
    close $f
    foreach k {cell orients signal met1 met1tracks} {
        if {![dict exists $r $k]} { error "pa::read: $file has no '$k' record" }
    }
    return $r
}
# distinct x and y of a pin's access points (um, as written)
proc pa::columns {pts} { lsort -real -unique [lmap p $pts {lindex $p 0}] }
proc pa::rows {pts}    { lsort -real -unique [lmap p $pts {lindex $p 1}] }
proc pa::plural {n word} { return "$n $word[expr {$n == 1 ? {} : {s}}]" }
