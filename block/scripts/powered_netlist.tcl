# Powered netlist of the routed block for LVS (openroad). Environment: ODB, NETLIST_OUT.
# Every instance is written, fill and tap cells too: the netgen setup (MAGIC_EXT_USE_GDS=1)
# ignores the kit's fill and tap cells on both sides.
read_db $::env(ODB)
write_verilog -include_pwr_gnd $::env(NETLIST_OUT)
