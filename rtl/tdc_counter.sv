// Oscillator flip counter
`timescale 1ns/1ps

module tdc_counter #(
    parameter int Y_WIDTH = 5
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               ck,
    output logic [Y_WIDTH-1:0] y,
    output logic               y_valid
);

    logic [Y_WIDTH-1:0] rises;
    logic [Y_WIDTH-1:0] falls;
    logic [Y_WIDTH-1:0] rises_sample;
    logic [Y_WIDTH-1:0] falls_sample;
    logic [Y_WIDTH-1:0] total;
    logic [Y_WIDTH-1:0] total_last;

    // Count rising edges
    always_ff @(posedge ck or negedge rst_n) begin
        if (!rst_n)
            rises <= '0;
        else
            rises <= rises + 1'b1;
    end

    // Count falling edges
    always_ff @(negedge ck or negedge rst_n) begin
        if (!rst_n)
            falls <= '0;
        else
            falls <= falls + 1'b1;
    end

    // Sample both counters without a synchroniser. The oscillator is stopped
    // and its latch holds at every rising clk edge, so both counts are stable
    // there. The sum and difference follow the sample, which keeps every adder
    // out of the 4 ns crossing from ck into clk.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rises_sample <= '0;
            falls_sample <= '0;
            total_last   <= '0;
            y_valid      <= 1'b0;
        end else begin
            rises_sample <= rises;
            falls_sample <= falls;
            total_last   <= total;
            y_valid      <= 1'b1;
        end
    end

    // Count flips since the last sample
    assign total = rises_sample + falls_sample;
    assign y = total - total_last;

endmodule
