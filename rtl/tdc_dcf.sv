// MASH error cancellation
`timescale 1ns/1ps

module tdc_dcf #(
    parameter int Y_WIDTH = 5,
    parameter int D_WIDTH = 6
) (
    input  logic                      clk,
    input  logic                      rst_n,
    input  logic [Y_WIDTH-1:0]        y1,
    input  logic [Y_WIDTH-1:0]        y2,
    input  logic                      y_valid,
    output logic signed [D_WIDTH-1:0] d,
    output logic                      d_valid
);

    logic [Y_WIDTH-1:0] y1_last;
    logic [Y_WIDTH-1:0] y2_last;
    logic               last_valid;
    logic signed [D_WIDTH-1:0] sum;

    // Form z^-1 Y1 - (1 - z^-1) Y2
    // D wraps outside -32 to 31 in 6 bits. Full scale is at most about 16
    // flips of stage 1 and stage 2 counts a few, so a real D never gets there.
    assign sum = D_WIDTH'(y1_last) - D_WIDTH'(y2) + D_WIDTH'(y2_last);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            y1_last    <= '0;
            y2_last    <= '0;
            last_valid <= 1'b0;
            d          <= '0;
            d_valid    <= 1'b0;
        end else begin
            y1_last    <= y1;
            y2_last    <= y2;
            last_valid <= y_valid;
            d          <= sum;
            d_valid    <= y_valid && last_valid;
        end
    end

endmodule
