// Enables and a select in front of a spine, for ABC to map onto inverters, nand2 and nor2
module spine_logic (
    input  wire clock_in,
    input  wire enable,
    input  wire hold,
    input  wire select,
    input  wire spare_in,
    input  wire reset_n,
    output wire spine_drive,
    output wire spine_idle,
    output wire spare_out,
    output wire reset_out
);
    wire gated = clock_in & enable & !hold;

    assign spine_drive = select ? gated : spare_in;
    assign spine_idle = !(gated | spare_in);
    assign spare_out = !spare_in;
    assign reset_out = !(reset_n & enable);
endmodule
