# The bench's own reader of the Liberty format (groups, simple and complex attributes).
# A group is a dict: type, args, attrs (simple attribute -> value), complex (name -> list of arg lists),
# groups (list of sub-groups in file order). Written from the format, shares nothing with scripts/char.
namespace eval liberty {}

# Text of the library header plus one cell, so a large library (the kit's) is not parsed whole.
proc liberty::slice {text cell} {
    set first [regexp -inline -indices {\n\s*cell\s*\(} $text]
    if {$first eq ""} { error "liberty: no cell in the library" }
    set head [string range $text 0 [lindex $first 0 0]]
    set pat "\\n\\s*cell\\s*\\(\\s*\"?[string map {. \\.} $cell]\"?\\s*\\)\\s*\\u007b"
    if {![regexp -indices $pat $text where]} { error "liberty: cell $cell not found" }
    set open [lindex $where 1]
    set depth 0
    set n [string length $text]
    for {set i $open} {$i < $n} {incr i} {
        set c [string index $text $i]
        if {$c eq "\{"} { incr depth } elseif {$c eq "\}"} { incr depth -1; if {$depth == 0} break }
    }
    return "$head[string range $text [lindex $where 0] $i]\n\}\n"
}

proc liberty::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    regsub -all {\\\s*\n} $text " " text
    return [regexp -all -inline {"[^"]*"|[(){};:,]|[^\s(){};:,"]+} $text]
}

proc liberty::unquote {t} {
    if {[string index $t 0] eq "\""} { return [string range $t 1 end-1] }
    return $t
}

# Parse a token list from position pos; returns {group nextpos}.
proc liberty::parse_group {toks pos} {
    set type [lindex $toks $pos]
    lassign [parse_args $toks [expr {$pos + 1}]] args pos
    if {[lindex $toks $pos] ne "\{"} { error "liberty: expected \{ after $type ($args)" }
    incr pos
    set g [dict create type $type args $args attrs {} complex {} groups {}]
    while {[lindex $toks $pos] ne "\}"} {
        if {$pos >= [llength $toks]} { error "liberty: unexpected end inside $type ($args)" }
        set name [lindex $toks $pos]
        set next [lindex $toks [expr {$pos + 1}]]
        if {$next eq ":"} {
            set value [unquote [lindex $toks [expr {$pos + 2}]]]
            set pos [expr {$pos + 3}]
            # values may run over several tokens until ';' (e.g. a function without quotes)
            while {[lindex $toks $pos] ne ";" && [lindex $toks $pos] ne "\}"} {
                append value " " [unquote [lindex $toks $pos]]; incr pos
            }
            if {[lindex $toks $pos] eq ";"} { incr pos }
            dict set g attrs $name $value
        } elseif {$next eq "("} {
            lassign [parse_args $toks [expr {$pos + 1}]] cargs after
            if {[lindex $toks $after] eq "\{"} {
                lassign [parse_group $toks $pos] sub pos
                dict lappend g groups $sub
            } else {
                set seen [expr {[dict exists $g complex $name] ? [dict get $g complex $name] : {}}]
                dict set g complex $name [lappend seen $cargs]
                set pos $after
                if {[lindex $toks $pos] eq ";"} { incr pos }
            }
        } else {
            error "liberty: cannot read '$name $next' inside $type ($args)"
        }
    }
    return [list $g [expr {$pos + 1}]]
}

# '(' a , b , ... ')' -> {args nextpos}; empty parentheses give an empty list.
proc liberty::parse_args {toks pos} {
    if {[lindex $toks $pos] ne "("} { error "liberty: expected ( at token $pos" }
    incr pos
    set args {}
    set cur ""
    set have 0
    while {[set t [lindex $toks $pos]] ne ")"} {
        if {$pos >= [llength $toks]} { error "liberty: unterminated argument list" }
        if {$t eq ","} { lappend args $cur; set cur ""; set have 0 } else {
            set cur [expr {$have ? "$cur [unquote $t]" : [unquote $t]}]; set have 1
        }
        incr pos
    }
    if {$have || [llength $args]} { lappend args $cur }
    return [list $args [expr {$pos + 1}]]
}

# Read a Liberty file; with a cell name, only the header and that cell are parsed.
proc liberty::read {file {cell ""}} {
    set f [open $file]; set text [::read $f]; close $f
    if {$cell ne ""} { set text [slice $text $cell] }
    set toks [tokens $text]
    lassign [parse_group $toks 0] lib
    return $lib
}

proc liberty::attr {g name {default ""}} {
    if {[dict exists $g attrs $name]} { return [dict get $g attrs $name] }
    return $default
}
proc liberty::has {g name} { dict exists $g attrs $name }
proc liberty::groups {g type} {
    set out {}
    foreach s [dict get $g groups] { if {[dict get $s type] eq $type} { lappend out $s } }
    return $out
}
proc liberty::arg {g} { lindex [dict get $g args] 0 }
proc liberty::cell {lib name} {
    foreach c [groups $lib cell] { if {[arg $c] eq $name} { return $c } }
    error "liberty: cell $name not found"
}
proc liberty::pin {cell name} {
    foreach p [groups $cell pin] { if {[arg $p] eq $name} { return $p } }
    error "liberty: pin $name not found"
}

# A table group (cell_rise, rise_power, ...) -> dict index_1 (input slew), index_2 (load), values (a row
# per slew index). Indices missing from the table come from its template; a template whose variable_1 is
# the load is turned round, so callers always index (slew, load).
proc liberty::numbers {s} { lmap x [regexp -all -inline {[^\s,]+} $s] { expr {double($x)} } }
proc liberty::table {lib g} {
    set name [arg $g]
    set tpl ""
    foreach type {lu_table_template power_lut_template} {
        foreach t [groups $lib $type] { if {[arg $t] eq $name} { set tpl $t } }
    }
    set t [dict create]
    set vars {}
    foreach k {index_1 index_2} v {variable_1 variable_2} {
        if {[dict exists $g complex $k]} {
            dict set t $k [numbers [lindex [dict get $g complex $k] 0 0]]
        } elseif {$tpl ne "" && [dict exists $tpl complex $k]} {
            dict set t $k [numbers [lindex [dict get $tpl complex $k] 0 0]]
        }
        if {$tpl ne ""} { lappend vars [attr $tpl $v] }
    }
    set rows [lindex [dict get $g complex values] 0]
    dict set t values [lmap r $rows { numbers $r }]
    if {[string match *capacitance* [lindex $vars 0]] && [string match *transition* [lindex $vars 1]]} {
        set v [dict get $t values]
        set turned {}
        for {set j 0} {$j < [llength [lindex $v 0]]} {incr j} { lappend turned [lmap r $v { lindex $r $j }] }
        set t [dict create index_1 [dict get $t index_2] index_2 [dict get $t index_1] values $turned]
    } elseif {[llength $vars] && ![string match *transition* [lindex $vars 0]]} {
        error "liberty: template $name has variables {$vars}; the bench reads slew and load tables"
    }
    return $t
}
# Value at 0-based (slew i, load j).
proc liberty::at {t i j} { lindex [dict get $t values] $i $j }

# Evaluate a Liberty boolean expression (! ' & * | + ^, parentheses, space as AND) for pin values.
proc liberty::eval_bool {fn values} {
    set toks [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!&*|+^()']} $fn]
    set out ""
    set prev_operand 0
    foreach t $toks {
        set operand [expr {[regexp {^[A-Za-z_01(]} $t] || $t eq "!"}]
        if {$prev_operand && $operand} { append out " && " }
        switch -- $t {
            "!" { append out "!"; set prev_operand 0; continue }
            "&" - "*" { append out " && "; set prev_operand 0; continue }
            "|" - "+" { append out " || "; set prev_operand 0; continue }
            "^" { append out " ^ "; set prev_operand 0; continue }
            "(" { append out "("; set prev_operand 0; continue }
            ")" { append out ")"; set prev_operand 1; continue }
            "'" { error "liberty: postfix ' is not supported in '$fn'" }
            "0" - "1" { append out $t }
            default {
                if {![dict exists $values $t]} { error "liberty: '$t' in '$fn' is not an input" }
                append out [dict get $values $t]
            }
        }
        set prev_operand 1
    }
    return [expr "(($out) ? 1 : 0)"]
}
