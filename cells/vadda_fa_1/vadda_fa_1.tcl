# vadda_fa_1: 28-transistor mirror full adder, hand placement (16 sites, 7.36 um x 2.72 um).
# Run by scripts/magic/draw_cell.tcl after draw.tcl; all coordinates in um.
#
# Left strip  (carry + COUT inverter): COUT (g1 CN) G (g2 B) n1 (g3 A) CN (g4 CIN) n2 (g5 B) G (g6 A) n2
# Right strip (sum + SUM inverter):    G (g7 A) n3 (g8 B) G (g9 CIN) n3 (g10 CN) SN (g11 A) n4 (g12 B) n5 (g13 CIN) G (g14 SN) SUM
# The P network is the same graph, with VPWR for G.
# Gate pads sit in three rows of the channel: L (met1 track CN), mid (inverter band), H (met1 track A);
# met1 track B runs between L and H. CIN runs on li1 (rows L, H, mid), SN on li1 straps + a riser.
set W 7.36
TEMPLATE $W

# ---- geometry constants ----
set NB 0.235; set NT 0.655; set NTI 0.885        ;# N diffusion: internal 0.42, inverter 0.65
set PB 2.025; set PT 2.485; set PBI 1.485        ;# P diffusion: internal 0.46, inverter 1.00
set PY0 0.105; set PY1 2.615                     ;# poly column extent

# gate left edges (width 0.15)
array set gx {1 0.40 2 0.92 3 1.34 4 1.84 5 2.27 6 2.70 7 3.65 8 4.08 9 4.51 10 4.94 11 5.42 12 5.78 13 6.26 14 6.805}
proc gl {i} { global gx; return $gx($i) }
proc gr {i} { global gx; return [expr {$gx($i) + 0.15}] }
proc gc {i} { global gx; return [expr {$gx($i) + 0.075}] }

set S1L 0.135; set S1R 3.115; set J1 0.80         ;# left strip ends, jog to the inverter width
set S2L 3.385; set S2R 7.22;  set J2 6.555        ;# right strip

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

# ---- diffusion contacts ----
# contact x (left edge) per node
set cCOUT 0.175; set cG1 0.605; set cCN 1.545; set cN2a 2.045; set cG2 2.475; set cN2b 2.905
set cG3 3.425; set cN3a 3.855; set cG4 4.285; set cN3b 4.715; set cSN 5.145; set cG5 6.465; set cSUM 7.01

# ground contacts: li1 down to the rail
foreach {x y} [list $cG1 0.275 $cG2 0.275 $cG3 0.295 $cG4 0.275] {
    CUT ndiffc $x $y
    R locali $x 0 [expr {$x + 0.17}] [expr {$y + 0.25}]
}
CUT ndiffc $cG5 0.275
R locali [expr {$cG5 - 0.08}] 0 [expr {$cG5 + 0.25}] 0.445
# power contacts: li1 up to the rail
foreach {x y} [list $cG1 2.275 $cG2 2.275 $cG3 2.255 $cG4 2.275] {
    CUT pdiffc $x $y
    R locali $x [expr {$y - 0.08}] [expr {$x + 0.17}] 2.72
}
CUT pdiffc $cG5 2.275
R locali [expr {$cG5 - 0.08}] 2.275 [expr {$cG5 + 0.25}] 2.72

# internal nodes: N contact at 0.415, P contact at 2.135, li1 with 0.08 overlap in y
foreach x [list $cCN $cN2a $cN2b $cN3a $cN3b $cSN] {
    CUT ndiffc $x 0.415
    R locali $x 0.335 [expr {$x + 0.17}] 0.665
    CUT pdiffc $x 2.135
    R locali $x 2.055 [expr {$x + 0.17}] 2.385
}
# met1 straps for n2, n3 (N side) and p2, p3 (P side)
foreach {xa xb} [list $cN2a $cN2b $cN3a $cN3b] {
    foreach {yc} {0.415 2.135} {
        CUT viali $xa $yc
        CUT viali $xb $yc
        R metal1 [expr {$xa - 0.06}] [expr {$yc - 0.03}] [expr {$xb + 0.23}] [expr {$yc + 0.2}]
    }
}

# ---- COUT (left edge) ----
foreach y {0.295 0.635} { CUT ndiffc $cCOUT $y }
foreach y {1.545 1.885 2.225} { CUT pdiffc $cCOUT $y }
R locali 0.09 0.295 0.425 0.805
R locali 0.09 0.805 0.26 1.545
R locali 0.09 1.545 0.425 2.395

# ---- SUM (right edge) ----
CUT ndiffc $cSUM 0.415
foreach y {1.545 1.885 2.225} { CUT pdiffc $cSUM $y }
R locali $cSUM 0.335 [expr {$cSUM + 0.17}] 2.395
R locali $cSUM 0.885 7.26 1.465           ;# SUM pin access at (7.13, 1.19)
R locali [expr {$cSUM - 0.08}] 2.225 [expr {$cSUM + 0.25}] 2.395

# ---- gate pads ----
# PAD x1 y1: pc lower-left corner; poly enclosure 0.05 in x, 0.08 in y
proc PAD {x y} {
    CUT polycont $x $y
    R poly [expr {$x - 0.05}] [expr {$y - 0.08}] [expr {$x + 0.22}] [expr {$y + 0.25}]
}
set yL 0.855; set yM 1.075; set yH 1.62
PAD 0.43 $yM                 ;# g1  CN (COUT inverter)
PAD 0.91 $yM                 ;# g2  B
PAD 1.33 $yH                 ;# g3  A
PAD 1.83 0.845               ;# g4  CIN
PAD 2.26 $yH                 ;# g5  B
R poly [gl 6] 1.62 [gr 7] 1.79   ;# g6-g7 A bridge across the strip break
PAD 3.165 $yH                ;# g6/g7 A
PAD 4.07 $yL                 ;# g8  B
PAD 4.50 $yH                 ;# g9  CIN
PAD 4.93 $yL                 ;# g10 CN
PAD 5.35 $yH                 ;# g11 A (pad offset left)
PAD 5.83 $yH                 ;# g12 B (pad offset right)
PAD 6.19 $yM                 ;# g13 CIN (pad offset left)
PAD 6.67 $yM                 ;# g14 SN (SUM inverter)

# ---- li1 on pads and local routing ----
R locali 0.43 0.995 0.60 1.325            ;# g1
R locali 0.91 0.995 1.08 1.425            ;# g2 -> B mcon
R locali 1.33 1.54 1.50 1.87              ;# g3
# CN: N contact, left part past g4, connector, right part past g3, P contact
R locali 1.41 0.495 1.715 0.665
R locali 1.41 0.495 1.58 1.355
R locali 1.41 1.185 1.84 1.355
R locali 1.67 1.185 1.84 2.385
R locali $cCN 2.055 1.84 2.385
# CIN: g4 row L, riser near g7, row H to g9, row mid to g13
R locali 1.75 0.845 3.72 1.015
R locali 3.55 0.845 3.72 1.79
R locali 3.55 1.62 4.67 1.79
R locali 4.50 1.195 4.67 1.87
R locali 4.50 1.195 6.36 1.365
R locali 6.19 0.995 6.40 1.365       ;# CIN pin access at (6.21, 1.19)
R locali 2.26 1.255 2.43 1.87             ;# g5 -> B mcon
R locali 3.165 1.54 3.335 1.87            ;# A bridge pad
R locali 3.99 0.855 4.32 1.025            ;# g8
R locali 4.07 0.855 4.24 1.425
R locali 4.85 0.855 5.18 1.025            ;# g10
R locali 5.35 1.54 5.52 1.87              ;# g11
R locali 5.83 1.54 6.00 1.87              ;# g12
# SN: N contact + li1 strap over the 3-stack, riser at g14, P side on met1
R locali $cSN 0.495 5.52 0.665
R locali 5.35 0.615 6.84 0.785
R locali 6.67 0.615 6.84 2.025
CUT viali 6.67 1.855
R metal1 6.61 1.825 6.90 2.335
CUT viali $cSN 2.135
R metal1 [expr {$cSN - 0.06}] 2.105 6.90 2.335

# ---- met1 tracks ----
# CN (low): g1, CN node, g10
CUT viali 0.43 $yM
R metal1 0.37 0.87 0.66 1.275
CUT viali 1.41 $yL
CUT viali 4.93 $yL
R metal1 0.37 0.87 5.16 1.01
R metal1 1.35 0.825 1.64 1.055
R metal1 4.87 0.825 5.16 1.055
# B (middle): g2, g5, g8, rises to the top row at g12
CUT viali 0.91 1.255
R metal1 0.88 1.195 1.11 1.485
CUT viali 2.26 1.255
R metal1 2.20 1.225 2.49 1.455
CUT viali 4.07 1.255
R metal1 4.01 1.225 4.30 1.455
CUT viali 5.83 $yH
R metal1 5.80 1.27 6.03 1.85
R metal1 0.88 1.27 6.03 1.41
# A (high): g3, bridge, g11
CUT viali 1.33 $yH
CUT viali 3.165 $yH
CUT viali 5.35 $yH
R metal1 1.27 1.59 1.56 1.82
R metal1 3.105 1.59 3.395 1.82
R metal1 5.29 1.59 5.58 1.82
R metal1 1.27 1.635 5.58 1.775

# ---- wells ----
R pwell 0 -0.085 $W 1.005

# ---- ports (index order = subcircuit pin order) ----
PIN A 1 locali 2.905 1.445 3.075 1.615 input signal
PIN B 2 locali 1.065 1.105 1.235 1.275 input signal
PIN CIN 3 locali 6.21 1.105 6.38 1.275 input signal
PIN VGND 4 metal1 0.145 -0.085 0.315 0.085 bidirectional ground abutment
PIN VNB 5 pwell 0.605 -0.085 0.775 0.085 bidirectional ground
PIN VPB 6 nwell 0.605 2.635 0.775 2.805 bidirectional power
PIN VPWR 7 metal1 0.145 2.635 0.315 2.805 bidirectional power abutment
PIN COUT 8 locali 0.145 1.105 0.255 1.275 output signal
PIN SUM 9 locali 7.045 1.105 7.215 1.275 output signal
R locali 2.905 1.445 3.165 1.79          ;# A pin li1 stub on the grid (2.99, 1.53)
R locali 1.08 1.105 1.235 1.275           ;# B pin li1 stub on the grid (1.15, 1.19)

PROPERTIES $W
