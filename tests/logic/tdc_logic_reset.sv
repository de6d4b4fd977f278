// Converter logic reset test
`timescale 1ns/1fs

module tdc_logic_reset;

    localparam real CARRIER = 200.0;
    localparam int PERIODS = 40;

    logic clk = 1'b0;
    logic rst = 1'b1;
    logic rst_n = 1'b1;
    logic tin = 1'b0;
    logic ck1, ck2, tnext;
    logic [4:0] y1, y2;
    logic signed [5:0] d;
    logic d_valid;
    logic signed [19:0] dec;
    logic dec_valid;

    tdc_model converter (.rst(rst), .tin(tin), .ck1(ck1), .ck2(ck2), .tnext(tnext));

    tdc_logic logic_core (
        .clk(clk), .rst_n(rst_n), .ck1(ck1), .ck2(ck2), .y1(y1), .y2(y2),
        .d(d), .d_valid(d_valid), .dec(dec), .dec_valid(dec_valid)
    );

    int failures = 0;
    int checks = 0;
    bit armed = 1'b0;

    always #(CARRIER / 2) clk = ~clk;

    // Assert both resets, then release them between clk edges
    initial begin
        #1 rst_n = 1'b0;
        #10 armed = 1'b1;
        #(2 * CARRIER) rst = 1'b0;
        rst_n = 1'b1;
    end

    // Drive a few pulses once out of reset
    initial begin
        @(posedge rst_n);
        repeat (4) @(posedge clk);
        for (int n = 0; n < 8; n++) begin
            @(posedge clk);
            #(20.0) tin = 1'b1;
            #(15.0 * (n + 1)) tin = 1'b0;
        end
    end

    // Check every output on both clk edges from the reset on
    always @(clk) begin
        if (armed) begin
            checks++;
            // Reduce with XOR, because Icarus gives $isunknown of a concatenation
            // with a signed part as 1 even when every bit is known.
            if ((^{y1, y2, d, d_valid, dec, dec_valid, ck1, ck2, tnext}) === 1'bx) begin
                failures++;
                if (failures <= 10)
                    $display("reset test: FAIL at %0.3f ns: unknown output y1 %b y2 %b d %b d_valid %b dec %b dec_valid %b ck1 %b ck2 %b tnext %b",
                             $realtime, y1, y2, d, d_valid, dec, dec_valid, ck1, ck2, tnext);
            end
        end
    end

    initial begin
        #(PERIODS * CARRIER);
        if (checks < 2 * (PERIODS - 1)) begin
            failures++;
            $display("reset test: FAIL: only %0d checks ran", checks);
        end
        $display("reset test: %0d checks, failures = %0d", checks, failures);
        $finish;
    end

endmodule
