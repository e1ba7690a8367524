# The items of the user's request (tests/fixtures/REQUEST.md, copied from ../shared/REQUEST.md): every
# cell with the name it gets, every block, view, corner, check and fault case. Read by
# scripts/figures/items.tcl; tests/checks/62_request.sh holds FIGURES-PENDING.md to it.
#
#   item ID KIND WHAT WHERE QUOTES BUILT
#     KIND    cell | block | view | corner | check | fault | figure | study
#     WHAT    what is asked, one line (the pending row's goal column)
#     WHERE   where it is asked (the pending row's last column)
#     QUOTES  the stretches of REQUEST.md that ask for it, each copied exactly ({} when another
#             source asks: WHERE says which)
#     BUILT   the evidence that it is built and checked, all of which must hold:
#               cell NAME        NAME is in the Makefile's CELLS, its committed LEF and its cell in the
#                                committed Liberty of every characterized corner exist, reports/NAME.md too
#               corner NAME      the spec characterizes NAME and views/lib/vadda__NAME.lib exists
#               variant NAME     block/variants.tcl defines NAME and every cell it maps exists
#               every-cell-block some variant of block/variants.tcl places every row cell of CELLS
#               file PATH        PATH exists in the repository
#               grep PATH RE     PATH holds a line matching the regular expression RE
#               each FORMAT RE   for every cell of CELLS, the file FORMAT (%1$s the cell) holds RE
#   narrative QUOTES           stretches of REQUEST.md that ask for nothing (context, reasons, scope)
#
# Every word of REQUEST.md lies in some quote; an item none of whose evidence is missing is built,
# any other is a row of FIGURES-PENDING.md: | ID | not built | WHAT | - | WHERE |.

narrative {
    {# Vadda: what the library's user asked for (2026-12-16)}
    {Vadda is a small open arithmetic cell library for SKY130. Its first target is the simplified carry-save array multiplier, in which two full adders are rebuilt from their data dependencies.}
    {The problem: sky130_fd_sc_hd ships fa, ha and and2 cells, but it has no cells that exploit the structure of a multiplier array. A synthesised 4x4 CSA multiplier therefore pays for generic adders on its critical corner and for a full AND gate on every partial-product bit.}
    {Today, anyone who wants the published trick has to hand-edit netlists. There is no layout, no Liberty file and no proof that the simplified cells are safe.}
    {The first release covers the following.}
    {The central cells are:}
    {The template is fixed as follows:}
    {Later work comes in three phases:}
    {This is how we will know it works.}
    {These follow from the following:}
    {16 six-transistor AND gates;}
    {eight 28-transistor full adders and four 14-transistor half adders;}
    {savings of 6 and 8 transistors in the two simplified adders;}
    {(M-2)(N-1) shared NMOS devices in the partial-product rows.}
    {These are compared only; the paper's 65 nm percentages are not pass marks.}
    {Out of scope: copies or renamed versions of the kit's own cells; other foundries' processes; commercial EDA tools; committed GDS, extraction files, waveforms or routed results; analog blocks and whole-chip flows as the main product; web pages and servers.}
    {Only what lands in the project serves us. Copy the reference documents into shared/ by command, with a one-page index; retype or summarise none of them.}
    {Where a package named here is not served, use the nearest one that is, and say so in the README.}
    {Preferred language: Tcl.}
}

# ---- the central cells and their block
item vadda_fa_1 cell "28-transistor mirror full adder through every check" "REQUEST.md, central cells" {
    {a 28-transistor mirror full adder (vadda_fa_1);}
} {{cell vadda_fa_1}}
item vadda_ha_1 cell "half adder through every check" "REQUEST.md, central cells" {
    {a half adder;}
} {{cell vadda_ha_1}}
item vadda_sfa1_1 cell "SFA1, 22-transistor corner adder, COUT = A(B+CIN), SUM = (A+B+CIN)!COUT + B CIN, through every check" "REQUEST.md, central cells" {
    {SFA1, the 22-transistor corner adder with Co = A(B+C) and S = (A+B+C)Co + BC;}
} {{cell vadda_sfa1_1}}
item vadda_sfa2_1 cell "SFA2, 20-transistor adder, COUT = AB + CIN, SUM = (A+B)(!COUT + A CIN), through every check" "REQUEST.md, central cells" {
    {SFA2, the 20-transistor adder with Co = AB + C and S = (A+B)(Co + AC);}
} {{cell vadda_sfa2_1}}
item vadda_pp4_1 cell "four-bit partial-product row sharing one NMOS on the multiplier bit, through every check" "REQUEST.md, central cells" {
    {a four-bit partial-product row, pp4, whose AND gates share one NMOS on the multiplier bit.}
} {{cell vadda_pp4_1}}
item mul4x4_vadda block "the conventional 4x4 CSA array with Vadda's full and half adders, routed and signed off" "REQUEST.md, central cells" {
    {These five cells pass every check and route in a 4x4 multiplier block before anything else is drawn.}
} {{variant vadda} {grep block/scripts/check_block.tcl {256}}}
item mul4x4_simplified block "the simplified 4x4 array: SFA1, SFA2 and pp4 rows routed with the other central cells, signed off" "REQUEST.md, central cells" {
    {These five cells pass every check and route in a 4x4 multiplier block before anything else is drawn.}
} {{variant simplified}}

# ---- the next cells
foreach {id what} {
    vadda_inv_1  "inverter"
    vadda_buf_1  "buffer"
    vadda_fa_2   "full adder, drive 2"
    vadda_and2_1 "the conventional AND2"
    vadda_tie_1  "tie cell (HI and LO)"
    vadda_fill_1 "fill cell"
    vadda_dff_1  "low-clock-load D flip-flop for the operand and product registers"
} {
    item $id cell "$what, through every check" "REQUEST.md, next cells" {
        {The next cells are an inverter and a buffer, fa_2, the conventional and2_1, tie and fill cells, and a low-clock-load D flip-flop for the operand and product registers.}
    } [list [list cell $id]]
}
item vadda_dff_1.arcs check "the flip-flop's Liberty arcs (clock to Q, setup, hold, clock pin) checked in CI" "REQUEST.md, CI" {
    {sequential cells with their Liberty arcs}
} {{cell vadda_dff_1} {grep tests/checks/40_liberty.sh {setup_rising}}}
item mul4x4_registered block "the 4x4 array with operand and product registers of vadda_dff_1" "REQUEST.md, next cells" {
    {a low-clock-load D flip-flop for the operand and product registers.}
} {{variant registered}}
item vadda_dff_1.figures figure "clock-pin capacitance and internal clock energy per cycle beside sky130_fd_sc_hd__dfxtp_1" "REQUEST.md, next cells" {
    {The flip-flop is judged by its clock-pin capacitance and its internal clock energy per cycle, measured beside sky130_fd_sc_hd__dfxtp_1.}
} {{grep reports/vadda_dff_1.md {sky130_fd_sc_hd__dfxtp_1}} {grep reports/vadda_dff_1.md {clock energy}}}
item vadda_sfa1_1.figures figure "SFA1 beside sky130_fd_sc_hd__fa_1 after extraction" "REQUEST.md, next cells" {
    {Each simplified adder is measured beside sky130_fd_sc_hd__fa_1 after extraction.}
} {{grep reports/vadda_sfa1_1.md {sky130_fd_sc_hd__fa_1}}}
item vadda_sfa2_1.figures figure "SFA2 beside sky130_fd_sc_hd__fa_1 after extraction" "REQUEST.md, next cells" {
    {Each simplified adder is measured beside sky130_fd_sc_hd__fa_1 after extraction.}
} {{grep reports/vadda_sfa2_1.md {sky130_fd_sc_hd__fa_1}}}

# ---- the template, checked on every cell
item template.rows check "rows 2.72 um on the 0.46 um unithd site, abutting sky130_fd_sc_hd" "REQUEST.md, template" {
    {rows are 2.72 um high on a 0.46 um site and abut sky130_fd_sc_hd;}
} {{grep tests/checks/30_views.sh {SITE \$SITE}} {grep tests/checks/20_drc.sh {abutment}}}
item template.rails check "power rails 0.48 um met1" "REQUEST.md, template" {
    {the power rails are 0.48 um met1;}
} {{grep tests/checks/30_views.sh {rail_width}}}
item template.pins check "signal pins on li1" "REQUEST.md, template" {
    {pins are on li1;}
} {{grep tests/checks/30_views.sh {on li1}}}
item template.marker check "the standard-cell marker (areaid.sc) on every cell; the kit's own tap cells beside it" "REQUEST.md, template" {
    {the cells carry the standard-cell marker and use the kit's own tap cells;}
} {{grep tests/checks/30_views.sh {standard-cell marker}} {grep scripts/magic/wrapper.tcl {tapvpwrvgnd}}}
item template.devices check "devices nfet_01v8 and pfet_01v8_hvt only" "REQUEST.md, template" {
    {devices are nfet_01v8 and pfet_01v8_hvt.}
} {{grep tests/checks/31_lvs.sh {pfet_01v8_hvt}}}

# ---- the views
item view.mag view "a hand-placed .mag per cell" "REQUEST.md, views" {
    {Every cell is a hand-placed .mag file.}
} {{each cells/%1$s/%1$s.tcl {TEMPLATE}}}
item view.magic view "Magic batch Tcl scripts produce every view: parasitic extraction, LEF, CDL, ngspice decks" "REQUEST.md, views" {
    {Magic batch scripts written in Tcl produce every view: extraction with parasitics, the LEF abstract, the CDL netlist and the ngspice decks.}
} {{file scripts/magic/extract_pex.tcl} {file scripts/magic/lef.tcl} {file scripts/magic/cdl.tcl} {each views/lef/%1$s.lef {MACRO}}}
item view.liberty view "a Tcl driver, one ngspice session per corner, writes the Liberty tables" "REQUEST.md, views" {
    {A Tcl driver runs one ngspice session per corner and writes the Liberty tables.}
} {{file scripts/char/characterize.tcl} {each views/lib/vadda__tt_025C_1v80.lib {cell \("%1$s"\)}}}
item view.verilog view "Verilog specify blocks take their delays from the Liberty" "REQUEST.md, views" {
    {The Verilog specify blocks take their delays from that Liberty file.}
} {{file scripts/verilog/specify.tcl} {file tests/checks/41_verilog.sh}}
item view.datasheet view "a one-page datasheet per cell" "REQUEST.md, views" {
    {Each cell also gets a one-page datasheet.}
} {{each reports/%1$s.md {.}}}

# ---- later work
item vadda_cmp42_1 cell "4:2 compressor" "REQUEST.md, later work" {
    {a 4:2 compressor and the bridge-style and high-speed adder variants;}
} {{cell vadda_cmp42_1}}
item vadda_bfa_1 cell "bridge-style full adder" "REQUEST.md, later work" {
    {a 4:2 compressor and the bridge-style and high-speed adder variants;}
} {{cell vadda_bfa_1}}
item vadda_hsfa_1 cell "high-speed full adder" "REQUEST.md, later work" {
    {a 4:2 compressor and the bridge-style and high-speed adder variants;}
} {{cell vadda_hsfa_1}}
item array_generator check "a Tcl generator of the array" "REQUEST.md, later work" {
    {a Tcl generator for the array that builds 8x8 and 16x16 versions;}
} {{file scripts/array/generate.tcl}}
item mul8x8 block "8x8 array from the generator" "REQUEST.md, later work" {
    {a Tcl generator for the array that builds 8x8 and 16x16 versions;}
} {{variant mul8x8}}
item mul16x16 block "16x16 array from the generator" "REQUEST.md, later work" {
    {a Tcl generator for the array that builds 8x8 and 16x16 versions;}
} {{variant mul16x16}}
item extraction_study study "how much of the speed gain survives extraction at larger widths" "REQUEST.md, later work" {
    {a study of how much of the reported speed gain survives extraction at larger widths.}
} {{file reports/extraction_study.md}}

# ---- how we will know it works
item check.reduced_models check "SFA1 and SFA2 Verilog models describe their own reduced functions, proven against the extraction" "REQUEST.md, how we will know it works" {
    {SFA1 and SFA2 are correct only inside the array. Their Verilog models must therefore describe their own reduced functions, not the full-adder function.}
} {{cell vadda_sfa1_1} {cell vadda_sfa2_1} {grep tests/checks/60_sim.sh {reduced}}}
item check.block_256 check "the 4x4 block exhaustive in Icarus over 256 operand pairs on the gate-level and routed netlists" "REQUEST.md, how we will know it works" {
    {The 4x4 block is checked exhaustively in Icarus Verilog over all 256 operand pairs against A*B, using both the gate-level netlist and the routed netlist.}
} {{grep block/scripts/check_block.tcl {256}} {file block/sim/tb_mul4x4.v}}
item fault.sfa1_swap_block fault "SFA1 with A and B swapped in the block breaks the product" "REQUEST.md, how we will know it works" {
    {A test swaps the A and B inputs of SFA1, which is asymmetric, and this must break the product.}
} {{variant simplified} {grep tests/checks/70_block.sh {vadda_sfa1_1.*swap}}}
item check.count_376 check "376 extracted transistors in the conventional array" "REQUEST.md, how we will know it works" {
    {The transistor counts of the extracted conventional and simplified arrays must equal 376 and 356.}
} {{grep block/scripts/check_block.tcl {376}}}
item check.count_356 check "356 extracted transistors in the simplified array" "REQUEST.md, how we will know it works" {
    {The transistor counts of the extracted conventional and simplified arrays must equal 376 and 356.}
} {{variant simplified} {grep block/scripts/check_block.tcl {356}}}
item figure.p6_power figure "P6 delay of the 1111/0000 toggle and average power of both arrays at tt and ss" "REQUEST.md, how we will know it works" {
    {The P6 delay for a 1111/0000 toggle and the average power are reported for both arrays at the typical and slow corners.}
} {{variant simplified} {grep reports/block_4x4.md {P6}}}
item check.test_inputs check "test inputs the project writes in tests/cases/, files from elsewhere in tests/fixtures/" "REQUEST.md, how we will know it works" {
    {Keep test inputs that the project writes itself in tests/cases/, and files taken from elsewhere in tests/fixtures/.}
} {{file tests/cases} {file tests/fixtures/REQUEST.md}}

# ---- CI
item check.ci check "CI on every landing: central cells and the routed block first, then sequential cells, then the rest" "REQUEST.md, CI" {
    {CI must run this check on every landing: the central cells and, for row cells, the routed block come first,}
    {and more cells only after these pass.}
} {{file .ci/run}}
item check.rebuild check "every cell rebuilt from source" "REQUEST.md, CI" {
    {Rebuild every cell from source;}
} {{grep tests/checks/20_drc.sh {redraw|drawn}}}
item check.drc check "Magic DRC (full) and the kit's KLayout deck at zero on each cell between taps and on an abutment array" "REQUEST.md, CI" {
    {Magic DRC (full style) and the kit's KLayout deck report zero errors on each cell placed between tap cells and on an abutment array;}
} {{file tests/checks/20_drc.sh} {each tests/cases/drc/%1$s.damage {.}}}
item check.lvs check "Netgen LVS against a hand-written schematic" "REQUEST.md, CI" {
    {netgen LVS matches a schematic that was not derived from the layout;}
} {{file tests/checks/31_lvs.sh} {each cells/%1$s/%1$s.spice {subckt}}}
item check.sim check "ngspice on the parasitic extraction against the Verilog model at tt and ss" "REQUEST.md, CI" {
    {ngspice on the Magic-extracted netlist with parasitics matches the Verilog model at a typical and a slow corner}
} {{file tests/checks/60_sim.sh}}
item check.swing check "every output reaches a stated swing (the spec's level tolerance of its rail)" "REQUEST.md, CI" {
    {(reduced-swing cells must also reach a stated swing;}
} {{grep tests/checks/60_sim.sh {level_rel}}}
item check.no_logic check "a stated DC or transient test for the cells with no logic (tie, fill)" "REQUEST.md, CI" {
    {only cells with no logic get a stated DC or transient test instead)}
} {{cell vadda_tie_1} {cell vadda_fill_1}}
item check.sta check "OpenSTA reads the Liberty of every row cell" "REQUEST.md, CI" {
    {for row cells, OpenSTA reads the Liberty file}
} {{grep tests/checks/40_liberty.sh {OpenSTA}}}
item block.every_cell block "a routed block that uses every row cell, merged GDS through DRC and LVS" "REQUEST.md, CI" {
    {and OpenROAD places and routes a block that uses every cell, whose merged GDS passes DRC and LVS.}
} {every-cell-block}
item check.lef_regression check "committed LEF equals the regenerated one" "REQUEST.md, CI" {
    {The committed LEF equals the regenerated one}
} {{grep tests/checks/30_views.sh {committed}}}
item check.liberty_regression check "committed Liberty within 1 % (or 0.5 ps) of the regenerated one" "REQUEST.md, CI" {
    {and each committed Liberty figure lies within 1% of it (or 0.5 ps)}
} {{grep tests/checks/40_liberty.sh {committed}}}
item check.verilog_delays check "Verilog delays from the Liberty" "REQUEST.md, CI" {
    {Verilog delays come from the Liberty file,}
} {{file tests/checks/41_verilog.sh}}
item check.resim check "one arc re-simulated within 5 % or 2 ps of its table" "REQUEST.md, CI" {
    {one arc a cell re-simulates within 5% or 2 ps of its table, whichever is larger,}
} {{grep tests/checks/50_bench.sh {resim}}}
item check.xor check "KLayout XOR of diffusion, poly and met1 finds no cell equal to a kit cell" "REQUEST.md, CI" {
    {and a KLayout XOR of diffusion, poly and first metal finds no cell equal to a kit cell.}
} {{file tests/checks/32_xor.sh}}
item fault.spacing fault "a spacing cut below the rule is caught" "REQUEST.md, CI" {
    {CI also damages copies (a spacing cut below the rule,}
} {{each tests/cases/drc/%1$s.damage {^space }}}
item fault.contact fault "the only contact of a node removed is caught" "REQUEST.md, CI" {
    {the only contact of a node removed,}
} {{each tests/cases/views/%1$s.lvs_damage.tcl {contact}}}
item fault.asymmetric_swap fault "two inputs of an asymmetric cell swapped (SFA1 A and B in LVS) is caught" "REQUEST.md, CI" {
    {two inputs of an asymmetric cell swapped}
} {{cell vadda_sfa1_1} {grep tests/cases/views/vadda_sfa1_1.lvs_damage.tcl {swap}}}
item fault.inner_node fault "an inner node cut is caught" "REQUEST.md, CI" {
    {or an inner node cut,}
} {{each tests/cases/sim/%1$s.cut {.}}}
item fault.lef_pin fault "a LEF pin moved off its shape is caught" "REQUEST.md, CI" {
    {a LEF pin moved off its shape,}
} {{grep tests/checks/30_views.sh {moved 0.005 um off its shape}}}
item fault.delay_halved fault "a Liberty delay halved is caught" "REQUEST.md, CI" {
    {a Liberty delay halved),}
} {{grep tests/checks/40_liberty.sh {halved}}}
item check.ci_time check "CI catches each damaged copy and ends within 60 minutes" "REQUEST.md, CI" {
    {each of which must be caught, and ends within 60 minutes.}
} {{grep README.md {make test}}}
item check.nokit check "a test of an unknown kit calls it nokit" "REQUEST.md, CI" {
    {A test of an unknown kit calls it nokit.}
} {{grep tests/checks/10_repo.sh {PDK=nokit}}}

# ---- asked by the spec and the issues, not quoted from REQUEST.md
item ff_n40C_1v95 corner "Liberty at the fast corner the spec names" "spec/signoff.tcl, corners" {} {{corner ff_n40C_1v95}}
item check.pin_access check "OpenROAD pin access: two or more access points on every signal pin of every cell" "issue 7, pin access" {} {{file tests/checks/33_pinaccess.sh}}
