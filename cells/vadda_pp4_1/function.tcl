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
