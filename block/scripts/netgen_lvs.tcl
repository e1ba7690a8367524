# Netgen LVS of the block. Environment: LAYOUT_SPICE (Magic extraction), POWERED_V (powered netlist),
# CELL_SPICE (the cells' SPICE files, a list), TOP, SETUP (the kit's netgen setup), LVS_OUT (report).
set layout [readnet spice $env(LAYOUT_SPICE)]
set schematic [readnet spice [lindex $env(CELL_SPICE) 0]]
foreach cells [lrange $env(CELL_SPICE) 1 end] { readnet spice $cells $schematic }
readnet verilog $env(POWERED_V) $schematic
lvs "$layout $env(TOP)" "$schematic $env(TOP)" $env(SETUP) $env(LVS_OUT) -json
