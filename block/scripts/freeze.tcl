# Freezes the block (dont_touch on every instance and signal net) so that the flow's resizer and
# buffering steps leave the hand-instantiated netlist as it is. global_connect skips frozen
# instances, so the flow unfreezes them around the power script (unfreeze.tcl).
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
puts "block: froze [llength [get_cells *]] instances and [llength [get_nets *]] nets"
