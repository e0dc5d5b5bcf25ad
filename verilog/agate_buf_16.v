// agate_buf_16: X = A
`timescale 1ns/1ps
`default_nettype none

module agate_buf_16 (
    input  wire A,
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
`endif
    output wire X
);
    assign X = A;
endmodule

`default_nettype wire
