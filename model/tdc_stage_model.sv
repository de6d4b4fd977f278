// Converter stage, real-number model
`timescale 1ns/1fs

module tdc_stage_model #(
    parameter int STAGE = 1
) (
    input  logic rst,
    input  logic tin,
    output logic ck,
    output logic tnext
);

    localparam real TOLERANCE = 1.0e-6;

    // measured and fixed parameters
    real period;
    real half_difference;
    real slope;
    real threshold;
    real reset_level;
    real comp_delay;
    real latch_delay;
    real restart_gate;
    real stop_delay;
    real close_delay;
    real droop;
    real ktc_noise;
    real comp_noise;
    real offset [2];
    real restart_residue [];
    real restart_error [];
    real swap_time [];
    real swap_error [];
    integer seed;

    // derived, each capacitor's own at index 0 for A and 1 for B
    real half [2];
    real start_level;
    real crossing_level [2];

    // state of the two capacitors, 0 for A and 1 for B
    logic select;
    real level [2];
    real anchor [2];
    logic running;
    logic deferred;
    logic flip_pending;
    logic crossing_valid;
    real cross_time;
    real fire_time;
    real flip_time;
    real stop_time;
    real stop_end;
    real close_time;
    real restart_time;
    real since_swap;
    real jitter;
    logic seen;

    // parameter file, name and value a line
    string names [$];
    real values [$];

    function automatic void read_parameters();
        string path, line, name, extra;
        real value;
        integer file, count, cut, number;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "tdc_stage_model: no +params=PATH given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "tdc_stage_model: cannot open %s", path);
        number = 0;
        while ($fgets(line, file)) begin
            number++;
            cut = line.len();
            for (int i = line.len() - 1; i >= 0; i--)
                if (line[i] == "#")
                    cut = i;
            line = line.substr(0, cut - 1);
            name = "";
            extra = "";
            count = $sscanf(line, "%s %f %s", name, value, extra);
            if (count <= 0)
                continue;
            if (count != 2)
                $fatal(1, "tdc_stage_model: %s line %0d is not a name and a number: %s", path, number, line);
            names.push_back(name);
            values.push_back(value);
        end
        $fclose(file);
    endfunction

    function automatic real parameter_value(input string name);
        for (int i = names.size() - 1; i >= 0; i--)
            if (names[i] == name)
                return values[i];
        $fatal(1, "tdc_stage_model: parameter %s is missing", name);
        return 0.0;
    endfunction

    function automatic real gaussian(input real sigma);
        return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Interpolate the curves (ps), each held flat outside its points
    function automatic real swap_curve(input real since);
        int last;
        last = swap_time.size() - 1;
        if (since <= swap_time[0])
            return swap_error[0];
        for (int i = 0; i < last; i++)
            if (since < swap_time[i + 1])
                return swap_error[i] + (since - swap_time[i]) / (swap_time[i + 1] - swap_time[i])
                    * (swap_error[i + 1] - swap_error[i]);
        return swap_error[last];
    endfunction

    function automatic real residue_curve(input real residue);
        int last;
        last = restart_residue.size() - 1;
        if (residue <= restart_residue[0])
            return restart_error[0];
        for (int i = 0; i < last; i++)
            if (residue < restart_residue[i + 1])
                return restart_error[i] + (residue - restart_residue[i]) / (restart_residue[i + 1] - restart_residue[i])
                    * (restart_error[i + 1] - restart_error[i]);
        return restart_error[last];
    endfunction

    // Look up the restart error (ns) of a stop a time since a swap, or at a residue (mV) further
    // on. Between the last point after a swap and the first residue it runs straight across.
    function automatic real restart_shift(input real residue, input real since);
        int last;
        real joint, fraction;
        last = swap_time.size() - 1;
        if (since <= swap_time[last])
            return swap_curve(since) * 1.0e-3;
        joint = start_level + slope * swap_time[last];
        if (residue < restart_residue[0] && joint < restart_residue[0]) begin
            fraction = (residue - joint) / (restart_residue[0] - joint);
            if (fraction < 0.0)
                fraction = 0.0;
            return (swap_error[last] + fraction * (restart_error[0] - swap_error[last])) * 1.0e-3;
        end
        return residue_curve(residue) * 1.0e-3;
    endfunction

    // Load the parameters
    task automatic load();
        int points;
        string suffix;
        real mismatch, base_ramp, ramp, scale;

        read_parameters();
        period = parameter_value("period_ns");
        half_difference = parameter_value("half_difference_ns");
        slope = parameter_value("slope_mv_ns");
        threshold = parameter_value("threshold_mv");
        reset_level = parameter_value("reset_level_mv");
        comp_delay = parameter_value("comp_delay_ns");
        latch_delay = parameter_value("latch_delay_ns");
        restart_gate = parameter_value("restart_gate_ns");
        stop_delay = parameter_value("stop_delay_ns");
        close_delay = parameter_value("latch_close_at_stop") != 0.0 ? stop_delay : 0.0;
        droop = parameter_value("droop_uv_ns") * 1.0e-3;
        ktc_noise = parameter_value("ktc_noise_uv") * 1.0e-3;
        comp_noise = parameter_value("comp_noise_uv") * 1.0e-3;
        mismatch = parameter_value("period_mismatch_pct") * 1.0e-2;
        offset[0] = parameter_value($sformatf("offset_a%0d_mv", STAGE));
        offset[1] = parameter_value($sformatf("offset_b%0d_mv", STAGE));
        seed = $rtoi(parameter_value("seed")) + 7919 * STAGE;

        points = $rtoi(parameter_value("restart_points"));
        if (points < 1)
            $fatal(1, "tdc_stage_model: restart_points must be 1 or more");
        restart_residue = new[points];
        restart_error = new[points];
        for (int i = 0; i < points; i++) begin
            suffix = $sformatf("_%0d", i + 1);
            restart_residue[i] = parameter_value({"restart_residue_mv", suffix});
            restart_error[i] = parameter_value({"restart_error_ps", suffix});
            if (i > 0 && restart_residue[i] <= restart_residue[i - 1])
                $fatal(1, "tdc_stage_model: restart residues must rise");
        end
        points = $rtoi(parameter_value("swap_points"));
        if (points < 1)
            $fatal(1, "tdc_stage_model: swap_points must be 1 or more");
        swap_time = new[points];
        swap_error = new[points];
        for (int i = 0; i < points; i++) begin
            suffix = $sformatf("_%0d", i + 1);
            swap_time[i] = parameter_value({"swap_time_ns", suffix});
            swap_error[i] = parameter_value({"swap_error_ps", suffix});
            if (i > 0 && swap_time[i] <= swap_time[i - 1])
                $fatal(1, "tdc_stage_model: times since a swap must rise");
        end

        // Start both capacitors from one level, placed so that the mean ramp meets the measured
        // threshold. Each crosses at its own level, which gives it its measured half period,
        // and its comparator's offset is added there. Stage 2 ramps at a slope that gives it
        // the period mismatch.
        half[0] = (period + half_difference) / 2.0;
        half[1] = (period - half_difference) / 2.0;
        base_ramp = period / 2.0 - comp_delay - latch_delay;
        if (base_ramp <= 0.0 || slope <= 0.0)
            $fatal(1, "tdc_stage_model: period, delays and slope leave no ramp");
        start_level = threshold - slope * base_ramp;
        scale = 1.0;
        if (STAGE == 2) begin
            scale = 1.0 + mismatch;
            ramp = period * scale / 2.0 - comp_delay - latch_delay;
            if (ramp <= 0.0)
                $fatal(1, "tdc_stage_model: period mismatch leaves no ramp");
            slope = slope * base_ramp / ramp;
        end
        for (int i = 0; i < 2; i++) begin
            ramp = half[i] * scale - comp_delay - latch_delay;
            if (ramp <= 0.0)
                $fatal(1, "tdc_stage_model: the half period of %s leaves no ramp", i == 0 ? "A" : "B");
            crossing_level[i] = start_level + slope * ramp + offset[i];
        end
    endtask

    // Time the selected ramp's crossing and its comparator
    function automatic void time_crossing();
        cross_time = anchor[select] + (crossing_level[select] - level[select]) / slope;
        fire_time = cross_time + comp_delay + jitter;
        crossing_valid = 1'b1;
    endfunction

    function automatic real level_at(input real moment);
        if (moment <= anchor[select])
            return level[select];
        return level[select] + slope * (moment - anchor[select]);
    endfunction

    // Reset to A selected. A keeps the level that the reset leaves on it, and B waits at vss.
    function automatic void clear_state();
        select = 1'b0;
        ck = 1'b1;
        level[0] = reset_level;
        level[1] = 0.0;
        anchor[0] = $realtime;
        anchor[1] = $realtime;
        running = 1'b0;
        deferred = 1'b0;
        flip_pending = 1'b0;
        crossing_valid = 1'b0;
        stop_time = $realtime;
        stop_end = $realtime;
        close_time = $realtime;
        restart_time = $realtime;
        since_swap = 1.0e9;
        jitter = gaussian(comp_noise / slope);
        seen = 1'b0;
        tnext = 1'b0;
    endfunction

    // Swap the capacitors. The full one is reset and the empty one starts with its own kT/C
    // sample. A deferred flip's ramp starts no earlier than the current's restart, and one
    // that completes in the hold ramps only until the current stops.
    function automatic void flip();
        flip_pending = 1'b0;
        crossing_valid = 1'b0;
        level[select] = start_level;
        select = ~select;
        ck = ~select;
        level[select] = start_level + gaussian(ktc_noise);
        anchor[select] = $realtime > restart_time ? $realtime : restart_time;
        jitter = gaussian(comp_noise / slope);
        if (!running) begin
            since_swap = stop_end - $realtime;
            if (since_swap > 0.0)
                level[select] = level[select] + slope * since_swap;
        end

        // End stage 2's input at the first flip of either direction after tin rises, a deferred
        // flip included. A flip that completes in the hold leaves it to the next pulse.
        if (running) begin
            time_crossing();
            seen = 1'b1;
        end
    endfunction

    // Hold the residue, or defer a crossing whose comparator fires after the latch inputs
    // close. The current stops a stop delay after tin falls, and a comparator that fires
    // before the inputs close still flips the latch, in the hold if need be. The time since
    // the swap is the ramp's running time, read from its level, because a short pulse of
    // stage 2 can stop the same ramp twice.
    function automatic void stop();
        running = 1'b0;
        stop_time = $realtime;
        stop_end = $realtime + stop_delay;
        close_time = $realtime + close_delay;
        seen = 1'b0;
        if (!flip_pending && crossing_valid) begin
            if (fire_time < close_time)
                return;
            if (cross_time <= stop_end)
                deferred = 1'b1;
            else begin
                level[select] = level_at(stop_end);
                since_swap = (level[select] - start_level) / slope;
            end
        end
        crossing_valid = 1'b0;
    endfunction

    // Restart from the residue, drooped and shifted by the restart error. The restart
    // error is measured from tin, so the held ramp resumes a stop delay late.
    function automatic void start();
        running = 1'b1;
        restart_time = $realtime + stop_delay;
        if (deferred) begin
            deferred = 1'b0;
            flip_pending = 1'b1;
            flip_time = $realtime + restart_gate + latch_delay;
        end else if (!flip_pending) begin
            level[select] = level[select] - droop * ($realtime - stop_time);
            anchor[select] = restart_time + restart_shift(level[select], since_swap);
            time_crossing();
        end
    endfunction

    initial begin
        real next_time;
        logic timed;

        load();
        clear_state();
        forever begin
            // reset
            if (rst) begin
                clear_state();
                wait (!rst);
                stop_time = $realtime;
                stop_end = $realtime;
            end

            // comparator and latch events
            if (flip_pending && $realtime >= flip_time - TOLERANCE)
                flip();
            else if (crossing_valid && !flip_pending && $realtime >= fire_time - TOLERANCE) begin
                flip_pending = 1'b1;
                flip_time = fire_time + latch_delay;
            end

            // pulse edges
            if (running && !tin)
                stop();
            else if (!running && tin && !rst)
                start();
            tnext = running && !seen;

            // wait for the next event or edge
            timed = 1'b1;
            if (flip_pending)
                next_time = flip_time;
            else if (crossing_valid)
                next_time = fire_time;
            else
                timed = 1'b0;
            if (timed && next_time <= $realtime + TOLERANCE)
                continue;
            if (timed) begin
                fork
                    @(rst or tin);
                    #(next_time - $realtime);
                join_any
                disable fork;
            end else
                @(rst or tin);
        end
    end

endmodule
