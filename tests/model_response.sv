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
    logic clk, trim_en, cmp, high_range, enable;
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
        high_range = 0;
        enable = 1;
        code = 6'd40;
        #0.5;
        dut.noise_white = 0;
        dut.noise_flicker = 0;
        dut.noise_voltage = 0;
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

        // HIGH RANGE, STEP OF 100 UA, CODE 40
        code = 6'd40;
        high_range = 1;
        #5000;
        for (index = 0; index < 3000; index++) begin
            if (index == 1) ipd = 100e-6;
            $fdisplay(fd, "high %.6e %.12e", $realtime * 1e-9, out);
            #1;
        end

        // OVERLOAD, 1 MA FOR 5 US FROM FULL SCALE, EACH RANGE
        high_range = 0;
        ipd = 28e-6;
        #5000;
        for (index = 0; index < 2000; index++) begin
            ipd = index >= 100 && index < 600 ? 1e-3 : 28e-6;
            $fdisplay(fd, "overload_low %.6e %.12e %.12e", $realtime * 1e-9, out, dut.sum_state);
            #10;
        end
        high_range = 1;
        ipd = 280e-6;
        #5000;
        for (index = 0; index < 2000; index++) begin
            ipd = index >= 100 && index < 600 ? 1e-3 : 280e-6;
            $fdisplay(fd, "overload_high %.6e %.12e %.12e", $realtime * 1e-9, out, dut.sum_state);
            #10;
        end

        // POWER-DOWN FOR 3 US AT 10 UA, LOW RANGE, A LATCH CLOCK WHILE DOWN
        high_range = 0;
        ipd = 10e-6;
        #5000;
        $fdisplay(fd, "awake %.12e", out);
        enable = 0;
        #1000;
        vote("down");
        #2000;
        enable = 1;
        for (index = 0; index < 2000; index++) begin
            $fdisplay(fd, "wake %.6e %.12e", $realtime * 1e-9, out);
            #10;
        end
        ipd = 0;

        // TRIM MODE, 200 US AT EACH CODE; THE RANGE PIN IS IGNORED
        trim_en = 1;
        high_range = 1;
        code = 6'd40;
        #200000;
        vote("trim40");
        code = 6'd24;
        #200000;
        vote("trim24");

        // TRIP OF A SEARCH, CODE 32 PUT AT IT
        code = 6'd32;
        dut.vos0 = dut.trip_offset() + 1e-6;
        #300000;
        vote("trip_above");
        dut.vos0 = dut.trip_offset() - 1e-6;
        #300000;
        vote("trip_below");

        // NULL AT THE TRIM REFERENCE
        // An offset in trim of exactly vos_trip must leave out at trim_level.
        dut.vos_trip = 0.3e-3;
        dut.vos0 = 0.3e-3 - dut.half_step;
        #300000;
        $fdisplay(fd, "null %.12e", out);
        dut.vos_trip = 0.1 / 1001.0;
        dut.vos0 = 1e-3;
        $fdisplay(fd, "trip_offset %.12e", dut.trip_offset());

        // TRIM REFERENCE AT VREF
        // Closer than 10 mV to vref the gain at rest serves, whatever vos_trip holds.
        dut.trim_level = 0.2;
        dut.vos_trip = 0.0;
        $fdisplay(fd, "trip_offset_at_rest %.12e", dut.trip_offset());
        dut.trim_level = 0.205;
        dut.vos_trip = -1.0;
        $fdisplay(fd, "trip_offset_near_rest %.12e", dut.trip_offset());
        dut.trim_level = 0.3;
        dut.vos_trip = 0.1 / 1001.0;
        high_range = 0;

        // LATCH AT ITS OFFSET, ABOUT THE KNOWN SET'S TRIM REFERENCE OF 0.3 V
        // The latch decides only in a search, so trim_en stays high here.
        trim_en = 1;
        #1000;
        force dut.out = 0.3 + 2e-3 + 0.2e-3;
        #100;
        vote("latch_above");
        force dut.out = 0.3 + 2e-3 - 0.2e-3;
        #100;
        vote("latch_below");

        // OUTSIDE A SEARCH CMP HOLDS ITS LAST DECISION, LOW AND THEN HIGH
        trim_en = 0;
        force dut.out = 0.3 + 2e-3 + 0.2e-3;
        #100;
        vote("held_low");
        trim_en = 1;
        #100;
        vote("latch_again");
        trim_en = 0;
        force dut.out = 0.3 + 2e-3 - 0.2e-3;
        #100;
        vote("held_high");
        release dut.out;
        $fclose(fd);
        $finish;
    end
endmodule
