# The block's variants: the cell placed in the eight full-adder slots of block/mul4x4_csa.v.
set variants {
    kit   {fa_cell sky130_fd_sc_hd__fa_1}
    vadda {fa_cell vadda_fa_1}
}

# The input and output pins of the Vadda cell that names KITCELL as its kit_peer
# (cells/*/function.tcl), as {inputs outputs}; empty when none does.
proc peer_pins {root kitcell} {
    foreach f [lsort [glob -nocomplain $root/cells/*/function.tcl]] {
        set i [interp create]; $i eval [list source $f]; set cell [$i eval {set cell}]; interp delete $i
        if {[dict exists $cell kit_peer] && [dict get $cell kit_peer] eq $kitcell} {
            return [list [dict get $cell inputs] [dict get $cell outputs]]
        }
    }
    return {}
}
