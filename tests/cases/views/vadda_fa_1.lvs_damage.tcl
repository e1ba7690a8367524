# Damaged layouts of vadda_fa_1 for tests/checks/31_lvs.sh (applied by damage_layout.tcl to a copy of
# cells/vadda_fa_1/vadda_fa_1.mag). Boxes in um, read from the placement (cells/vadda_fa_1/vadda_fa_1.tcl)
# and checked on the extraction: each one leaves a node split in two.
#   type     the Magic type erased in the box
#   restore  types painted back in the same box (an erased contact takes its pads with it)
#   why      what the edit breaks
dict set damage contact_pc {
    type polycont box {1.805 0.845 1.975 1.015} restore {poly locali}
    why "the only poly contact of gate g4 (CIN of the carry mirror) removed: the gate floats"
}
dict set damage contact_mcon {
    type viali box {0.425 1.305 0.595 1.475} restore {locali metal1}
    why "the only mcon between CN's li1 at the COUT inverter gate (g1) and CN's met1 removed: the inverter loses CN"
}
dict set damage cut_cn {
    type locali box {0.425 1.245 0.595 1.305} restore {}
    why "CN's li1 cut between the g1 gate contact and its mcon: the COUT inverter gate is split from CN"
}
