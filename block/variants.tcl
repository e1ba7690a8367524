# The block's variants: the cell placed in the eight full-adder slots of block/mul4x4_csa.v.
set variants {
    kit   {fa_cell sky130_fd_sc_hd__fa_1}
    vadda {fa_cell vadda_fa_1}
}
