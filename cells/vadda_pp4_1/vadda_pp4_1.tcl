# vadda_pp4_1: four-bit partial-product row Xj = Aj & B, hand placement (17 sites, 7.82 um x 2.72 um).
# Run by scripts/magic/draw_cell.tcl after draw.tcl; all coordinates in um.
#
# Per bit j: NAND2 nj = !(Aj & B) (PMOS Aj and PMOS B in parallel to VPWR; NMOS Aj from nj to the
# shared node s), inverter nj -> Xj. The four series NMOS on B are one NMOS (B*) from s to VGND.
# Columns, left to right (P over N; "-" no device in that row):
#   I0 | I1 B1/B* A1 B0/- A0 A3 B3/- A2 B2/- I2 | I3
# P: X0 [I0] V | X1 [I1] Va [B1] n1 [A1] Vb [B0] n0 [A0] Vc [A3] n3 [B3] Vd [A2] n2 [B2] Ve [I2] X2 | V [I3] X3
# N: X0 [I0] G | X1 [I1] Ga [B*] s  [A1] n1 | n0 [A0] s  [A3] n3 | s  [A2] n2 | Ge [I2] X2 | G [I3] X3
# B* shares Ga with the inner inverter I1 and s with A1, under the B1 PMOS: one column from N to P.
# B: the four B PMOS gates and B* join on a poly bus along the top of the cell (the A PMOS are 0.46 um
#   under a 2.125 um diffusion top, so the A columns end 0.21 below the bus); the pin is the li1 bar on
#   B*'s column in the channel. The B PMOS are 0.65 um: their diffusion stands 0.19 above the strip
#   over 0.25 on both sides of each B gate (poly.7), 0.075 from the A columns where those run on past
#   the A PMOS (poly.4), which sets B0, B3 and B2 midway between their neighbours (B2: A2 and I2's
#   full-width P, 0.25 wide); the bus stays 0.15 above. When B falls with one Aj high, PMOS B alone
#   charges nj and, through the Aj NMOS, the shared node s: at 0.46 um that edge was the cell's worst.
# n1, n2 (inner inverters) reach their inverter gates on li1, over the B columns (n1 wraps A1: its
#   P contact is left of A1, its N contact right of it, joined through I1's gate contact); n0, n3
#   (outer inverters) on met1, both on row 0.85; s on met1 along the bottom.
# Channel rows (li1 / met1 tracks): 0.85, 1.19, 1.53. Each input pin is a vertical li1 bar over rows
# 1.19 and 1.53 on an li1 track x, clear of met1 (row 0.85 has the s pads 0.12 below its via pads);
# the outputs are li1 along the diffusion edges.
# Width: the N row sets it (four strips: one break more than the P row has, under B0, B3 and B2 the
# breaks cost 0.09 um each); B* at 0.73 um needs its diffusion 0.25 past it on both sides and 0.19 from
# I1's and A1's gate contacts, which puts 0.46 um between B* and A1 over the 16-site placement.
# (A 16-site placement with B* at 0.65 um was clean alone, but in 20_drc's abutment array Magic wrote
# a psdm sliver into the array's top cell where the row above's kit tap sat over the P step at
# x 1.765, and KLayout flagged psdm.1 there.)
set W 7.82
TEMPLATE $W

# ---- geometry constants ----
set NB 0.235
set NTA 0.655; set NTI 0.885; set NTB 0.965       ;# N tops: A NMOS 0.42, inverter 0.65, B* 0.73
set PBI 1.485; set PTI 2.485                      ;# inverter P 1.00
set PBN 1.665; set PTN 2.125                      ;# NAND P: A PMOS 0.46
set PTB 2.315                                     ;# B PMOS 0.65 (0.725 fits below the bus: slower, see the schematic)
set PY0 0.105; set PY1 2.615                      ;# poly column extent
set PYA 2.255                                     ;# A columns end 0.13 above the NAND P diffusion
set PYB 1.535                                     ;# P-only B columns start 0.13 below it
set BUS0 2.465                                    ;# top bus 2.465-2.615

# gate left edges (width 0.15)
array set gx {
    I0 0.40  I1 1.35  B1 1.95  A1 2.875 B0 3.36  A0 3.835 A3 4.315 B3 4.79
    A2 5.265 B2 5.74  I2 6.215 I3 7.27
}
proc gl {g} { global gx; return $gx($g) }
proc gr {g} { global gx; return [expr {$gx($g) + 0.15}] }
# contact 0.055 right of a gate (cr), or left of it (cl): lower-left x of the cut
proc cr {g} { return [expr {[gr $g] + 0.055}] }
proc cl {g} { return [expr {[gl $g] - 0.225}] }

# ---- diffusion ----
# outer inverters
R ndiff 0.135 $NB 0.815 $NTI
R pdiff 0.135 $PBI 0.815 $PTI
R ndiff [expr {$W - 0.815}] $NB [expr {$W - 0.135}] $NTI
R pdiff [expr {$W - 0.815}] $PBI [expr {$W - 0.135}] $PTI
# N strips: X1 I1 Ga B* s A1 n1 | n0 A0 s A3 n3 | s A2 n2 | Ge I2 X2
# (B*'s 0.73 um diffusion reaches 0.25 past its gate each side: poly.7)
R ndiff 1.085 $NB [expr {[cr A1] + 0.21}] $NTA
R ndiff 1.085 $NB [expr {[gl B1] - 0.25}] $NTI
R ndiff [expr {[gl B1] - 0.25}] $NB [expr {[gr B1] + 0.25}] $NTB
R ndiff [expr {[cl A0] - 0.04}] $NB [expr {[cr A3] + 0.21}] $NTA
R ndiff [expr {[cl A2] - 0.04}] $NB [expr {[cr A2] + 0.21}] $NTA
R ndiff [expr {[cl I2] - 0.04}] $NB [expr {[cr I2] + 0.21}] $NTI
# P strip: X1 I1 Va (1.00) | NAND (0.46; 0.65 at B) | Ve I2 X2 (1.00); the left tall part ends 0.04
# past Va's contact (0.235 from B's gate contact: licon.9 with psdm), the right one 0.25 before I2
# (poly.7) and 0.075 from B2 (poly.4)
R pdiff 1.085 $PBI [expr {[cr I1] + 0.21}] $PTI
R pdiff [expr {[cr I1] + 0.21}] $PBN [expr {[gl I2] - 0.25}] $PTN
R pdiff [expr {[gl I2] - 0.25}] $PBI [expr {[cr I2] + 0.21}] $PTI
# the B PMOS stand 0.265 taller than the strip: 0.25 of full width on both sides of each gate (poly.7),
# 0.075 from the A columns above the A PMOS (poly.4)
foreach g {B1 B0 B3 B2} {
    R pdiff [expr {[gl $g] - 0.25}] $PBN [expr {[gr $g] + 0.25}] $PTB
}

# ---- poly columns and gates ----
foreach g {I0 I1 I2 I3} {
    R poly [gl $g] $PY0 [gr $g] $PY1
    R nmos [gl $g] $NB [gr $g] $NTI
    R pmoshvt [gl $g] $PBI [gr $g] $PTI
}
# B1 over B*
R poly [gl B1] $PY0 [gr B1] $PY1
R nmos [gl B1] $NB [gr B1] $NTB
R pmoshvt [gl B1] $PBN [gr B1] $PTB
foreach g {A1 A0 A3 A2} {
    R poly [gl $g] $PY0 [gr $g] $PYA
    R nmos [gl $g] $NB [gr $g] $NTA
    R pmoshvt [gl $g] $PBN [gr $g] $PTN
}
foreach g {B0 B3 B2} {
    R poly [gl $g] $PYB [gr $g] $PY1
    R pmoshvt [gl $g] $PBN [gr $g] $PTB
}
# the B bus along the top
R poly [gl B1] $BUS0 [gr B2] $PY1

# ---- diffusion contacts ----
# rail contacts: G on VGND (li1 down), V on VPWR (li1 up); 0.06 inside the diffusion in y where it
# ends 0.04 beside them in x
set xG0 [cr I0]; set xGa [cr I1]; set xGe [cl I2]; set xG3 [cl I3]
foreach x [list $xG0 $xGa $xGe $xG3] {
    CUT ndiffc $x 0.295
    R locali $x 0 [expr {$x + 0.17}] 0.545
}
foreach x [list $xG0 $xGa $xG3] {
    CUT pdiffc $x 2.255
    R locali $x 2.175 [expr {$x + 0.17}] 2.72
}
# NAND V contacts, high in the 0.46 um diffusion
set xVb [cr A1]; set xVc [cr A0]; set xVd [cl A2]; set xVe [cr B2]
foreach x [list $xVb $xVc $xVd $xVe] {
    CUT pdiffc $x 1.895
    R locali $x 1.815 [expr {$x + 0.17}] 2.72
}
# s: N contacts with an mcon, strapped on met1 along the bottom
set xSa [cr B1]; set xSc $xVc; set xSd $xVd
foreach x [list $xSa $xSc $xSd] {
    CUT ndiffc $x 0.335
    R locali $x 0.255 [expr {$x + 0.17}] 0.585
    CUT viali $x 0.415
    R metal1 [expr {$x - 0.06}] 0.385 [expr {$x + 0.23}] 0.615
}
R metal1 [expr {$xSa - 0.06}] 0.385 [expr {$xSd + 0.23}] 0.525
# n nodes: P contacts; N contacts (n1's under Vb, right of A1)
set xn1P [cr B1]; set xn1N $xVb; set xn0 [cl A0]; set xn3 [cr A3]; set xn2 [cr A2]
foreach x [list $xn1N $xn0 $xn3 $xn2] { CUT ndiffc $x 0.335 }
foreach x [list $xn1P $xn0 $xn3 $xn2] { CUT pdiffc $x 1.895 }

# ---- outputs ----
# X0 (left edge): one N contact, two P contacts, li1 along the edge
CUT ndiffc 0.175 0.335
foreach y {1.705 2.215} { CUT pdiffc 0.175 $y }
R locali 0.085 0.255 0.345 0.595
R locali 0.085 0.255 0.255 2.465
R locali 0.085 1.625 0.345 2.465
# X1: N contact, one P contact (n1's li1 runs up I1's gate contact where a lower one would be); li1
# on the outer side
CUT ndiffc 1.125 0.335
CUT pdiffc 1.125 2.215
R locali 0.965 0.255 1.295 0.595
R locali 0.965 0.255 1.135 2.465
R locali 0.965 2.125 1.295 2.465
# X2: N contact, two P contacts; li1 on the outer side
set x [cr I2]
CUT ndiffc $x 0.335
foreach y {1.705 2.215} { CUT pdiffc $x $y }
R locali $x 0.255 [expr {$x + 0.335}] 0.595
R locali [expr {$x + 0.125}] 0.255 [expr {$x + 0.335}] 2.465
R locali $x 1.625 [expr {$x + 0.335}] 2.465
# X3 (right edge)
set x [expr {$W - 0.345}]
CUT ndiffc $x 0.335
foreach y {1.705 2.215} { CUT pdiffc $x $y }
R locali $x 0.255 [expr {$W - 0.085}] 0.595
R locali [expr {$W - 0.255}] 0.255 [expr {$W - 0.085}] 2.465
R locali $x 1.625 [expr {$W - 0.085}] 2.465

# ---- gate contacts ----
# PC x y ex ey: pc lower-left corner (x, y), poly pad enclosing it by ex in x and ey in y.
# The inverters' contacts sit 0.235 below their P diffusion (licon.9 with psdm) and 0.19 above N.
proc PC {x y {ex 0.05} {ey 0.08}} {
    CUT polycont $x $y
    R poly [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + 0.17 + $ex}] [expr {$y + 0.17 + $ey}]
}
PC 0.425 1.08                 ;# I0 (n0), pad right of the column (X0's li1 on the left)
PC 1.34 1.08 0.08 0.05        ;# I1 (n1)
PC 2.00 1.185                 ;# B on B*'s column
R poly [gl B1] 1.105 2.22 1.435
PC 2.905 1.185                ;# A1, right of its column (n1's P contact on its left)
PC 3.825 1.185                ;# A0
PC 4.305 1.185                ;# A3
PC 5.205 1.105 0.08 0.05       ;# A2, left of its column (n2 on its right), 0.21 below B3's column
PC [expr {[gl I2] - 0.01}] 1.08 0.08 0.05   ;# I2 (n2)
PC [expr {$W - 0.595}] 1.08   ;# I3 (n3), pad left of the column (X3's li1 on the right)

# ---- input pins on li1 (a bar over two channel rows, on an li1 track) ----
R locali 1.985 1.105 2.17 1.615               ;# B
R locali 1.92 1.185 2.25 1.355                ;#   licon enclosure
R locali 2.905 1.105 3.075 1.615              ;# A1
R locali 3.825 1.105 3.995 1.615              ;# A0
R locali 4.285 1.105 4.475 1.615              ;# A3
R locali 5.205 1.025 5.375 1.615              ;# A2

# ---- n1: I1's gate (vertical at its contact), row 0.85 to its N contact, row 1.87 to its P contact ----
R locali 1.34 0.765 1.51 1.955
R locali 1.34 0.765 [expr {$xn1N + 0.17}] 0.935
R locali $xn1N 0.255 [expr {$xn1N + 0.17}] 0.935
R locali 1.34 1.785 [expr {$xn1P + 0.17}] 1.955
R locali $xn1P 1.785 [expr {$xn1P + 0.17}] 2.145
# ---- n2: vertical between its contacts (0.075 right, past A2's bar), row 1.19 to I2's gate ----
set x $xn2
R locali $x 0.255 [expr {$x + 0.245}] 0.585
R locali [expr {$x + 0.075}] 0.255 [expr {$x + 0.245}] 2.145
R locali $x 1.815 [expr {$x + 0.245}] 2.145
set xI2 [expr {[gl I2] - 0.01}]
R locali [expr {$x + 0.075}] 1.105 [expr {$xI2 + 0.17}] 1.275
R locali $xI2 1.0 [expr {$xI2 + 0.17}] 1.33
# ---- n0: vertical (0.125 left, past A0's bar), met1 on row 0.85 to I0's gate ----
set x $xn0
R locali [expr {$x - 0.125}] 0.255 [expr {$x + 0.17}] 0.585
R locali [expr {$x - 0.125}] 0.255 [expr {$x + 0.045}] 2.145
R locali [expr {$x - 0.125}] 1.815 [expr {$x + 0.17}] 2.145
R locali [expr {$x - 0.19}] 0.765 [expr {$x + 0.045}] 0.935
CUT viali [expr {$x - 0.19}] 0.765
R metal1 [expr {$x - 0.25}] 0.735 [expr {$x + 0.04}] 0.965
R locali 0.425 1.0 0.595 1.33
CUT viali 0.425 1.08
R metal1 0.395 0.78 0.625 1.31
R metal1 0.395 0.78 [expr {$x + 0.04}] 0.92
# ---- n3: vertical (0.125 right, past A3's bar), a stub on row 1.19 to its mcon (0.265 clear of A3's
# and A2's access points), met1 down to row 0.85 and on to I3's gate ----
set x $xn3
R locali $x 0.255 [expr {$x + 0.295}] 0.585
R locali [expr {$x + 0.125}] 0.255 [expr {$x + 0.295}] 2.145
R locali $x 1.815 [expr {$x + 0.295}] 2.145
R locali [expr {$x + 0.125}] 1.105 [expr {$x + 0.43}] 1.275
CUT viali [expr {$x + 0.26}] 1.105
R metal1 [expr {$x + 0.23}] 0.78 [expr {$x + 0.46}] 1.335
set xI3 [expr {$W - 0.595}]
R locali $xI3 1.0 [expr {$xI3 + 0.17}] 1.33
CUT viali $xI3 1.08
R metal1 [expr {$xI3 - 0.03}] 0.78 [expr {$xI3 + 0.2}] 1.31
R metal1 [expr {$x + 0.23}] 0.78 [expr {$xI3 + 0.2}] 0.92

# ---- wells ----
R pwell 0 -0.085 $W 1.005

# ---- ports (index order = subcircuit pin order), each label on a routing-grid point ----
PIN A0 1 locali 3.825 1.445 3.995 1.615 input signal
PIN A1 2 locali 2.905 1.445 3.075 1.615 input signal
PIN A2 3 locali 5.205 1.445 5.375 1.615 input signal
PIN A3 4 locali 4.285 1.445 4.455 1.615 input signal
PIN B 5 locali 1.985 1.445 2.155 1.615 input signal
PIN VGND 6 metal1 0.145 -0.085 0.315 0.085 bidirectional ground abutment
PIN VNB 7 pwell 0.605 -0.085 0.775 0.085 bidirectional ground
PIN VPB 8 nwell 0.605 2.635 0.775 2.805 bidirectional power
PIN VPWR 9 metal1 0.145 2.635 0.315 2.805 bidirectional power abutment
PIN X0 10 locali 0.145 2.125 0.315 2.295 output signal
PIN X1 11 locali 1.065 2.125 1.235 2.295 output signal
PIN X2 12 locali 6.585 2.125 6.755 2.295 output signal
PIN X3 13 locali 7.505 2.125 7.675 2.295 output signal

PROPERTIES $W
