// Converter logic
`timescale 1ns/1ps

module tdc_logic #(
    parameter int Y_WIDTH = 5,
    parameter int D_WIDTH = 6,
    parameter int RATIO = 25,
    parameter int DEC_WIDTH = D_WIDTH + $clog2(RATIO ** 3)
) (
    input  logic                         clk,
    input  logic                         rst_n,
    input  logic                         ck1,
    input  logic                         ck2,
    output logic [Y_WIDTH-1:0]           y1,
    output logic [Y_WIDTH-1:0]           y2,
    output logic signed [D_WIDTH-1:0]    d,
    output logic                         d_valid,
    output logic signed [DEC_WIDTH-1:0]  dec,
    output logic                         dec_valid
);

    logic y1_valid;
    logic y2_valid;

    tdc_counter #(.Y_WIDTH(Y_WIDTH)) counter1 (
        .clk(clk), .rst_n(rst_n), .ck(ck1), .y(y1), .y_valid(y1_valid)
    );

    tdc_counter #(.Y_WIDTH(Y_WIDTH)) counter2 (
        .clk(clk), .rst_n(rst_n), .ck(ck2), .y(y2), .y_valid(y2_valid)
    );

    tdc_dcf #(.Y_WIDTH(Y_WIDTH), .D_WIDTH(D_WIDTH)) dcf (
        .clk(clk), .rst_n(rst_n), .y1(y1), .y2(y2),
        .y_valid(y1_valid && y2_valid), .d(d), .d_valid(d_valid)
    );

    tdc_sinc3 #(.D_WIDTH(D_WIDTH), .RATIO(RATIO), .DEC_WIDTH(DEC_WIDTH)) sinc3 (
        .clk(clk), .rst_n(rst_n), .d(d), .d_valid(d_valid),
        .dec(dec), .dec_valid(dec_valid)
    );

endmodule
