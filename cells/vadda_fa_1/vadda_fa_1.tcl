# vadda_fa_1: 28-transistor mirror full adder, hand placement (16 sites, 7.36 um x 2.72 um).
# Run by scripts/magic/draw_cell.tcl after draw.tcl; all coordinates in um.
#
# Every pin net (A, B, CIN, COUT, SUM) is on li1 and poly only; met1 carries the rails and the
# internal nets CN, SN, n2, n3.
# Left strip  (carry + COUT inverter): COUT (g1 CN) G (g2 B) n1 (g3 A) CN (g4 CIN) n2 (g5 A) G (g6 B) n2
# Right strip (sum + SUM inverter):    G (g7 CIN) n3 (g8 A) G (g9 B) n3 (g10 CN) SN (g11 A) n4 (g12 B) n5 (g13 CIN) G (g14 SN) SUM
# The P network is the same graph, with VPWR for G.
# Channel: the internal contacts keep their li1 within 0.585 (N) and from 2.125 (P), which leaves
# four li1 rows on the routing grid: r0 y 0.85 (CIN), r1 1.19 and r2 1.53 (A), r3 1.87 (B).
# Gate contacts sit on r1/r2 (pc 1.105, 1.445), on r0 (pc 0.845, CIN), on r3 (pc 1.62, B), or at
# 1.075 beside the output inverters. CN crosses the channel on met1 (g1, CN node, g10), SN likewise
# (SN node, g14); A changes between r2 and r1 at its gates g5, g8 and in the strip break.
# Width: every gate pitch is at its minimum for these contacts; 16 sites leave no slack.
set W 7.36
TEMPLATE $W

# ---- geometry constants ----
set NB 0.235; set NT 0.655; set NTI 0.885        ;# N diffusion: internal 0.42, inverter 0.65
set PB 2.025; set PT 2.485; set PBI 1.485        ;# P diffusion: internal 0.46, inverter 1.00
set PY0 0.105; set PY1 2.615                     ;# poly column extent

# gate left edges (width 0.15)
array set gx {1 0.40 2 0.975 3 1.335 4 1.815 5 2.245 6 2.675 7 3.625 8 4.055 9 4.525 10 4.955 11 5.385 12 5.855 13 6.335 14 6.81}
proc gl {i} { global gx; return $gx($i) }
proc gr {i} { global gx; return [expr {$gx($i) + 0.15}] }

set S1L 0.135; set S1R 3.09;  set J1 0.80         ;# left strip ends, jog to the inverter width
set S2L 3.36;  set S2R 7.225; set J2 6.56         ;# right strip

# ---- diffusion ----
R ndiff $S1L $NB $J1 $NTI
R ndiff $J1 $NB $S1R $NT
R pdiff $S1L $PBI $J1 $PT
R pdiff $J1 $PB $S1R $PT
R ndiff $S2L $NB $J2 $NT
R ndiff $J2 $NB $S2R $NTI
R pdiff $S2L $PB $J2 $PT
R pdiff $J2 $PBI $S2R $PT

# ---- poly columns and gates ----
foreach i {1 2 3 4 5 6 7 8 9 10 11 12 13 14} {
    R poly [gl $i] $PY0 [gr $i] $PY1
    if {$i == 1 || $i == 14} { set nt $NTI; set pb $PBI } else { set nt $NT; set pb $PB }
    R nmos [gl $i] $NB [gr $i] $nt
    R pmoshvt [gl $i] $pb [gr $i] $PT
}

# ---- diffusion contacts (left edge x per node) ----
set cCOUT 0.175; set cG1 0.605; set cCN 1.565; set cN2a 2.02; set cG2 2.45; set cN2b 2.88
set cG3 3.40; set cN3a 3.83; set cG4 4.28; set cN3b 4.73; set cSN 5.16; set cG5 6.54; set cSUM 7.015

# rail contacts: li1 down to VGND, up to VPWR (cG3 at the strip end sits 0.06 inside in y)
foreach {x yn yp} [list $cG1 0.275 2.275 $cG2 0.275 2.275 $cG3 0.295 2.255 $cG4 0.275 2.275 $cG5 0.275 2.275] {
    CUT ndiffc $x $yn
    R locali $x 0 [expr {$x + 0.17}] [expr {$yn + 0.25}]
    CUT pdiffc $x $yp
    R locali $x [expr {$yp - 0.08}] [expr {$x + 0.17}] 2.72
}
# internal nodes: contact low in N (li1 to 0.585) and high in P (li1 from 2.125); mcon overlaps the
# contact by half, on the side away from the rail
foreach x [list $cCN $cN2a $cN2b $cN3a $cN3b $cSN] {
    CUT ndiffc $x 0.335
    R locali $x 0.255 [expr {$x + 0.17}] 0.585
    CUT pdiffc $x 2.205
    R locali $x 2.125 [expr {$x + 0.17}] 2.455
}
foreach x [list $cCN $cN2a $cN2b $cN3a $cN3b] {
    CUT viali $x 0.415
    CUT viali $x 2.135
}
# met1 straps for n2, n3 (N side and P side): mcon pads and a 0.14 strip on the rail side
foreach {xa xb} [list $cN2a $cN2b $cN3a $cN3b] {
    foreach x [list $xa $xb] {
        R metal1 [expr {$x - 0.06}] 0.385 [expr {$x + 0.23}] 0.615
        R metal1 [expr {$x - 0.06}] 2.105 [expr {$x + 0.23}] 2.335
    }
    R metal1 [expr {$xa - 0.06}] 0.385 [expr {$xb + 0.23}] 0.525
    R metal1 [expr {$xa - 0.06}] 2.195 [expr {$xb + 0.23}] 2.335
}

# ---- COUT (left edge): two N contacts, two P contacts, li1 along the edge ----
foreach y {0.295 0.635} { CUT ndiffc $cCOUT $y }
foreach y {1.885 2.225} { CUT pdiffc $cCOUT $y }
R locali 0.085 0.295 0.425 0.805
R locali 0.085 0.805 0.255 1.885
R locali 0.085 1.785 0.425 2.395

# ---- SUM (right edge): li1 steps right past the g14 contact ----
CUT ndiffc $cSUM 0.415
foreach y {1.545 1.885 2.225} { CUT pdiffc $cSUM $y }
R locali $cSUM 0.335 7.275 0.825
R locali 7.105 0.825 7.275 1.545
R locali 6.935 1.545 7.275 2.395

# ---- gate contacts ----
# PC x y ex ey: pc lower-left corner (x, y), poly pad enclosing it by ex in x and ey in y
proc PC {x y {ex 0.05} {ey 0.08}} {
    CUT polycont $x $y
    R poly [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + 0.17 + $ex}] [expr {$y + 0.17 + $ey}]
}
PC 0.425 1.075               ;# g1  CN (COUT inverter)
PC 0.905 1.075               ;# g2  B
PC 1.385 1.445               ;# g3  A   r2, pad right of the column
PC 1.805 0.845               ;# g4  CIN r0
PC 2.235 1.445               ;# g5  A   r2
PC 2.725 1.62                ;# g6  B   r3, pad right of the column
PC 3.555 0.845               ;# g7  CIN r0, pad left of the column
PC 4.065 1.105 0.08 0.05     ;# g8  A   r1, pad 0.33 wide and 0.27 high: 0.215 below the g9 pad
PC 4.465 1.62                ;# g9  B   r3
PC 4.945 1.445               ;# g10 CN  r2
PC 5.425 1.105               ;# g11 A   r1
PC 5.905 1.62                ;# g12 B   r3, pad right of the column
PC 6.285 1.075               ;# g13 CIN
PC 6.765 1.075               ;# g14 SN (SUM inverter)

# ---- li1: input nets ----
# A: g3 on r2 to g5, r1 to the strip break, r2 to g8, r1 to g11
R locali 1.305 1.445 2.485 1.615
R locali 2.235 1.105 2.405 1.615
R locali 2.235 1.105 3.305 1.275
R locali 3.135 1.105 3.305 1.615
R locali 3.135 1.445 4.235 1.615
R locali 4.065 1.105 4.235 1.615
R locali 3.985 1.105 5.675 1.275
# B: g2 rises to r3; r3 to g12, down to the r3 contacts of g6, g9, g12
R locali 0.905 0.995 1.075 1.955
R locali 0.905 1.785 6.075 1.955
foreach x {2.725 4.465 5.905} { R locali $x 1.54 [expr {$x + 0.17}] 1.955 }
# CIN: r0 from g4 to g13, up to the contacts of g4, g7, g13
R locali 1.805 0.765 6.455 0.935
foreach x {1.805 3.555} { R locali $x 0.765 [expr {$x + 0.17}] 1.095 }
R locali 6.285 0.765 6.455 1.325

# ---- CN: g1 (pc, then li1 up to its own mcon: the damaged cases cut it), CN node (N and P on met1),
# g10 (pc + mcon); met1 over r1, rising to r2 into g10, so that A keeps its r2 access points ----
R locali 0.425 0.995 0.595 1.475
CUT viali 0.425 1.305
R metal1 0.365 1.275 0.655 1.505
R metal1 0.365 1.305 1.765 1.475
R metal1 1.505 0.385 1.795 0.615
R metal1 1.505 2.105 1.795 2.335
R metal1 1.535 0.385 1.765 2.335
R locali 4.865 1.445 5.195 1.615
CUT viali 4.945 1.445
R metal1 4.885 1.415 5.175 1.645
R metal1 1.535 1.12 4.70 1.26
R metal1 4.56 1.12 4.70 1.60
R metal1 4.56 1.46 5.175 1.60

# ---- SN: li1 from the node contacts over g11 to mcons in the n4 gap, met1 riser, g14 (pc + mcon) ----
R locali $cSN 0.255 5.78 0.585
R locali $cSN 2.125 5.78 2.455
CUT viali 5.61 0.415
CUT viali 5.61 2.135
R metal1 5.55 0.385 5.84 2.335
R locali 6.765 0.995 6.935 1.325
CUT viali 6.765 1.075
R metal1 6.705 1.045 6.995 1.60
R metal1 5.55 1.46 6.995 1.60

# ---- wells ----
R pwell 0 -0.085 $W 1.005

# ---- ports (index order = subcircuit pin order), each label on a routing-grid point ----
PIN A 1 locali 3.365 1.445 3.535 1.615 input signal
PIN B 2 locali 3.365 1.785 3.535 1.955 input signal
PIN CIN 3 locali 3.365 0.765 3.535 0.935 input signal
PIN VGND 4 metal1 0.145 -0.085 0.315 0.085 bidirectional ground abutment
PIN VNB 5 pwell 0.605 -0.085 0.775 0.085 bidirectional ground
PIN VPB 6 nwell 0.605 2.635 0.775 2.805 bidirectional power
PIN VPWR 7 metal1 0.145 2.635 0.315 2.805 bidirectional power abutment
PIN COUT 8 locali 0.145 0.425 0.315 0.595 output signal
PIN SUM 9 locali 7.045 2.125 7.215 2.295 output signal

PROPERTIES $W
