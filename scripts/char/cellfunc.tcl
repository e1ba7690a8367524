# Cell description helpers shared by the characterizer, the Verilog writer and the tests.
# A cell is described by cells/<cell>/function.tcl (a Tcl dict `cell`: inputs, outputs, power,
# function <out> <Liberty boolean>, drive). Everything below is derived from that dict.
namespace eval cellfunc {}

# Read cells/<cell>/function.tcl (or the file given) and return the dict `cell`.
proc cellfunc::load {file} {
    if {![file exists $file]} { error "cell description missing: $file" }
    set interp [interp create]
    $interp eval [list source $file]
    set cell [$interp eval {set cell}]
    interp delete $interp
    foreach key {name inputs outputs power function} {
        if {![dict exists $cell $key]} { error "$file: no '$key' in dict cell" }
    }
    foreach out [dict get $cell outputs] {
        if {![dict exists $cell function $out]} { error "$file: no function for output $out" }
    }
    return $cell
}

# Translate a Liberty boolean (! ' & * | + ^, parentheses, pin names, 0/1) into a Tcl expr
# with the pins replaced by their values in dict `values`.
proc cellfunc::texpr {fn values} {
    set out ""
    set rest [string trim $fn]
    while {$rest ne ""} {
        if {[regexp {^\s+(.*)$} $rest -> rest]} continue
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(.*)$} $rest -> name rest]} {
            if {![dict exists $values $name]} { error "function '$fn': unknown pin $name" }
            append out [expr {[dict get $values $name] ? 1 : 0}]
        } elseif {[regexp {^([01])(.*)$} $rest -> bit rest]} {
            append out $bit
        } else {
            set c [string index $rest 0]
            set rest [string range $rest 1 end]
            switch -- $c {
                ! { append out "!" }
                & - * { append out "&&" }
                | - + { append out "||" }
                ^ { append out "^" }
                ( - ) { append out $c }
                default { error "function '$fn': unexpected character '$c'" }
            }
        }
    }
    return $out
}

# Value (0/1) of a Liberty boolean for the pin values in dict `values`.
proc cellfunc::eval {fn values} {
    return [expr "([cellfunc::texpr $fn $values]) ? 1 : 0"]
}

# Every assignment of the pins in `pins`, as a list of dicts, first pin most significant
# (0...0 first), the order of the kit's `when` lists reversed.
proc cellfunc::states {pins} {
    set n [llength $pins]
    set result {}
    for {set i 0} {$i < (1 << $n)} {incr i} {
        set d [dict create]
        set k 0
        foreach p $pins {
            dict set d $p [expr {($i >> ($n - 1 - $k)) & 1}]
            incr k
        }
        lappend result $d
    }
    return $result
}

# Liberty `when` string of a state dict, e.g. "!A&B&CIN".
proc cellfunc::when {state} {
    set terms {}
    dict for {p v} $state { lappend terms [expr {$v ? $p : "!$p"}] }
    return [join $terms &]
}

# Verilog condition of a list of side states, e.g. "(!B&&CIN)||(B&&!CIN)"; "" when the list
# covers every state of its pins (the path needs no condition).
proc cellfunc::vcond {sides} {
    if {![llength $sides]} { error "vcond: no side state" }
    set pins [dict keys [lindex $sides 0]]
    if {![llength $pins] || [llength $sides] == (1 << [llength $pins])} { return "" }
    set terms {}
    foreach s $sides {
        set lits {}
        dict for {p v} $s { lappend lits [expr {$v ? $p : "!$p"}] }
        lappend terms "([join $lits &&])"
    }
    return [join $terms ||]
}

# The switching arcs of a cell: a list of dicts {input output sense sides} with sense
# positive_unate or negative_unate and sides the list of side-input states (dicts) in which a
# change of `input` changes `output` with that sense. A non-unate pair yields two arcs.
proc cellfunc::arcs {cell} {
    set inputs [dict get $cell inputs]
    set result {}
    foreach out [dict get $cell outputs] {
        set fn [dict get $cell function $out]
        foreach in $inputs {
            set others [lsearch -all -inline -exact -not $inputs $in]
            set pos {}; set neg {}
            foreach side [cellfunc::states $others] {
                set y0 [cellfunc::eval $fn [dict merge $side [list $in 0]]]
                set y1 [cellfunc::eval $fn [dict merge $side [list $in 1]]]
                if {$y0 == $y1} continue
                if {$y1} { lappend pos $side } else { lappend neg $side }
            }
            if {[llength $pos]} { lappend result [dict create input $in output $out sense positive_unate sides $pos] }
            if {[llength $neg]} { lappend result [dict create input $in output $out sense negative_unate sides $neg] }
        }
    }
    return $result
}

# The stimulus cases: one per (input, side state). Each is a dict {input side outputs}, where
# outputs maps every output that switches to its value after the input rises.
proc cellfunc::cases {cell} {
    set inputs [dict get $cell inputs]
    set result {}
    foreach in $inputs {
        set others [lsearch -all -inline -exact -not $inputs $in]
        foreach side [cellfunc::states $others] {
            set outs [dict create]
            foreach out [dict get $cell outputs] {
                set fn [dict get $cell function $out]
                set y0 [cellfunc::eval $fn [dict merge $side [list $in 0]]]
                set y1 [cellfunc::eval $fn [dict merge $side [list $in 1]]]
                if {$y0 != $y1} { dict set outs $out $y1 }
            }
            lappend result [dict create input $in side $side outputs $outs]
        }
    }
    return $result
}
