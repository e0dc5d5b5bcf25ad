// agate_nor2_1: Y = !(A|B)
`timescale 1ns/1ps
`default_nettype none

module agate_nor2_1 (
    input  wire A,
    input  wire B,
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
`endif
    output wire Y
);
    assign Y = ~(A | B);
endmodule

`default_nettype wire
