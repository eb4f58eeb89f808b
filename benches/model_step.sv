// Photocurrent step on the channel model, output written at a fixed interval.

`timescale 1ns / 1ps

// Icarus 13 cannot hand a string parameter on to a string parameter of an
// instance, so the file names come in as macros (iverilog -D).
`ifndef PARAM_FILE
`define PARAM_FILE "model.params"
`endif
`ifndef STEP_FILE
`define STEP_FILE "model_step.txt"
`endif

module model_step #(
    parameter real STEP_CURRENT = 1e-6,
    parameter real SAMPLE_NS = 1.0,
    parameter real START_NS = 2000.0,
    parameter real STOP_NS = 22000.0
);
    real ipd, vref, out;
    logic clk, trim_en, cmp;
    logic [5:0] code;
    integer fd;
    real time_ns;

    mpd_channel_rn #(.PARAMS(`PARAM_FILE), .SEED(1)) dut (.*);

    initial begin
        ipd = 0;
        vref = 0.2;
        clk = 0;
        trim_en = 0;
        code = 6'd32;

        // Noise off, so that the response is the transfer function alone
        #0.5;
        dut.noise_white = 0;
        dut.noise_flicker = 0;

        fd = $fopen(`STEP_FILE, "w");
        if (fd == 0) $fatal(1, "model_step: cannot write %s", `STEP_FILE);
        #(START_NS / 2.0);
        for (time_ns = START_NS / 2.0; time_ns < STOP_NS; time_ns += SAMPLE_NS) begin
            if (time_ns >= START_NS) ipd = STEP_CURRENT;
            $fdisplay(fd, "%.6e %.12e", time_ns * 1e-9, out);
            #(SAMPLE_NS);
        end
        $fclose(fd);
        $finish;
    end
endmodule
