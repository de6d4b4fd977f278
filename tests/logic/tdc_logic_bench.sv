// Converter logic testbench
`timescale 1ns/1fs

module tdc_logic_bench;

    localparam real CARRIER = 200.0;
    localparam real RISE_EARLY = 5.0;
    localparam real RISE_LATE = 45.0;
    localparam real FALL_MARGIN = 5.0;
    localparam real FULL_SCALE = 150.0;
    localparam real SETTLE = 4.0;
    localparam real HOLD = 1.0;
    localparam int PERIODS = 800;
    localparam int RATIO = 25;
    localparam int Y_WIDTH = 5;
    localparam int D_WIDTH = 6;
    localparam int DEC_WIDTH = D_WIDTH + $clog2(RATIO ** 3);
    localparam int TAPS = 3 * RATIO - 2;
    localparam int REPORTED = 12;

    logic clk = 1'b0;
    logic rst = 1'b1;
    logic rst_n = 1'b1;
    logic tin = 1'b0;
    logic ck1, ck2, tnext;
    logic [Y_WIDTH-1:0] y1, y2;
    logic signed [D_WIDTH-1:0] d;
    logic d_valid;
    logic signed [DEC_WIDTH-1:0] dec;
    logic dec_valid;

    tdc_model converter (.rst(rst), .tin(tin), .ck1(ck1), .ck2(ck2), .tnext(tnext));

    tdc_logic #(.Y_WIDTH(Y_WIDTH), .D_WIDTH(D_WIDTH), .RATIO(RATIO)) logic_core (
        .clk(clk), .rst_n(rst_n), .ck1(ck1), .ck2(ck2), .y1(y1), .y2(y2),
        .d(d), .d_valid(d_valid), .dec(dec), .dec_valid(dec_valid)
    );

    int failures = 0;
    int checks = 0;
    int period_index = 0;
    int count1 = 0, count2 = 0;
    int flips1[PERIODS + 4];
    int flips2[PERIODS + 4];
    real last_edge = -1.0e9;
    string last_flip = "no flip";
    real last_clock = -1.0e9;
    logic last_ck1 = 1'bx, last_ck2 = 1'bx;
    int rises1 = 0, falls1 = 0, rises2 = 0, falls2 = 0;
    int fewest_busiest = 0;
    longint taps[TAPS];
    longint samples[$];
    bit decimate_due = 1'b0;
    int dec_checks = 0;
    int busiest1 = 0, busiest2 = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORTED)
            $display("logic bench: FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    task automatic check(input bit good, input string message);
        checks++;
        if (!good)
            fail(message);
    endtask

    // Build the sinc3 taps as the cube of a 25-sample boxcar
    initial begin
        longint square[2 * RATIO - 1];
        foreach (square[i]) square[i] = 0;
        foreach (taps[i]) taps[i] = 0;
        for (int i = 0; i < RATIO; i++)
            for (int j = 0; j < RATIO; j++)
                square[i + j] += 1;
        for (int i = 0; i < 2 * RATIO - 1; i++)
            for (int j = 0; j < RATIO; j++)
                taps[i + j] += square[i];
    end

    // Run the carrier clock
    always #(CARRIER / 2) clk = ~clk;

    // Reset the converter and the logic
    // rst_n starts high so that its fall reaches the asynchronous resets.
    initial begin
        #1 rst_n = 1'b0;
        #(1.5 * CARRIER) rst = 1'b0;
        rst_n = 1'b1;
    end

    // Count every flip of each counting clock and note how close it comes to clk
    // A change from or to an unknown level is no flip, so the level that the
    // model sets at time 0 is not counted.
    always @(ck1) begin
        if ($isunknown(ck1) && !rst)
            fail("ck1 is unknown");
        if (!$isunknown(last_ck1) && !$isunknown(ck1) && ck1 !== last_ck1) begin
            count1++;
            if (ck1) rises1++; else falls1++;
            last_edge = $realtime;
            last_flip = ck1 ? "ck1 rises" : "ck1 falls";
            if ($realtime - last_clock < HOLD)
                fail($sformatf("ck1 %s %0.3f ns after clk", ck1 ? "rises" : "falls", $realtime - last_clock));
        end
        last_ck1 = ck1;
    end

    always @(ck2) begin
        if ($isunknown(ck2) && !rst)
            fail("ck2 is unknown");
        if (!$isunknown(last_ck2) && !$isunknown(ck2) && ck2 !== last_ck2) begin
            count2++;
            if (ck2) rises2++; else falls2++;
            last_edge = $realtime;
            last_flip = ck2 ? "ck2 rises" : "ck2 falls";
            if ($realtime - last_clock < HOLD)
                fail($sformatf("ck2 %s %0.3f ns after clk", ck2 ? "rises" : "falls", $realtime - last_clock));
        end
        last_ck2 = ck2;
    end

    // Close each carrier period's counts at the rising clk
    always @(posedge clk) begin
        if (!rst_n) begin
            count1 = 0;
            count2 = 0;
        end else begin
            period_index++;
            check($realtime - last_edge >= SETTLE,
                  $sformatf("%s %0.3f ns before clk", last_flip, $realtime - last_edge));
            flips1[period_index] = count1;
            flips2[period_index] = count2;
            if (count1 > busiest1) busiest1 = count1;
            if (count2 > busiest2) busiest2 = count2;
            check(count1 < 2 ** Y_WIDTH && count2 < 2 ** Y_WIDTH,
                  $sformatf("%0d and %0d flips overflow Y", count1, count2));
            count1 = 0;
            count2 = 0;
        end
        last_clock = $realtime;
    end

    // Drive one pulse a carrier period
    // The first eight cover both ends of the rise window, an empty period,
    // a pulse shorter than any edge and full scale. Every twelfth period
    // after them is a full-scale pulse that falls 5 ns before clk.
    real pulse_rises[8] = '{5.0, 45.0, 5.0, 45.0, 5.0, 45.0, 5.0, 45.0};
    real pulse_widths[8] = '{0.0, 0.0, 150.0, 150.0, 0.3, 0.3, 75.0, 75.0};
    int seed = 20261219;

    initial begin
        real rise, width;
        void'($value$plusargs("busiest=%d", fewest_busiest));
        @(posedge rst_n);
        for (int n = 0; n < PERIODS; n++) begin
            @(posedge clk);
            if (n < 8) begin
                rise = pulse_rises[n];
                width = pulse_widths[n];
            end else begin
                case (n % 3)
                    0: rise = RISE_EARLY;
                    1: rise = RISE_LATE;
                    default: rise = RISE_EARLY + (RISE_LATE - RISE_EARLY) * ($unsigned($random(seed)) % 10001) / 10000.0;
                endcase
                width = FULL_SCALE * ($unsigned($random(seed)) % 150001) / 150000.0;
                if (n % 12 == 1)
                    width = FULL_SCALE;
            end
            if (rise + width > CARRIER - FALL_MARGIN)
                width = CARRIER - FALL_MARGIN - rise;
            if (width > 0.0) begin
                #(rise) tin = 1'b1;
                #(width) tin = 1'b0;
            end
            if (n % 100 == 99)
                $display("logic bench: %0d carrier periods driven, %0d failures so far", n + 1, failures);
        end
        @(posedge clk);
        @(posedge clk);
        @(negedge clk);
        check(dec_checks >= 2, $sformatf("only %0d decimated outputs were checked", dec_checks));
        check(rises1 > 0 && falls1 > 0 && rises2 > 0 && falls2 > 0,
              $sformatf("flips by direction %0d and %0d (ck1), %0d and %0d (ck2)", rises1, falls1, rises2, falls2));
        check(busiest1 >= fewest_busiest,
              $sformatf("at most %0d flips of ck1 in a period, %0d needed", busiest1, fewest_busiest));
        check(busiest2 > 0, "stage 2 never counted");
        $display("logic bench: most flips in a period %0d (ck1) and %0d (ck2), %0d decimated outputs",
                 busiest1, busiest2, dec_checks);
        $display("logic bench: %0d rising and %0d falling ck1 edges, %0d and %0d of ck2",
                 rises1, falls1, rises2, falls2);
        $display("logic bench: %0d checks, failures = %0d", checks, failures);
        $finish;
    end

    // Check the outputs of the last rising clk
    always @(negedge clk) begin
        int k;
        longint expected_dec;
        longint expected_d;
        k = period_index;
        if (rst_n && k >= 1) begin
            check(y1 === Y_WIDTH'(flips1[k]), $sformatf("period %0d: y1 %0d, %0d flips of ck1", k, y1, flips1[k]));
            check(y2 === Y_WIDTH'(flips2[k]), $sformatf("period %0d: y2 %0d, %0d flips of ck2", k, y2, flips2[k]));
            check(d_valid === (k >= 3), $sformatf("period %0d: d_valid %b", k, d_valid));
            if (k >= 3) begin
                expected_d = flips1[k - 2] - flips2[k - 1] + flips2[k - 2];
                check(expected_d >= -(2 ** (D_WIDTH - 1)) && expected_d < 2 ** (D_WIDTH - 1),
                      $sformatf("period %0d: D of %0d overflows %0d bits", k, expected_d, D_WIDTH));
                check(d === D_WIDTH'(expected_d), $sformatf("period %0d: d %0d, expected %0d", k, d, expected_d));
            end

            // Compare dec with a direct sinc3 of the d values seen
            if (decimate_due && samples.size() >= 3 * RATIO) begin
                expected_dec = 0;
                for (int j = 0; j < TAPS; j++)
                    expected_dec += taps[j] * samples[samples.size() - 1 - j];
                check(dec_valid === 1'b1 && dec === DEC_WIDTH'(expected_dec),
                      $sformatf("period %0d: dec %0d (valid %b), expected %0d", k, dec, dec_valid, expected_dec));
                dec_checks++;
            end else begin
                check(dec_valid === 1'b0, $sformatf("period %0d: dec_valid high off its slot", k));
            end
            decimate_due = 1'b0;
            if (d_valid === 1'b1) begin
                samples.push_back(longint'(d));
                decimate_due = samples.size() % RATIO == 0;
            end
        end
    end

endmodule
