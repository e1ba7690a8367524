# A small Liberty reader: parses a .lib into nested lists and flattens it into records.
# Node forms:  {group TYPE ARGS CHILDREN}  {simple NAME VALUE}  {complex NAME ARGS}
# ARGS and VALUE keep their text without quotes; a quoted list "a, b" stays one argument.
namespace eval libparse {}

proc libparse::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set toks {}
    set i 0
    set n [string length $text]
    while {$i < $n} {
        set c [string index $text $i]
        if {[string is space $c]} { incr i; continue }
        if {$c eq "\""} {
            set j [string first "\"" $text [expr {$i + 1}]]
            if {$j < 0} { error "unterminated string at offset $i" }
            lappend toks [list str [string range $text [expr {$i + 1}] [expr {$j - 1}]]]
            set i [expr {$j + 1}]
            continue
        }
        if {[string first $c "(){}:;,"] >= 0} { lappend toks [list $c $c]; incr i; continue }
        if {![regexp -start $i -indices {[^\s"(){}:;,]+} $text range] || [lindex $range 0] != $i} {
            error "unexpected character '$c' at offset $i"
        }
        lappend toks [list word [string range $text $i [lindex $range 1]]]
        set i [expr {[lindex $range 1] + 1}]
    }
    return $toks
}

proc libparse::parse_file {file} {
    set f [open $file]; set text [read $f]; close $f
    return [libparse::parse $text]
}

proc libparse::parse {text} {
    variable T [libparse::tokens $text]
    variable P 0
    set nodes {}
    while {$P < [llength $T]} { lappend nodes [libparse::statement] }
    return $nodes
}

proc libparse::peek {} { variable T; variable P; return [lindex $T $P 0] }
proc libparse::next {} { variable T; variable P; set t [lindex $T $P]; incr P; return $t }
proc libparse::expect {kind} {
    set t [libparse::next]
    if {[lindex $t 0] ne $kind} { error "Liberty syntax: expected '$kind', found '[lindex $t 1]'" }
    return $t
}

proc libparse::statement {} {
    set name [lindex [libparse::expect word] 1]
    switch -- [libparse::peek] {
        : {
            libparse::next
            set value {}
            while {[libparse::peek] ni {; "" \}}} { lappend value [lindex [libparse::next] 1] }
            if {[libparse::peek] eq ";"} { libparse::next }
            return [list simple $name [join $value " "]]
        }
        ( {
            libparse::next
            set args {}
            while {[libparse::peek] ne ")"} {
                set t [libparse::next]
                if {[lindex $t 0] eq ","} continue
                if {[lindex $t 0] ni {word str}} { error "Liberty syntax: '[lindex $t 1]' in arguments of $name" }
                lappend args [lindex $t 1]
            }
            libparse::next
            if {[libparse::peek] eq "\{"} {
                libparse::next
                set children {}
                while {[libparse::peek] ne "\}"} {
                    if {[libparse::peek] eq ""} { error "Liberty syntax: group $name not closed" }
                    lappend children [libparse::statement]
                }
                libparse::next
                return [list group $name $args $children]
            }
            if {[libparse::peek] eq ";"} { libparse::next }
            return [list complex $name $args]
        }
        default { error "Liberty syntax: unexpected '[libparse::peek]' after $name" }
    }
}

# Records of a parse tree, in file order: {PATH KIND NAME VALUES}. PATH names the enclosing groups
# as type(args) with #k appended for the k-th group of that type and args under one parent;
# VALUES is the list of tokens of the attribute, a quoted number list split at commas.
proc libparse::records {nodes {path ""}} {
    set out {}
    set seen [dict create]
    foreach n $nodes {
        switch -- [lindex $n 0] {
            group {
                lassign $n - type args children
                set id "$type\([join $args ,]\)"
                dict incr seen $id
                set p "$path/$id#[dict get $seen $id]"
                lappend out [list $p group $type [libparse::split_values $args]]
                lappend out {*}[libparse::records $children $p]
            }
            simple { lappend out [list $path simple [lindex $n 1] [libparse::split_values [list [lindex $n 2]]]] }
            complex { lappend out [list $path complex [lindex $n 1] [libparse::split_values [lindex $n 2]]] }
        }
    }
    return $out
}

proc libparse::split_values {args_list} {
    set v {}
    foreach a $args_list {
        foreach part [split $a ,] {
            set part [string trim $part]
            if {$part ne "" || [llength $args_list] == 1} { lappend v $part }
        }
    }
    return $v
}

# The first group of `type` (and args, if given) among `nodes`; "" if none.
proc libparse::find {nodes type {want *}} {
    foreach n $nodes {
        if {[lindex $n 0] eq "group" && [lindex $n 1] eq $type && ($want eq "*" || [lindex $n 2] eq $want)} {
            return $n
        }
    }
    return ""
}

proc libparse::groups {nodes type} {
    return [lmap n $nodes {expr {[lindex $n 0] eq "group" && [lindex $n 1] eq $type ? $n : [continue]}}]
}

# Value of simple attribute `name` among `nodes`; `default` if absent.
proc libparse::attr {nodes name {default ""}} {
    foreach n $nodes {
        if {[lindex $n 0] eq "simple" && [lindex $n 1] eq $name} { return [lindex $n 2] }
    }
    return $default
}

# Arguments of complex attribute `name` among `nodes`.
proc libparse::complex {nodes name} {
    foreach n $nodes {
        if {[lindex $n 0] eq "complex" && [lindex $n 1] eq $name} { return [lindex $n 2] }
    }
    return ""
}

# values(...) of a table group as a list of rows of numbers.
proc libparse::table {group} {
    set rows [libparse::complex [lindex $group 3] values]
    return [lmap r $rows {lmap x [split $r ,] {string trim $x}}]
}
