// Model testbench with the converter logic
`timescale 1ns/1fs

module tdc_model_bench;

    localparam real CARRIER = 200.0;
    localparam real FIRST_CLOCK = 200.0;
    localparam real RESET_RELEASE = 100.0;
    localparam real SAMPLE_DELAY = 100.0;
    localparam int PERIODS_MAX = 1 << 20;
    localparam int Y_WIDTH = 5;
    localparam int D_WIDTH = 6;

    logic clk = 1'b0;
    logic rst = 1'b1;
    logic rst_n = 1'b1;
    logic tin = 1'b0;
    logic ck1, ck2, tnext;
    logic [Y_WIDTH-1:0] y1, y2;
    logic signed [D_WIDTH-1:0] d;
    logic d_valid;

    real rise [$];
    real width [$];
    string stimulus_path, output_path;
    integer output_file;

    tdc_model converter (.rst(rst), .tin(tin), .ck1(ck1), .ck2(ck2), .tnext(tnext));

    tdc_logic #(.Y_WIDTH(Y_WIDTH), .D_WIDTH(D_WIDTH)) logic_core (
        .clk(clk), .rst_n(rst_n), .ck1(ck1), .ck2(ck2),
        .y1(y1), .y2(y2), .d(d), .d_valid(d_valid), .dec(), .dec_valid()
    );

    // Read one pulse a carrier period, its rise after clk and its width (ns)
    initial begin
        integer file, count, number;
        string line;
        real pulse_rise, pulse_width;

        if (!$value$plusargs("stimulus=%s", stimulus_path))
            $fatal(1, "tdc_model_bench: no +stimulus=PATH given");
        if (!$value$plusargs("output=%s", output_path))
            $fatal(1, "tdc_model_bench: no +output=PATH given");
        file = $fopen(stimulus_path, "r");
        if (file == 0)
            $fatal(1, "tdc_model_bench: cannot open %s", stimulus_path);
        number = 0;
        while ($fgets(line, file)) begin
            number++;
            count = $sscanf(line, "%f %f", pulse_rise, pulse_width);
            if (count <= 0 && line.len() <= 1)
                continue;
            if (count != 2 || pulse_width < 0.0 || pulse_rise < 0.0 || pulse_rise + pulse_width >= CARRIER)
                $fatal(1, "tdc_model_bench: %s line %0d is not a rise and a width inside the carrier: %s",
                       stimulus_path, number, line);
            rise.push_back(pulse_rise);
            width.push_back(pulse_width);
        end
        $fclose(file);
        if (rise.size() == 0 || rise.size() > PERIODS_MAX)
            $fatal(1, "tdc_model_bench: %s holds %0d pulses", stimulus_path, rise.size());
        output_file = $fopen(output_path, "w");
        if (output_file == 0)
            $fatal(1, "tdc_model_bench: cannot write %s", output_path);
        $display("tdc_model_bench: %0d carrier periods from %s", rise.size(), stimulus_path);
    end

    // Reset the converter and the logic
    initial begin
        #1 rst_n = 1'b0;
        #(RESET_RELEASE - 1.0);
        rst = 1'b0;
        rst_n = 1'b1;
    end

    // Sampling clock
    initial begin
        #(FIRST_CLOCK);
        forever begin
            clk = 1'b1;
            #(CARRIER / 2.0);
            clk = 1'b0;
            #(CARRIER / 2.0);
        end
    end

    // Pulses, one a carrier period
    initial begin
        #(FIRST_CLOCK);
        foreach (rise[index]) begin
            if (width[index] > 0.0) begin
                #(rise[index]);
                tin = 1'b1;
                #(width[index]);
                tin = 1'b0;
                #(CARRIER - rise[index] - width[index]);
            end else
                #(CARRIER);
        end
    end

    // Write Y1 and Y2 of each pulse with the D that they make. Clock edge n + 1
    // registers Y of pulse n and edge n + 2 its D, so each is read in mid-period.
    initial begin
        logic [Y_WIDTH-1:0] y1_last, y2_last;
        #(FIRST_CLOCK + SAMPLE_DELAY);
        for (int sample = 0; sample < rise.size() + 2; sample++) begin
            if (sample >= 2)
                $fdisplay(output_file, "%0d %0d %0d %0d %0d", sample - 2, y1_last, y2_last, d, d_valid);
            y1_last = y1;
            y2_last = y2;
            #(CARRIER);
        end
        $fclose(output_file);
        $finish;
    end

endmodule
