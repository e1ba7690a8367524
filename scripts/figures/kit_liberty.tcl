# OpenSTA script: a kit cell's Liberty figures at the bench point, for the bench check of
# tests/checks/61_figures.sh. Run as `sta -no_init -no_splash -exit kit_liberty.tcl` with env
#   KL_LIB (Liberty), KL_CELL (kit cell), KL_INPUTS, KL_OUTPUTS (pin lists), KL_SLEW (ns),
#   KL_LOADS (pF list), KL_DIR (scratch), KL_OUT (Tcl dict written, SI units); KL_PAIRS (optional):
#   the {IN OUT} pairs to time (the arcs the bench measured), else every pair:
#   delay {IN OUT LOADINDEX}: worst of the arc's table delays (every sense, rise and fall)
#   trans {OUT LOADINDEX}:    worst output slew of the arcs to OUT
#   cin {IN}:                 the pin's capacitance as OpenSTA reads it (KL_CIN=mean: see below)
# With KL_ROW (a list of {peer pin, top pin ...} maps) the top holds one instance of the kit cell per
# map, its pins named as the top's (a Vadda cell measured beside a row of kit cells); the arc IN -> OUT
# of the top is the arc of the instance that has both, the capacitance of IN the sum over the instances.
set cell $env(KL_CELL)
set inputs $env(KL_INPUTS)
set outputs $env(KL_OUTPUTS)
set pins [concat $inputs $outputs]
set row [expr {[info exists env(KL_ROW)] ? $env(KL_ROW) : [list [concat {*}[lmap p $pins {list $p $p}]]]}]
file mkdir $env(KL_DIR)
set v [file join $env(KL_DIR) kit_top.v]
set f [open $v w]
puts $f "module kit_top ([join $pins {, }]);
  input [join $inputs {, }];
  output [join $outputs {, }];"
foreach map $row i [lsearch -all $row *] {
    puts $f "  $cell u$i ([join [lmap {p q} $map {format .%s(%s) $p $q}] {, }]);"
}
puts $f "endmodule"
close $f
# the instance and its pins for a top pin pair: {u<i> pin_in pin_out}, or {} when none has both
proc instance_of {row in o} {
    foreach map $row i [lsearch -all $row *] {
        set pi ""; set po ""
        foreach {p q} $map { if {$q eq $in} { set pi $p }; if {$q eq $o} { set po $p } }
        if {$pi ne "" && $po ne ""} { return [list u$i $pi $po] }
    }
    return {}
}
read_liberty $env(KL_LIB)
set_cmd_units -time ns -capacitance pF
read_verilog $v
link_design kit_top
set_input_transition $env(KL_SLEW) [all_inputs]
set fig [dict create]
foreach load $env(KL_LOADS) li [lsearch -all $env(KL_LOADS) *] {
    set_load $load [all_outputs]
    foreach in $inputs {
        foreach o $outputs {
            if {[info exists env(KL_PAIRS)] && [list $in $o] ni $env(KL_PAIRS)} continue
            set at [instance_of $row $in $o]
            if {![llength $at]} { puts stderr "kit_liberty: no instance has the pins $in and $o"; exit 1 }
            lassign $at u pi po
            sta::redirect_string_begin
            report_dcalc -from $u/$pi -to $u/$po -digits 6
            set text [sta::redirect_string_end]
            set ds [lmap {- x} [regexp -all -inline {\nDelay = (\S+)} $text] {set x}]
            set ss [lmap {- x} [regexp -all -inline {\nSlew = (\S+)} $text] {set x}]
            if {![llength $ds]} { puts stderr "kit_liberty: no arc $in -> $o in $cell"; exit 1 }
            dict set fig delay [list $in $o $li] [expr {[tcl::mathfunc::max {*}$ds] * 1e-9}]
            set s [expr {[tcl::mathfunc::max {*}$ss] * 1e-9}]
            if {![dict exists $fig trans [list $o $li]] || $s > [dict get $fig trans [list $o $li]]} {
                dict set fig trans [list $o $li] $s
            }
        }
    }
}
# with KL_CIN=mean: the mean of the pin's rise and fall capacitance (OpenSTA keeps them as a min/max
# range, in F), which is what the figures bench measures (the charge of every toggle, rising and
# falling alike); otherwise the pin's `capacitance` property
foreach in $inputs {
    set sum 0.0
    foreach map $row {
        foreach {pin q} $map {
            if {$q ne $in} continue
            set p [get_lib_pins */$cell/$pin]
            if {[info exists env(KL_CIN)] && $env(KL_CIN) eq "mean"} {
                set sum [expr {$sum + ([$p capacitance [sta::cmd_scene] min] + [$p capacitance [sta::cmd_scene] max]) / 2.0}]
            } else {
                set sum [expr {$sum + [get_property $p capacitance] * 1e-12}]
            }
        }
    }
    dict set fig cin $in $sum
}
set f [open $env(KL_OUT) w]
foreach {k val} $fig { puts $f [list $k $val] }
close $f
