# vadda_fa_1: 28-transistor mirror full adder (seed paper, Fig. 2).
dict set cell name        vadda_fa_1
dict set cell inputs      {A B CIN}
dict set cell outputs     {COUT SUM}
dict set cell power       {VPWR VGND VPB VNB}
dict set cell function COUT {(A&B) | (A&CIN) | (B&CIN)}
dict set cell function SUM  {(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)}
dict set cell transistors 28
dict set cell drive       1
# the kit cell it is measured beside
dict set cell kit_peer    sky130_fd_sc_hd__fa_1
# area goal in 0.46 um sites
dict set cell goal_sites  15
