# Figures not yet met, items not yet built

One row per figure that misses its goal (from the measured figures, `make update-figures`) and per item of the request not yet built (`spec/request_items.tcl`, every cell, block, view, corner, check and fault case of ../shared/REQUEST.md; `tests/checks/62_request.sh` holds this list to it). `.ci/run` prints this list. No release while it holds a row.

| item | what is missing | goal | measured | where |
|---|---|---|---|---|
| vadda_sfa1_1 | not built | SFA1, 22-transistor corner adder, COUT = A(B+CIN), SUM = (A+B+CIN)!COUT + B CIN, through every check | - | REQUEST.md, central cells |
| vadda_sfa2_1 | not built | SFA2, 20-transistor adder, COUT = AB + CIN, SUM = (A+B)(!COUT + A CIN), through every check | - | REQUEST.md, central cells |
| mul4x4_simplified | not built | the simplified 4x4 array: SFA1, SFA2 and pp4 rows routed with the other central cells, signed off | - | REQUEST.md, central cells |
| vadda_inv_1 | not built | inverter, through every check | - | REQUEST.md, next cells |
| vadda_buf_1 | not built | buffer, through every check | - | REQUEST.md, next cells |
| vadda_fa_2 | not built | full adder, drive 2, through every check | - | REQUEST.md, next cells |
| vadda_and2_1 | not built | the conventional AND2, through every check | - | REQUEST.md, next cells |
| vadda_tie_1 | not built | tie cell (HI and LO), through every check | - | REQUEST.md, next cells |
| vadda_fill_1 | not built | fill cell, through every check | - | REQUEST.md, next cells |
| vadda_dff_1 | not built | low-clock-load D flip-flop for the operand and product registers, through every check | - | REQUEST.md, next cells |
| vadda_dff_1.arcs | not built | the flip-flop's Liberty arcs (clock to Q, setup, hold, clock pin) checked in CI | - | REQUEST.md, CI |
| mul4x4_registered | not built | the 4x4 array with operand and product registers of vadda_dff_1 | - | REQUEST.md, next cells |
| vadda_dff_1.figures | not built | clock-pin capacitance and internal clock energy per cycle beside sky130_fd_sc_hd__dfxtp_1 | - | REQUEST.md, next cells |
| vadda_sfa1_1.figures | not built | SFA1 beside sky130_fd_sc_hd__fa_1 after extraction | - | REQUEST.md, next cells |
| vadda_sfa2_1.figures | not built | SFA2 beside sky130_fd_sc_hd__fa_1 after extraction | - | REQUEST.md, next cells |
| vadda_cmp42_1 | not built | 4:2 compressor | - | REQUEST.md, later work |
| vadda_bfa_1 | not built | bridge-style full adder | - | REQUEST.md, later work |
| vadda_hsfa_1 | not built | high-speed full adder | - | REQUEST.md, later work |
| array_generator | not built | a Tcl generator of the array | - | REQUEST.md, later work |
| mul8x8 | not built | 8x8 array from the generator | - | REQUEST.md, later work |
| mul16x16 | not built | 16x16 array from the generator | - | REQUEST.md, later work |
| extraction_study | not built | how much of the speed gain survives extraction at larger widths | - | REQUEST.md, later work |
| check.reduced_models | not built | SFA1 and SFA2 Verilog models describe their own reduced functions, proven against the extraction | - | REQUEST.md, how we will know it works |
| fault.sfa1_swap_block | not built | SFA1 with A and B swapped in the block breaks the product | - | REQUEST.md, how we will know it works |
| check.count_356 | not built | 356 extracted transistors in the simplified array | - | REQUEST.md, how we will know it works |
| figure.p6_power | not built | P6 delay of the 1111/0000 toggle and average power of both arrays at tt and ss | - | REQUEST.md, how we will know it works |
| check.no_logic | not built | a stated DC or transient test for the cells with no logic (tie, fill) | - | REQUEST.md, CI |
| block.every_cell | not built | a routed block that uses every row cell, merged GDS through DRC and LVS | - | REQUEST.md, CI |
| fault.asymmetric_swap | not built | two inputs of an asymmetric cell swapped (SFA1 A and B in LVS) is caught | - | REQUEST.md, CI |
| ff_n40C_1v95 | not built | Liberty at the fast corner the spec names | - | spec/signoff.tcl, corners |
| vadda_fa_1 | area | <= 15 sites | 16.00 sites | reports/vadda_fa_1.md |
| vadda_ha_1 | area | <= 9 sites | 10.00 sites | reports/vadda_ha_1.md |
| vadda_pp4_1 | worst delay, 20 fF | <= 1.1 x 4 x sky130_fd_sc_hd__and2_1 (289.5 ps) | 311.7 ps (1.184x) | reports/vadda_pp4_1.md |
