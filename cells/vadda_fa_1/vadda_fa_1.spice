* vadda_fa_1: 28-transistor mirror full adder (seed paper Fig. 2, Weste-Harris mirror adder).
* Hand-written schematic, not derived from the layout.
* CN = !COUT, SN = !SUM. P networks have the same graph as the N networks (mirror), to VPWR.
* Sizes: internal NMOS 0.42 um, internal PMOS (hvt) 0.46 um, output inverters 0.65 / 1.0 um, L = 0.15 um.
.subckt vadda_fa_1 A B CIN VGND VNB VPB VPWR COUT SUM
* carry mirror: CN-[A]-n1-[B]-GND, CN-[CIN]-n2, n2-[A]-GND, n2-[B]-GND
XN1 CN A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 CN CIN n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 CN A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XP2 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XP3 CN CIN p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XP4 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XP5 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
* sum mirror: SN-[CN]-n3, n3-[A|B|CIN]-GND, SN-[A]-n4-[B]-n5-[CIN]-GND
XN6 SN CN n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 n3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 n3 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN9 n3 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN10 SN A n4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN11 n4 B n5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN12 n5 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP6 SN CN p3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XP7 p3 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XP8 p3 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XP9 p3 CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XP10 SN A p4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XP11 p4 B p5 VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XP12 p5 CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
* output inverters
XN13 COUT CN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP13 COUT CN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN14 SUM SN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP14 SUM SN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
