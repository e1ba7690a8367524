# The block's variants. block/mul4x4_csa.v instantiates kit cells only (block_cells: cell, instances);
# a variant maps kit cells to the Vadda cells placed in all their slots ({kit cell, Vadda cell} pairs).
# A pair counts once its Vadda cell exists (cells/<cell>/function.tcl, naming the kit cell as its
# kit_peer); until then the slots keep the kit cell and the pair is listed as pending.
# Procs take the repository root: tclsh block/scripts/variant.tcl answers them from the shell.
set block_cells {sky130_fd_sc_hd__and2_1 16 sky130_fd_sc_hd__ha_1 4 sky130_fd_sc_hd__fa_1 8}
set variants {
    kit   {}
    vadda {sky130_fd_sc_hd__fa_1 vadda_fa_1 sky130_fd_sc_hd__ha_1 vadda_ha_1}
}

# cells/CELL/function.tcl as a dict, {} when the cell does not exist
proc cell_description {root cell} {
    set f [file join $root cells $cell function.tcl]
    if {![file exists $f]} { return {} }
    set i [interp create]; $i eval [list source $f]; set d [$i eval {set cell}]; interp delete $i
    if {[dict get $d name] ne $cell} { error "$f names the cell [dict get $d name]" }
    return $d
}
# the pairs of VARIANT whose Vadda cell exists; a Vadda cell must name the kit cell it replaces as its peer
proc variant_map {root variant} {
    set map {}
    foreach {kit cell} [dict get $::variants $variant] {
        if {![dict exists $::block_cells $kit]} { error "variant $variant maps $kit, which the block does not use" }
        set d [cell_description $root $cell]
        if {![dict size $d]} continue
        if {![dict exists $d kit_peer] || [dict get $d kit_peer] ne $kit} {
            error "variant $variant maps $kit to $cell, whose kit_peer is '[expr {[dict exists $d kit_peer] ? [dict get $d kit_peer] : {}}]'"
        }
        lappend map $kit $cell
    }
    return $map
}
# the pairs of VARIANT whose Vadda cell does not exist yet
proc variant_pending {root variant} {
    set map [variant_map $root $variant]
    set pending {}
    foreach {kit cell} [dict get $::variants $variant] { if {![dict exists $map $kit]} { lappend pending $kit $cell } }
    return $pending
}
# the Vadda cells VARIANT places
proc variant_cells {root variant} { dict values [variant_map $root $variant] }
# the variant's block: {cell instances ...} after the mapping
proc variant_composition {root variant} {
    set map [variant_map $root $variant]
    set out {}
    foreach {kit n} $::block_cells { lappend out [expr {[dict exists $map $kit] ? [dict get $map $kit] : $kit}] $n }
    return $out
}
# the kit variant: the one that maps nothing
proc kit_variant {} {
    set names [lmap v [dict keys $::variants] {expr {[dict size [dict get $::variants $v]] ? [continue] : $v}}]
    if {[llength $names] != 1} { error "expected one variant of kit cells only, found {$names}" }
    return $names
}
# {kit cell, Vadda cell} for every kit cell of the block that a Vadda cell names as its kit_peer (not as
# the cell of a kit_peer_row)
# (the first such cell by name): the kit cells re-characterized by Vadda's characterizer
proc kitref_pairs {root} {
    set pairs {}
    foreach f [lsort [glob -nocomplain [file join $root cells * function.tcl]]] {
        set d [cell_description $root [file tail [file dirname $f]]]
        # a cell measured beside a row of kit cells (kit_peer_row) has other pins than its peer
        if {![dict exists $d kit_peer] || [dict exists $d kit_peer_row]} continue
        set kit [dict get $d kit_peer]
        if {[dict exists $::block_cells $kit] && ![dict exists $pairs $kit]} { dict set pairs $kit [dict get $d name] }
    }
    set out {}
    foreach {kit n} $::block_cells { if {[dict exists $pairs $kit]} { lappend out $kit [dict get $pairs $kit] } }
    return $out
}

# The input and output pins of the Vadda cell KITCELL is re-characterized beside (kitref_pairs), as
# {inputs outputs}; empty when there is none.
proc peer_pins {root kitcell} {
    set pairs [kitref_pairs $root]
    if {![dict exists $pairs $kitcell]} { return {} }
    set d [cell_description $root [dict get $pairs $kitcell]]
    list [dict get $d inputs] [dict get $d outputs]
}
