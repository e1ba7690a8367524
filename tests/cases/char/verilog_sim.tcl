# Icarus bench of one generated cell model (sourced by check_states.tcl and check_delays.tcl).
# The bench drives the model without power pins through every input state (part 1) and then,
# for every (input, side state) in which the input switches an output, toggles the input up
# and down and prints when each output last changed (part 2). Expected values are not in the
# bench: the checks compute them from function.tcl and the Liberty.
#   sim::run ROOT MODEL CELLDICT WORKDIR -> list of output lines of vvp
namespace eval sim {
    variable settle 50 ;# ns between stimuli, far above any delay of the table's middle point
}

proc sim::run {root model cell dir} {
    variable settle
    file mkdir $dir
    set name [dict get $cell name]
    set ins [dict get $cell inputs]
    set outs [dict get $cell outputs]
    set L {}
    lappend L "`timescale 1ns / 1ps"
    lappend L "module tb;"
    lappend L "  reg [join $ins {, }];"
    lappend L "  wire [join $outs {, }];"
    foreach o $outs { lappend L "  real t_$o = -1.0;"; lappend L "  always @($o) t_$o = \$realtime;" }
    lappend L "  real t0;"
    set conns [lmap p [concat $ins $outs] {format ".%s(%s)" $p $p}]
    lappend L "  $name dut ([join $conns {, }]);"
    lappend L "  initial begin"
    set bits [expr {"{[join $ins ,]}"}]
    foreach st [cellfunc::states $ins] {
        set v [join [dict values $st] ""]
        lappend L "    $bits = [llength $ins]'b$v; #$settle;"
        lappend L "    \$display(\"STATE $v [join [lmap o $outs {format %s=%%b $o}] { }]\", [join $outs {, }]);"
    }
    foreach c [cellfunc::cases $cell] {
        set in [dict get $c input]
        if {![dict size [dict get $c outputs]]} continue
        set side [join [dict values [dict get $c side]] ""]
        dict for {p v} [dict get $c side] { lappend L "    $p = 1'b$v;" }
        foreach edge {rise fall} from {0 1} to {1 0} {
            lappend L "    $in = 1'b$from; #$settle;"
            lappend L "    t0 = \$realtime; $in = 1'b$to; #$settle;"
            foreach o [dict keys [dict get $c outputs]] {
                lappend L "    \$display(\"DELAY $in $edge $side $o %0.4f\", t_$o - t0);"
            }
        }
    }
    lappend L "    \$finish;"
    lappend L "  end"
    lappend L "endmodule"
    set tb [file join $dir tb.v]
    set f [open $tb w]; puts $f [join $L \n]; close $f
    set vvp [file join $dir tb.vvp]
    exec iverilog -g2012 -gspecify -o $vvp $model $tb 2>@1
    return [split [exec vvp -n $vvp] \n]
}
