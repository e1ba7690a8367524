* vadda_pp4_1: four-bit partial-product row, Xj = Aj & B (seed paper section 2.2). Hand-written
* schematic, not derived from the layout.
* Per bit j: nj = !(Aj & B) (PMOS Aj and PMOS B in parallel from VPWR to nj; NMOS Aj from nj to the
* shared node s), Xj = !nj. The four series NMOS on B of four NAND2 are one NMOS (XNB) from s to VGND:
* 21 transistors instead of 4 x 6 = 24.
* Sizes (L = 0.15 um):
*   XNB (shared, gate B) 0.73 um: the most one vertical gate of the 2.72 um row takes (N diffusion
*     0.235-0.965, 0.34 from the n-well); it discharges up to four nj at once when B rises with all Aj high.
*   NMOS Aj 0.42 um, as the kit's and2_1 NAND2.
*   PMOS Aj and B 0.46 um (kit and2_1: 0.42): the B PMOS also charges s through an Aj NMOS when B falls
*     with only that Aj high; 0.46 brings that edge back to and2_1's (0.42: +9 %).
*   output inverters 0.65 / 1.00 um, as the kit's x1 (and2_1).
* Schematic screen (this netlist against one kit sky130_fd_sc_hd__and2_1 from libs.ref spice on the same
* bench): ngspice-45, `.lib combined/sky130.lib.spice tt`, 25 C, 1.8 V, 5 fF on every output, 0.1 ns
* linear input ramps (0-100 %), delay input 50 % to output 50 %, in ps (rise / fall of the output):
*   B -> Xj, all four Aj high (the shared NMOS discharges n0..n3): 138.4 / 126.3  (and2_1 B->X 110.2 / 135.6)
*   B -> X0, only A0 high (XPB0 charges s through XNA0):           101.3 / 140.8
*   A0 -> X0, B and the other Aj high:                             100.7 / 115.8  (and2_1 A->X 109.0 / 121.4)
*   A0 -> X0, B high, the other Aj low:                            101.2 / 115.8
* Worst against and2_1: B -> Xj rise with all Aj high, 1.26x (138.4 vs 110.2 ps); every other arc within
* 1.04x. That edge against the shared NMOS's width (all else as here): 0.65 -> 146.2, 0.73 -> 138.4,
* 1.0 -> 122.6, 1.26 -> 114.2 ps (B->X0 fall with only A0 high 139.9 .. 146.5 ps); wider than 0.73 needs
* a horizontal or bent gate and about 0.6 um more row.
* B pin charge over its edges / 1.8 V: 3.07 fF (4 x and2_1's B: 4 x 1.07 = 4.27 fF).
.subckt vadda_pp4_1 A0 A1 A2 A3 B VGND VNB VPB VPWR X0 X1 X2 X3
* the shared NMOS
XNB s B VGND VNB sky130_fd_pr__nfet_01v8 w=0.73 l=0.15
* bit 0
XPA0 n0 A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XPB0 n0 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XNA0 n0 A0 s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN0 X0 n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 X0 n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* bit 1
XPA1 n1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XPB1 n1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XNA1 n1 A1 s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 X1 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 X1 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* bit 2
XPA2 n2 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XPB2 n2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XNA2 n2 A2 s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 X2 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 X2 n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* bit 3
XPA3 n3 A3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XPB3 n3 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XNA3 n3 A3 s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 X3 n3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP3 X3 n3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
