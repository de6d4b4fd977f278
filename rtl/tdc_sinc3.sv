// Sinc3 decimator
`timescale 1ns/1ps

module tdc_sinc3 #(
    parameter int D_WIDTH = 6,
    parameter int RATIO = 25,
    parameter int DEC_WIDTH = D_WIDTH + $clog2(RATIO ** 3)
) (
    input  logic                        clk,
    input  logic                        rst_n,
    input  logic signed [D_WIDTH-1:0]   d,
    input  logic                        d_valid,
    output logic signed [DEC_WIDTH-1:0] dec,
    output logic                        dec_valid
);

    localparam int PHASE_WIDTH = $clog2(RATIO);

    // The integrators wrap modulo 2^DEC_WIDTH. The combs undo the wrap
    // exactly as long as DEC_WIDTH holds RATIO^3 times the input range.
    logic signed [DEC_WIDTH-1:0] integ1, integ2, integ3;
    logic signed [DEC_WIDTH-1:0] next1, next2, next3;
    logic signed [DEC_WIDTH-1:0] last3, last_comb1, last_comb2;
    logic signed [DEC_WIDTH-1:0] comb1, comb2, comb3;
    logic [PHASE_WIDTH-1:0]      phase;
    logic [1:0]                  filled;

    // Integrate at the carrier rate
    assign next1 = integ1 + DEC_WIDTH'(d);
    assign next2 = integ2 + next1;
    assign next3 = integ3 + next2;

    // Differentiate at the output rate
    assign comb1 = next3 - last3;
    assign comb2 = comb1 - last_comb1;
    assign comb3 = comb2 - last_comb2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ1     <= '0;
            integ2     <= '0;
            integ3     <= '0;
            last3      <= '0;
            last_comb1 <= '0;
            last_comb2 <= '0;
            phase      <= '0;
            filled     <= '0;
            dec        <= '0;
            dec_valid  <= 1'b0;
        end else begin
            dec_valid <= 1'b0;
            if (d_valid) begin
                integ1 <= next1;
                integ2 <= next2;
                integ3 <= next3;
                if (phase == PHASE_WIDTH'(RATIO - 1)) begin
                    phase      <= '0;
                    last3      <= next3;
                    last_comb1 <= comb1;
                    last_comb2 <= comb2;
                    dec        <= comb3;

                    // Hold dec_valid low until the combs span a whole window
                    if (filled == 2'd2)
                        dec_valid <= 1'b1;
                    else
                        filled <= filled + 1'b1;
                end else begin
                    phase <= phase + 1'b1;
                end
            end
        end
    end

endmodule
