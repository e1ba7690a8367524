#!/usr/bin/env tclsh
# Checks a Liberty file against the spec:
#   tclsh scripts/char/check_header.tcl LIBERTY CORNER ?SPEC? ?CELLSDIR?
# library name, units, operating conditions and nominal values, voltage map, thresholds,
# table templates (the spec's slew and load indices, in order, exactly), default and per-output
# max_transition, per-output max_capacitance, and that no table carries indices of its own that differ.
# max_capacitance must equal min(ceiling, load at max_transition): the ceiling is the spec's
# limits max_capacitance_x<drive> (drive from the cell's function.tcl); the load is recomputed from
# the file's own tables: w(c) = the largest value at load column c of every rise_transition and
# fall_transition table of the pin, interpolated linearly in load between the load index before the
# first w(c) >= max_transition and that one (the smallest load if the first column reaches it; the
# ceiling if none does), rounded to 7 significant digits.
# Prints one line per mismatch; exit 1 on any.
set here [file dirname [file normalize [info script]]]
source [file join $here libparse.tcl]
source [file join $here cellfunc.tcl]
if {[llength $argv] < 2} { puts stderr "usage: check_header.tcl LIBERTY CORNER ?SPEC? ?CELLSDIR?"; exit 2 }
lassign $argv libfile cname specfile cellsdir
if {$specfile eq ""} { set specfile [file join $here .. .. spec signoff.tcl] }
if {$cellsdir eq ""} { set cellsdir [file join $here .. .. cells] }
source $specfile

set bad 0
proc mismatch {what got want} { global bad; incr bad; puts "$what: '$got', spec wants '$want'" }
proc same_number {a b} { expr {[string is double -strict $a] && [string is double -strict $b] && $a == $b} }
proc expect_num {what got want} { if {![same_number $got $want]} { mismatch $what $got $want } }
proc expect_str {what got want} { if {$got ne $want} { mismatch $what $got $want } }
proc expect_list {what got want} {
    if {[llength $got] != [llength $want]} { mismatch $what $got $want; return }
    foreach g $got w $want { if {![same_number $g $w]} { mismatch $what [join $got ", "] [join $want ", "]; return } }
}

if {![dict exists $spec corners $cname]} { puts "unknown corner $cname"; exit 1 }
set corner [dict get $spec corners $cname]
if {[catch {set tree [libparse::parse_file $libfile]} err]} { puts "$libfile: $err"; exit 1 }
set lib [libparse::find $tree library]
if {$lib eq ""} { puts "$libfile: no library group"; exit 1 }
set body [lindex $lib 3]
set libname [dict get $spec library name]__$cname
expect_str "library name" [lindex $lib 2] $libname

foreach {attr want} {time_unit 1ns voltage_unit 1V current_unit 1mA leakage_power_unit 1nW
                     pulling_resistance_unit 1kohm delay_model table_lookup} {
    expect_str $attr [libparse::attr $body $attr] $want
}
expect_list capacitive_load_unit [lindex [libparse::complex $body capacitive_load_unit] 0] 1
expect_str "capacitive_load_unit unit" [string tolower [lindex [libparse::complex $body capacitive_load_unit] 1]] pf

set v [dict get $corner voltage]
set t [dict get $corner temperature]
expect_str default_operating_conditions [libparse::attr $body default_operating_conditions] $cname
set oc [libparse::find $body operating_conditions [list $cname]]
if {$oc eq ""} { mismatch "operating_conditions" [lmap g [libparse::groups $body operating_conditions] {lindex $g 2}] $cname } else {
    expect_num "operating_conditions voltage" [libparse::attr [lindex $oc 3] voltage] $v
    expect_num "operating_conditions temperature" [libparse::attr [lindex $oc 3] temperature] $t
}
expect_num nom_voltage [libparse::attr $body nom_voltage] $v
expect_num nom_temperature [libparse::attr $body nom_temperature] $t
foreach n $body {
    if {[lindex $n 0] eq "complex" && [lindex $n 1] eq "voltage_map"} {
        lassign [lindex $n 2] rail value
        set want [expr {$rail in {VPWR VPB} ? $v : ($rail in {VGND VNB} ? 0 : "?")}]
        expect_num "voltage_map $rail" $value $want
    }
}

set th [dict get $spec thresholds]
foreach dir {rise fall} {
    expect_num input_threshold_pct_$dir [libparse::attr $body input_threshold_pct_$dir] [dict get $th delay]
    expect_num output_threshold_pct_$dir [libparse::attr $body output_threshold_pct_$dir] [dict get $th delay]
    expect_num slew_lower_threshold_pct_$dir [libparse::attr $body slew_lower_threshold_pct_$dir] [dict get $th slew_lower]
    expect_num slew_upper_threshold_pct_$dir [libparse::attr $body slew_upper_threshold_pct_$dir] [dict get $th slew_upper]
}
expect_num slew_derate_from_library [libparse::attr $body slew_derate_from_library 1] 1
set maxtr [dict get $spec limits max_transition]
expect_num default_max_transition [libparse::attr $body default_max_transition] $maxtr

set slews [dict get $spec index slew]
set loads [dict get $spec index load]
set templates [concat [libparse::groups $body lu_table_template] [libparse::groups $body power_lut_template]]
if {![llength $templates]} { mismatch "table templates" none "slew x load" }
foreach g $templates {
    set name "[lindex $g 1] [lindex $g 2]"
    set gb [lindex $g 3]
    foreach var {variable_1 variable_2} want [list \
            [expr {[lindex $g 1] eq "power_lut_template" ? "input_transition_time" : "input_net_transition"}] \
            total_output_net_capacitance] {
        expect_str "$name $var" [libparse::attr $gb $var] $want
    }
    expect_list "$name index_1" [libparse::split_values [libparse::complex $gb index_1]] $slews
    expect_list "$name index_2" [libparse::split_values [libparse::complex $gb index_2]] $loads
}

# cells: limits on outputs, indices of tables (if a table repeats them)
proc check_tables {where nodes} {
    global slews loads
    foreach n $nodes {
        if {[lindex $n 0] ne "group"} continue
        set gb [lindex $n 3]
        set i1 [libparse::complex $gb index_1]
        set i2 [libparse::complex $gb index_2]
        if {$i1 ne ""} { expect_list "$where [lindex $n 1] index_1" [libparse::split_values $i1] $slews }
        if {$i2 ne ""} { expect_list "$where [lindex $n 1] index_2" [libparse::split_values $i2] $loads }
        check_tables "$where [lindex $n 1]" $gb
    }
}
# the load index list of a table group: its own index_2, else its template's
proc table_loads {body t} {
    set i2 [libparse::complex [lindex $t 3] index_2]
    if {$i2 eq ""} {
        set tpl [libparse::find $body lu_table_template [lindex $t 2]]
        set i2 [libparse::complex [lindex $tpl 3] index_2]
    }
    return [libparse::split_values $i2]
}
# the load at which the worst output transition of an output pin's tables reaches `limit`
# ("" if no table column reaches it)
proc load_at_limit {body pb limit} {
    set w {}; set loads {}
    foreach tg [libparse::groups $pb timing] {
        foreach t [concat [libparse::groups [lindex $tg 3] rise_transition] [libparse::groups [lindex $tg 3] fall_transition]] {
            set tl [table_loads $body $t]
            if {$loads eq ""} { set loads $tl } elseif {$tl ne $loads} { error "tables with different load indices" }
            foreach row [libparse::table $t] {
                if {[llength $row] != [llength $loads]} { error "a row of [llength $row] values for [llength $loads] loads" }
                for {set c 0} {$c < [llength $row]} {incr c} {
                    if {$c >= [llength $w] || [lindex $row $c] > [lindex $w $c]} { lset w $c [lindex $row $c] }
                }
            }
        }
    }
    if {![llength $w]} { error "no transition tables" }
    for {set c 0} {$c < [llength $w]} {incr c} {
        if {[lindex $w $c] < $limit} continue
        if {$c == 0} { return [format %.7g [lindex $loads 0]] }
        set l0 [lindex $loads $c-1]; set l1 [lindex $loads $c]
        set w0 [lindex $w $c-1]; set w1 [lindex $w $c]
        return [format %.7g [expr {$l0 + ($limit - $w0) * ($l1 - $l0) / ($w1 - $w0)}]]
    }
    return ""
}

set cells [libparse::groups $body cell]
if {![llength $cells]} { mismatch cells none "at least one" }
foreach c $cells {
    set cname_ [lindex $c 2]
    set fn [file join $cellsdir $cname_ function.tcl]
    if {[catch {set cell [cellfunc::load $fn]} err]} { mismatch "cell $cname_" $err "a function.tcl"; continue }
    set drive [expr {[dict exists $cell drive] ? [dict get $cell drive] : 1}]
    set maxcap [expr {[dict exists $spec limits max_capacitance_x$drive] ? [dict get $spec limits max_capacitance_x$drive] : "(none for x$drive)"}]
    foreach p [libparse::groups [lindex $c 3] pin] {
        set pb [lindex $p 3]
        if {[libparse::attr $pb direction] ne "output"} continue
        set where "cell $cname_ pin [lindex $p 2]"
        expect_num "$where max_transition" [libparse::attr $pb max_transition] $maxtr
        if {![string is double -strict $maxcap]} { mismatch "$where max_capacitance" [libparse::attr $pb max_capacitance] $maxcap; continue }
        if {[catch {set atlimit [load_at_limit $body $pb $maxtr]} err]} { mismatch "$where transition tables" $err "readable"; continue }
        set want [expr {$atlimit ne "" && $atlimit < $maxcap ? $atlimit : $maxcap}]
        set got [libparse::attr $pb max_capacitance]
        if {![same_number $got $want]} {
            mismatch "$where max_capacitance" $got "$want = min(ceiling $maxcap, load at max_transition [expr {$atlimit eq "" ? "beyond the tables" : $atlimit}])"
        }
    }
    check_tables "cell $cname_" [lindex $c 3]
}

if {$bad} { puts "$bad mismatch(es) between $libfile and $specfile"; exit 1 }
puts "header matches the spec: $libfile"
exit 0
