// Logic wrapper for ngspice cosimulation
`timescale 1ns/1ps

module tdc_cosim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ck1,
    input  logic       ck2,
    output logic [5:0] d,
    output logic       d_valid,
    output logic [4:0] y1,
    output logic [4:0] y2
);

    tdc_logic #(.Y_WIDTH(5), .D_WIDTH(6)) logic_core (
        .clk(clk), .rst_n(rst_n), .ck1(ck1), .ck2(ck2),
        .y1(y1), .y2(y2), .d(d), .d_valid(d_valid),
        .dec(), .dec_valid()
    );

endmodule
