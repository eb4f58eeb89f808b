// Steps into overload and wake-ups with light on the channel model, driven as benches/step.sp and wake_light.sp drive the channel.

`timescale 1ns / 1ps

`ifndef PARAM_FILE
`define PARAM_FILE "model.params"
`endif
`ifndef STEP_FILE
`define STEP_FILE "model_step_wave.txt"
`endif
`ifndef WAKE_FILE
`define WAKE_FILE "model_wake_wave.txt"
`endif

module model_overload_wake #(
    parameter integer HIGH_RANGE = 0,
    parameter real EDGE_NS = 5.0,
    parameter real STEP_STOP_NS = 12000.0,
    parameter real WAKE_STOP_NS = 24000.0
);
    localparam real FULL = 28e-6 * (1 + 9 * HIGH_RANGE);
    localparam real OVERLOAD = 1e-3;

    real vref = 0.2;
    logic clk = 1'b0;
    logic trim_en = 1'b0;
    logic high_range = HIGH_RANGE != 0;
    logic [5:0] code = 6'd32;

    real step_ipd, step_out;
    logic step_cmp, step_enable;
    real wake_ipd, wake_out;
    logic wake_cmp, wake_enable;

    mpd_channel_rn #(.PARAMS(`PARAM_FILE), .SEED(1)) step_channel (
        .ipd(step_ipd), .vref(vref), .clk(clk), .trim_en(trim_en), .code(code),
        .out(step_out), .cmp(step_cmp), .high_range(high_range), .enable(step_enable));

    mpd_channel_rn #(.PARAMS(`PARAM_FILE), .SEED(2)) wake_channel (
        .ipd(wake_ipd), .vref(vref), .clk(clk), .trim_en(trim_en), .code(code),
        .out(wake_out), .cmp(wake_cmp), .high_range(high_range), .enable(wake_enable));

    // A change by size over one edge from start, in ns
    function automatic real ramp(input real now, input real start, input real size);
        if (now <= start) ramp = 0.0;
        else if (now >= start + EDGE_NS) ramp = size;
        else ramp = size * (now - start) / EDGE_NS;
    endfunction

    // STEPS INTO OVERLOAD
    // Full scale, then 1.1 times full scale, 3 times full scale and 1 mA,
    // each for 3 us with a microsecond at full scale between them.
    function automatic real step_light(input real now);
        step_light = FULL + ramp(now, 1000, 0.1 * FULL) - ramp(now, 4000, 0.1 * FULL)
                     + ramp(now, 5000, 2.0 * FULL) - ramp(now, 8000, 2.0 * FULL)
                     + ramp(now, 9000, OVERLOAD - FULL);
    endfunction

    // WAKE-UPS
    // Enable rises at 1, 7 and 13 us with zero light, full scale and 1 mA,
    // the light changed inside each power-down. After 18 us the light goes
    // dark again, and enable rises at 19 us, falls 0.6 us later, inside the
    // release delay, and rises again at 19.9 us.
    function automatic real wake_light(input real now);
        wake_light = ramp(now, 6500, FULL) + ramp(now, 12500, OVERLOAD - FULL) - ramp(now, 18500, OVERLOAD);
    endfunction

    function automatic logic wake_enable_at(input real now);
        real middle;
        middle = EDGE_NS / 2.0;
        wake_enable_at = (now >= 1000 + middle && now < 6000 + middle)
                         || (now >= 7000 + middle && now < 12000 + middle)
                         || (now >= 13000 + middle && now < 18000 + middle)
                         || (now >= 19000 + middle && now < 19600 + middle)
                         || now >= 19900 + middle;
    endfunction

    // RECORDS
    // Columns as ngspice's wrdata writes v(out) v(pd), with the model's
    // summing node for pd. Inputs change and lines are written half a model
    // step away from the model's own steps, and each record runs half a step
    // past its stop so that it covers a window ending there.
    integer step_fd, wake_fd;
    real now;

    initial begin
        step_ipd = step_light(0);
        step_enable = 1'b1;
        wake_ipd = wake_light(0);
        wake_enable = 1'b0;
        #0.5;
        step_channel.noise_white = 0;
        step_channel.noise_flicker = 0;
        step_channel.noise_voltage = 0;
        wake_channel.noise_white = 0;
        wake_channel.noise_flicker = 0;
        wake_channel.noise_voltage = 0;

        step_fd = $fopen(`STEP_FILE, "w");
        wake_fd = $fopen(`WAKE_FILE, "w");
        if (step_fd == 0 || wake_fd == 0) $fatal(1, "model_overload_wake: cannot write the records");
        for (now = 0.5; now < WAKE_STOP_NS + 1.0; now += 1.0) begin
            step_ipd = step_light(now);
            wake_ipd = wake_light(now);
            wake_enable = wake_enable_at(now);
            if (now < STEP_STOP_NS + 1.0)
                $fdisplay(step_fd, "%.6e %.9e %.6e %.9e", now * 1e-9, step_out, now * 1e-9,
                          step_channel.sum_state);
            $fdisplay(wake_fd, "%.6e %.9e %.6e %.9e", now * 1e-9, wake_out, now * 1e-9, wake_channel.sum_state);
            #1.0;
        end
        $fclose(step_fd);
        $fclose(wake_fd);
        $finish;
    end
endmodule
