// Free-running stage model
`timescale 1ns/1fs

module tdc_stage_free;

    localparam real RESET = 50.0;
    localparam real RUN = 400.0;

    logic rst = 1'b1;
    logic tin = 1'b0;
    logic ck, tnext;

    tdc_stage_model #(.STAGE(1)) stage (.rst(rst), .tin(tin), .ck(ck), .tnext(tnext));

    // Print every flip after the reset
    always @(ck)
        if ($realtime > 0.0)
            $display("ck %0d %.6f", ck, $realtime);

    // Run one long pulse
    initial begin
        #(RESET) rst = 1'b0;
        #(RESET) tin = 1'b1;
        #(RUN) tin = 1'b0;
        $finish;
    end

endmodule
