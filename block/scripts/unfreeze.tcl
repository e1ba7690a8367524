# Lets the power script's global_connect reach every instance; freeze.tcl runs again after it.
unset_dont_touch [get_cells *]
puts "block: unfroze [llength [get_cells *]] instances for global_connect"
