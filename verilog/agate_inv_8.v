// agate_inv_8: Y = !A
`timescale 1ns/1ps
`default_nettype none

module agate_inv_8 (
    input  wire A,
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
`endif
    output wire Y
);
    assign Y = ~A;
endmodule

`default_nettype wire
