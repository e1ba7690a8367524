# Writes a Liberty library from the spec, the cells' descriptions and their reduced figures.
# Units as the kit: 1ns, 1V, 1mA, 1nW, 1kohm, 1pF; internal energies in pJ (1 pF x 1 V^2,
# the unit OpenSTA and the kit's tables use). Numbers in a fixed format, no date: a
# regenerated file compares with the committed one line by line.
namespace eval liberty {
    variable fmt %.10f
}

proc liberty::num {x} { variable fmt; return [format $fmt $x] }

# Template pg_type of a power pin (the template's four rails).
proc liberty::pg_type {pin} {
    switch -- $pin {
        VPWR { return primary_power }
        VGND { return primary_ground }
        VPB { return nwell }
        VNB { return pwell }
        default { error "power pin $pin: not a template rail (VPWR VGND VPB VNB)" }
    }
}

proc liberty::template_names {spec} {
    set n1 [llength [dict get $spec index slew]]
    set n2 [llength [dict get $spec index load]]
    return [list delay_template_${n1}x$n2 energy_template_${n1}x$n2]
}

# Header (everything up to the first cell) of library `libname` at corner `cname`.
proc liberty::header {spec cname libname rails} {
    set c [dict get $spec corners $cname]
    set v [dict get $c voltage]
    set th [dict get $spec thresholds]
    lassign [liberty::template_names $spec] tdel tpow
    set i1 [join [dict get $spec index slew] ", "]
    set i2 [join [dict get $spec index load] ", "]
    set L {}
    lappend L "/* $libname: written by scripts/char/characterize.tcl from spec/signoff.tcl and the"
    lappend L "   extracted netlists with parasitic capacitance. Do not edit. */"
    lappend L "library (\"$libname\") \{"
    lappend L "    technology (\"cmos\");"
    lappend L "    delay_model : \"table_lookup\";"
    lappend L "    time_unit : \"1ns\";"
    lappend L "    voltage_unit : \"1V\";"
    lappend L "    current_unit : \"1mA\";"
    lappend L "    leakage_power_unit : \"1nW\";"
    lappend L "    pulling_resistance_unit : \"1kohm\";"
    lappend L "    capacitive_load_unit (1, \"pf\");"
    lappend L "    default_cell_leakage_power : 0;"
    lappend L "    default_fanout_load : 1;"
    lappend L "    default_inout_pin_cap : 0;"
    lappend L "    default_input_pin_cap : 0;"
    lappend L "    default_output_pin_cap : 0;"
    lappend L "    default_max_transition : [dict get $spec limits max_transition];"
    lappend L "    default_operating_conditions : \"$cname\";"
    # process is Liberty's scaling factor (1: the tables are characterized at the corner)
    lappend L "    operating_conditions (\"$cname\") \{"
    lappend L "        process : 1;"
    lappend L "        temperature : [dict get $c temperature];"
    lappend L "        voltage : $v;"
    lappend L "        tree_type : \"balanced_tree\";"
    lappend L "    \}"
    lappend L "    nom_process : 1;"
    lappend L "    nom_temperature : [dict get $c temperature];"
    lappend L "    nom_voltage : $v;"
    foreach r $rails {
        lappend L "    voltage_map (\"$r\", [deck::rail $r $v]);"
    }
    foreach dir {rise fall} {
        lappend L "    input_threshold_pct_$dir : [dict get $th delay];"
        lappend L "    output_threshold_pct_$dir : [dict get $th delay];"
        lappend L "    slew_lower_threshold_pct_$dir : [dict get $th slew_lower];"
        lappend L "    slew_upper_threshold_pct_$dir : [dict get $th slew_upper];"
    }
    lappend L "    slew_derate_from_library : 1;"
    lappend L "    lu_table_template (\"$tdel\") \{"
    lappend L "        variable_1 : input_net_transition;"
    lappend L "        variable_2 : total_output_net_capacitance;"
    lappend L "        index_1 (\"$i1\");"
    lappend L "        index_2 (\"$i2\");"
    lappend L "    \}"
    lappend L "    power_lut_template (\"$tpow\") \{"
    lappend L "        variable_1 : input_transition_time;"
    lappend L "        variable_2 : total_output_net_capacitance;"
    lappend L "        index_1 (\"$i1\");"
    lappend L "        index_2 (\"$i2\");"
    lappend L "    \}"
    return $L
}

# max_capacitance of an output pin: the spec's ceiling for the cell's drive, lowered to the load at
# which the pin's worst output transition reaches max_transition. w(c), the worst transition at load
# index c, is the largest value at column c of every rise_transition and fall_transition table of the
# pin (every arc, every input slew), taken as printed so a reader of the file recomputes the same.
# The load is interpolated linearly in load between the index before the first c with
# w(c) >= max_transition and that c (the smallest load if w already reaches it there; the ceiling if
# no w reaches it), rounded to 7 significant digits; max_capacitance = min(ceiling, that load).
proc liberty::max_capacitance {loads tables limit ceiling} {
    set w {}
    foreach t $tables {
        foreach row $t {
            set c 0
            foreach x $row {
                set x [liberty::num $x]
                if {$c >= [llength $w]} { lappend w $x } elseif {$x > [lindex $w $c]} { lset w $c $x }
                incr c
            }
        }
    }
    set c 0
    while {$c < [llength $w] && [lindex $w $c] < $limit} { incr c }
    if {$c == [llength $w]} { return $ceiling }
    if {$c == 0} {
        set load [lindex $loads 0]
    } else {
        set l0 [lindex $loads $c-1]; set l1 [lindex $loads $c]
        set w0 [lindex $w $c-1]; set w1 [lindex $w $c]
        set load [expr {$l0 + ($limit - $w0) * ($l1 - $l0) / ($w1 - $w0)}]
    }
    set load [format %.7g $load]
    return [expr {$load < $ceiling ? $load : $ceiling}]
}

proc liberty::table_lines {group template rows indent} {
    set L [list "$indent$group (\"$template\") \{"]
    set vals [lmap row $rows {format {"%s"} [join [lmap x $row {liberty::num $x}] ", "]}]
    set n [llength $vals]
    set k 0
    foreach v $vals {
        incr k
        set pre [expr {$k == 1 ? "$indent    values ($v" : "$indent        $v"}]
        lappend L [expr {$k < $n ? "$pre, \\" : "$pre);"}]
    }
    lappend L "$indent\}"
    return $L
}

# Lines of one cell group.
proc liberty::cell {spec cell fig area} {
    lassign [liberty::template_names $spec] tdel tpow
    set name [dict get $cell name]
    set power [dict get $cell power]
    set pwr [lsearch -inline -all $power VPWR]
    set gnd [lsearch -inline -all $power VGND]
    if {$pwr eq "" || $gnd eq ""} { error "$name: no VPWR/VGND among power pins {$power}" }
    set drive [expr {[dict exists $cell drive] ? [dict get $cell drive] : 1}]
    if {![dict exists $spec limits max_capacitance_x$drive]} {
        error "$name: spec has no limits max_capacitance_x$drive"
    }
    set maxcap [dict get $spec limits max_capacitance_x$drive]
    set I "        "
    set L [list "    cell (\"$name\") \{"]
    lappend L "${I}area : [liberty::num $area];"
    set leak [dict get $fig leakage]
    set n [dict size $leak]
    set sum 0.0
    dict for {k v} $leak { set sum [expr {$sum + $v}] }
    lappend L "${I}cell_leakage_power : [liberty::num [expr {$sum / $n}]];"
    set k 0
    foreach st [cellfunc::states [dict get $cell inputs]] {
        lappend L "${I}leakage_power () \{"
        lappend L "$I    value : [liberty::num [dict get $leak $k]];"
        lappend L "$I    when : \"[cellfunc::when $st]\";"
        lappend L "$I\}"
        incr k
    }
    foreach p $power {
        set type [liberty::pg_type $p]
        lappend L "${I}pg_pin (\"$p\") \{"
        lappend L "$I    pg_type : \"$type\";"
        lappend L "$I    voltage_name : \"$p\";"
        if {$type in {nwell pwell}} { lappend L "$I    physical_connection : \"device_layer\";" }
        lappend L "$I\}"
    }
    foreach p [dict get $cell inputs] {
        set r [dict get $fig cap $p rise]; set f [dict get $fig cap $p fall]
        lappend L "${I}pin (\"$p\") \{"
        lappend L "$I    direction : \"input\";"
        lappend L "$I    capacitance : [liberty::num [expr {($r + $f) / 2.0}]];"
        lappend L "$I    rise_capacitance : [liberty::num $r];"
        lappend L "$I    fall_capacitance : [liberty::num $f];"
        lappend L "$I    related_power_pin : \"VPWR\";"
        lappend L "$I    related_ground_pin : \"VGND\";"
        lappend L "$I\}"
    }
    set arcs [cellfunc::arcs $cell]
    set maxtr [dict get $spec limits max_transition]
    foreach y [dict get $cell outputs] {
        set trans {}
        dict for {key t} [dict get $fig timing] {
            if {[lindex $key 1] eq $y} { lappend trans [dict get $t rise_transition] [dict get $t fall_transition] }
        }
        lappend L "${I}pin (\"$y\") \{"
        lappend L "$I    direction : \"output\";"
        lappend L "$I    function : \"[dict get $cell function $y]\";"
        lappend L "$I    max_capacitance : [liberty::max_capacitance [dict get $spec index load] $trans $maxtr $maxcap];"
        lappend L "$I    max_transition : $maxtr;"
        lappend L "$I    related_power_pin : \"VPWR\";"
        lappend L "$I    related_ground_pin : \"VGND\";"
        foreach arc $arcs {
            if {[dict get $arc output] ne $y} continue
            set key [list [dict get $arc input] $y [dict get $arc sense]]
            lappend L "$I    timing () \{"
            lappend L "$I        related_pin : \"[dict get $arc input]\";"
            lappend L "$I        timing_sense : \"[dict get $arc sense]\";"
            lappend L "$I        timing_type : \"combinational\";"
            foreach t {cell_rise rise_transition cell_fall fall_transition} {
                lappend L {*}[liberty::table_lines $t $tdel [dict get $fig timing $key $t] "$I        "]
            }
            lappend L "$I    \}"
        }
        foreach in [dict get $cell inputs] {
            if {![dict exists $fig power [list $y $in]]} continue
            lappend L "$I    internal_power () \{"
            lappend L "$I        related_pin : \"$in\";"
            foreach t {rise_power fall_power} {
                lappend L {*}[liberty::table_lines $t $tpow [dict get $fig power [list $y $in] $t] "$I        "]
            }
            lappend L "$I    \}"
        }
        lappend L "$I\}"
    }
    lappend L "    \}"
    return $L
}
