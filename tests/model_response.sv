// Step, offset and trim-mode response of the channel model for its pytest checks.

`timescale 1ns / 1ps

`ifndef PARAM_FILE
`define PARAM_FILE "channel_rn_known.params"
`endif
`ifndef RESPONSE_FILE
`define RESPONSE_FILE "model_response.txt"
`endif

module model_response;
    real ipd, vref, out;
    logic clk, trim_en, cmp;
    logic [5:0] code;
    integer fd, index;

    mpd_channel_rn #(.PARAMS(`PARAM_FILE), .SEED(3)) dut (.*);

    task automatic vote(input string label);
        clk = 1;
        #10;
        $fdisplay(fd, "%s %.12e %0d", label, out, cmp);
        clk = 0;
    endtask

    initial begin
        ipd = 0;
        vref = 0.2;
        clk = 0;
        trim_en = 0;
        code = 6'd40;
        #0.5;
        dut.noise_white = 0;
        dut.noise_flicker = 0;
        fd = $fopen(`RESPONSE_FILE, "w");

        // STEP OF 10 UA AT 2 US, CODE 40
        #1999;
        for (index = 0; index < 3000; index++) begin
            if (index == 1) ipd = 10e-6;
            $fdisplay(fd, "step %.6e %.12e", $realtime * 1e-9, out);
            #1;
        end

        // CLOSED-LOOP OFFSET AT CODE 24
        ipd = 0;
        code = 6'd24;
        #5000;
        $fdisplay(fd, "rest24 %.12e", out);

        // TRIM MODE, 200 US AT EACH CODE
        trim_en = 1;
        code = 6'd40;
        #200000;
        vote("trim40");
        code = 6'd24;
        #200000;
        vote("trim24");

        // LATCH AT ITS OFFSET, ABOUT MID-RAIL
        trim_en = 0;
        #1000;
        force dut.out = 0.6 + 2e-3 + 0.2e-3;
        #100;
        vote("latch_above");
        force dut.out = 0.6 + 2e-3 - 0.2e-3;
        #100;
        vote("latch_below");
        release dut.out;
        $fclose(fd);
        $finish;
    end
endmodule
