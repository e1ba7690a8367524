// vadda_pp4_1: four-bit partial-product row (Xj = Aj & B), functional model (no delays;
// scripts/verilog/specify.tcl adds the specify block from the typical-corner Liberty).
`timescale 1ns / 1ps
`default_nettype none

`celldefine
module vadda_pp4_1 (
`ifdef USE_POWER_PINS
    input  wire VPWR,
    input  wire VGND,
    input  wire VPB,
    input  wire VNB,
`endif
    input  wire A0,
    input  wire A1,
    input  wire A2,
    input  wire A3,
    input  wire B,
    output wire X0,
    output wire X1,
    output wire X2,
    output wire X3
);
`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    assign X0 = A0 & B;
    assign X1 = A1 & B;
    assign X2 = A2 & B;
    assign X3 = A3 & B;

endmodule
`endcelldefine

`default_nettype wire
