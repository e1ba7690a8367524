#!/usr/bin/env tclsh
# Test input of tests/checks/60_sim.sh: write a copy of a cell's Verilog model with a wrong
# function: the model's module is renamed <cell>__right and wrapped by a module <cell> that
# inverts the last output of cells/<cell>/function.tcl.
#   tclsh wrong_model.tcl CELL MODEL.v OUT.v
lassign $argv cell model out
source [file join $::env(ROOT) scripts sim bench.tcl]
set info [bench::cell_info $cell]
set inputs [dict get $info inputs]
set outputs [dict get $info outputs]
set power [dict get $info power]
set f [open $model]
set text [read $f]
close $f
if {![regsub "\\mmodule\\s+$cell\\M" $text "module ${cell}__right" text]} {
    puts stderr "wrong_model: no module $cell in $model"
    exit 2
}
set bad [lindex $outputs end]
set conns [lmap p [concat $inputs $outputs] {
    expr {$p eq $bad ? ".$p\(${p}__right)" : ".$p\($p)"}
}]
append text "
module $cell ([join [concat $inputs $outputs] {, }]
`ifdef USE_POWER_PINS
  , [join $power {, }]
`endif
  );
  input [join $inputs {, }];
  output [join $outputs {, }];
`ifdef USE_POWER_PINS
  input [join $power {, }];
`endif
  wire ${bad}__right;
  ${cell}__right right ([join $conns {, }]
`ifdef USE_POWER_PINS
    , [join [lmap p $power {format .%s(%s) $p $p}] {, }]
`endif
  );
  assign $bad = ~${bad}__right;
endmodule
"
set f [open $out w]
puts -nonewline $f $text
close $f
