# Damaged layouts of vadda_fa_1 for tests/checks/31_lvs.sh (applied by damage_layout.tcl to a copy of
# cells/vadda_fa_1/vadda_fa_1.mag). Boxes in um, read from the placement (cells/vadda_fa_1/vadda_fa_1.tcl)
# and checked on the extraction: each one leaves a node split in two.
#   type     the Magic type erased in the box
#   restore  types painted back in the same box (an erased contact takes its pads with it)
#   why      what the edit breaks
dict set damage contact_pc {
    type polycont box {1.83 0.845 2.00 1.015} restore {poly locali}
    why "the only poly contact of gate g4 (CIN of the carry mirror) removed: the gate floats"
}
dict set damage contact_mcon {
    type viali box {1.41 0.855 1.58 1.025} restore {locali metal1}
    why "the only mcon between CN's li1 and its met1 track removed: the inverter and g10 gates lose CN"
}
dict set damage cut_cn {
    type locali box {1.59 1.185 1.66 1.355} restore {}
    why "CN's li1 connector cut between its N and P halves"
}
