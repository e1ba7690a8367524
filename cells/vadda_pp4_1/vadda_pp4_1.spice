* vadda_pp4_1: four-bit partial-product row, Xj = Aj & B (seed paper section 2.2). Hand-written
* schematic, not derived from the layout.
* Per bit j: nj = !(Aj & B) (PMOS Aj and PMOS B in parallel from VPWR to nj; NMOS Aj from nj to the
* shared node s), Xj = !nj. The four series NMOS on B of four NAND2 are one NMOS (XNB) from s to VGND:
* 21 transistors instead of 4 x 6 = 24.
* Sizes (L = 0.15 um):
*   XNB (shared, gate B) 0.73 um: the most one vertical gate of the 2.72 um row takes (N diffusion
*     0.235-0.965, 0.34 from the n-well); it discharges up to four nj at once when B rises with all Aj high.
*   NMOS Aj 0.42 um, as the kit's and2_1 NAND2.
*   PMOS Aj 0.46 um (kit and2_1: 0.42).
*   PMOS B 0.65 um: when B falls with only Aj high, PMOS Bj alone charges nj and, through the Aj NMOS,
*     the shared node s; at 0.46 um that edge was the worst after extraction (B->X1 fall 219.9 ps at
*     5 fF, 1.14x and2_1's worst). Wider PMOS B load nj and B, and slow the edge that is now the worst,
*     B rising with all Aj high (through the shared NMOS): 0.65 is where it pays most. After extraction
*     (figures bench, 5 / 20 fF, worst over states): 0.46 -> 219.9 / 308.5 ps, 0.65 -> 196.9 / 311.7,
*     0.725 (the most under the B bus) -> 198.1 / 313.0 ps; B pin 4.38, 5.06, 5.33 fF.
*   output inverters 0.65 / 1.00 um, as the kit's x1 (and2_1).
* Schematic screen (this netlist against one kit sky130_fd_sc_hd__and2_1 from libs.ref spice on the same
* bench): ngspice-45, `.lib combined/sky130.lib.spice tt`, 25 C, 1.8 V, 5 fF on every output, 0.1 ns
* linear input ramps (0-100 %), delay input 50 % to output 50 %, in ps (rise / fall of the output):
*   B -> Xj, all four Aj high (the shared NMOS discharges n0..n3): 140.5 / 106.6  (and2_1 B->X 110.2 / 135.6)
*   B -> X0, only A0 high (XPB0 charges s through XNA0):           102.4 / 116.6
*   A0 -> X0, B and the other Aj high:                             101.3 / 116.9  (and2_1 A->X 109.0 / 121.4)
*   A0 -> X0, B high, the other Aj low:                            101.9 / 116.9
* Worst against and2_1: B -> Xj rise with all Aj high, 1.27x (140.5 vs 110.2 ps); every other arc 0.96x
* or less. Against the PMOS B width (all else as here), B -> Xj rise all Aj high / B -> X0 fall only A0
* high: 0.46 -> 138.4 / 140.8, 0.55 -> 139.5 / 128.2, 0.65 -> 140.5 / 116.6, 0.725 -> 141.3 / 110.4,
* 0.84 -> 142.5 / 103.3 ps. The rise against the shared NMOS's width (PMOS B 0.46): 0.65 -> 146.2,
* 0.73 -> 138.4, 1.0 -> 122.6, 1.26 -> 114.2 ps; wider than 0.73 needs a horizontal or bent gate and
* about 0.6 um more row.
* B pin charge over its edges / 1.8 V: 3.89 fF (PMOS B 0.46: 3.07; 4 x and2_1's B: 4 x 1.07 = 4.27 fF).
.subckt vadda_pp4_1 A0 A1 A2 A3 B VGND VNB VPB VPWR X0 X1 X2 X3
* the shared NMOS
XNB s B VGND VNB sky130_fd_pr__nfet_01v8 w=0.73 l=0.15
* bit 0
XPA0 n0 A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XPB0 n0 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XNA0 n0 A0 s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN0 X0 n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 X0 n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* bit 1
XPA1 n1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XPB1 n1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XNA1 n1 A1 s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 X1 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 X1 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* bit 2
XPA2 n2 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XPB2 n2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XNA2 n2 A2 s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 X2 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 X2 n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* bit 3
XPA3 n3 A3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XPB3 n3 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XNA3 n3 A3 s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 X3 n3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP3 X3 n3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
