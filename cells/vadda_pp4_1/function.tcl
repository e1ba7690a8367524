# vadda_pp4_1: four-bit partial-product row, Xj = Aj & B (seed paper section 2.2): four NAND2 + inverter
# ANDs whose four series NMOS on B are one shared NMOS, 21 transistors (4 x 6 - 3).
dict set cell name        vadda_pp4_1
dict set cell inputs      {A0 A1 A2 A3 B}
dict set cell outputs     {X0 X1 X2 X3}
dict set cell power       {VGND VNB VPB VPWR}
dict set cell function X0 {A0&B}
dict set cell function X1 {A1&B}
dict set cell function X2 {A2&B}
dict set cell function X3 {A3&B}
dict set cell transistors 21
dict set cell drive       1
# area goal in 0.46 um sites
dict set cell goal_sites  17
# measured beside a row of four sky130_fd_sc_hd__and2_1 sharing B (20 sites), one per output: each
# entry maps the kit cell's pins to this cell's
dict set cell kit_peer     sky130_fd_sc_hd__and2_1
dict set cell kit_peer_row {{A A0 B B X X0} {A A1 B B X X1} {A A2 B B X X2} {A A3 B B X X3}}
# the worst delay (every output, every state of the other inputs) at most 1.10x and2_1's
dict set cell goal_delay_ratio 1.10
