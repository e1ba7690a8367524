# Damaged layouts of vadda_pp4_1 for tests/checks/31_lvs.sh (applied by damage_layout.tcl to a copy of
# cells/vadda_pp4_1/vadda_pp4_1.mag). Boxes in um, read from the placement (cells/vadda_pp4_1/vadda_pp4_1.tcl)
# and checked on the extraction: each one leaves a node split in two.
#   type     the Magic type erased in the box
#   restore  types painted back in the same box (an erased contact takes its pads with it)
#   why      what the edit breaks
dict set damage contact_pc {
    type polycont box {3.825 1.185 3.995 1.355} restore {poly locali}
    why "the only poly contact of A0 removed: the A0 gates (PMOS and NMOS) float"
}
dict set damage contact_ndiff {
    type ndiffc box {4.04 0.335 4.21 0.505} restore {ndiff locali}
    why "the only N contact of s between A0 and A3 removed: their NMOS are split from the shared node"
}
dict set damage contact_mcon {
    type viali box {3.42 0.765 3.59 0.935} restore {locali metal1}
    why "the only mcon between n0's li1 and its met1 to I0's gate removed: inverter 0 loses n0"
}
dict set damage cut_n1 {
    type locali box {2.40 0.765 2.60 0.935} restore {}
    why "n1's li1 on row 0.85 cut between I1's gate contact and n1's N contact: A1's NMOS drain is split from n1"
}
