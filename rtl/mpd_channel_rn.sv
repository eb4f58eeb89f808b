// Real-number model of the monitor-photodiode channel, with parameters from the model bench.

`timescale 1ns / 1ps

module mpd_channel_rn #(
    parameter string PARAMS = "mpd_channel_rn.params",
    parameter integer SEED = 1
) (
    input  real        ipd,      // photocurrent, A
    input  real        vref,     // V
    input  logic       clk,      // the channel's latch clock pin
    input  logic       trim_en,
    input  logic [5:0] code,
    output real        out,      // V
    output logic       cmp
);

    localparam real PI = 3.14159265358979;
    localparam integer NAMES = 16;
    localparam integer FLICKER_SECTIONS = 8;   // one a decade from 10 Hz

    // PARAMETERS, SI UNITS
    real vdd;             // supply, V
    real a0;              // op-amp DC gain at out = vref, V/V
    real f_unity;         // op-amp unity-gain frequency, Hz
    real f_p2;            // op-amp second pole, Hz
    real f_z;             // op-amp zero, Hz, negative in the right half-plane
    real rf;              // feedback resistor, Ohm
    real cf;              // feedback capacitor, F
    real cpd;             // photodiode capacitance, F
    real cin;             // op-amp input, sensing gate and wire loads at the summing node, F
    real vos0;            // closed-loop offset V(sum) - V(vref) at code 32, V
    real lsb;             // offset step of one code, V
    real latch_offset;    // latch trip point above mid-rail, V
    real latch_noise;     // latch input noise, V rms
    real noise_white;     // input current noise, white part, A/rtHz
    real noise_flicker;   // input current noise, 1/f part: density^2 = noise_flicker / f, A^2
    real step;            // fixed time step, s

    // PARAMETER FILE

    function automatic string index_name(input integer index);
        case (index)
            0:  index_name = "vdd";
            1:  index_name = "a0";
            2:  index_name = "f_unity";
            3:  index_name = "f_p2";
            4:  index_name = "f_z";
            5:  index_name = "rf";
            6:  index_name = "cf";
            7:  index_name = "cpd";
            8:  index_name = "cin";
            9:  index_name = "vos0";
            10: index_name = "lsb";
            11: index_name = "latch_offset";
            12: index_name = "latch_noise";
            13: index_name = "noise_white";
            14: index_name = "noise_flicker";
            15: index_name = "step";
            default: index_name = "";
        endcase
    endfunction

    function automatic integer name_index(input string name);
        integer index;
        name_index = -1;
        for (index = 0; index < NAMES; index++)
            if (name == index_name(index)) name_index = index;
    endfunction

    task automatic set_param(input integer index, input real value);
        case (index)
            0:  vdd = value;
            1:  a0 = value;
            2:  f_unity = value;
            3:  f_p2 = value;
            4:  f_z = value;
            5:  rf = value;
            6:  cf = value;
            7:  cpd = value;
            8:  cin = value;
            9:  vos0 = value;
            10: lsb = value;
            11: latch_offset = value;
            12: latch_noise = value;
            13: noise_white = value;
            14: noise_flicker = value;
            15: step = value;
        endcase
    endtask

    bit seen [0:NAMES-1];

    task automatic read_params;
        integer fd, count, index, line_number, position;
        string line, name, value_text, extra;
        real value;

        for (index = 0; index < NAMES; index++) seen[index] = 0;
        fd = $fopen(PARAMS, "r");
        if (fd == 0) $fatal(1, "mpd_channel_rn: cannot open parameter file %s", PARAMS);
        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            for (position = 0; position < line.len(); position++)
                if (line[position] == "#") break;
            line = line.substr(0, position - 1);
            name = "";
            value_text = "";
            extra = "";
            count = $sscanf(line, "%s %s %s", name, value_text, extra);
            if (count <= 0) continue;
            if (count != 2)
                $fatal(1, "mpd_channel_rn: %s line %0d is not 'name value'", PARAMS, line_number);
            if ($sscanf(value_text, "%f%s", value, extra) != 1)
                $fatal(1, "mpd_channel_rn: %s line %0d: '%s' is not a number", PARAMS, line_number, value_text);
            index = name_index(name);
            if (index < 0) $fatal(1, "mpd_channel_rn: %s line %0d: unknown name %s", PARAMS, line_number, name);
            if (seen[index]) $fatal(1, "mpd_channel_rn: %s line %0d: %s given twice", PARAMS, line_number, name);
            seen[index] = 1;
            set_param(index, value);
        end
        $fclose(fd);
        for (index = 0; index < NAMES; index++)
            if (!seen[index]) $fatal(1, "mpd_channel_rn: %s lacks %s", PARAMS, index_name(index));
        if (step <= 0 || rf <= 0 || cf <= 0 || a0 <= 1 || f_unity <= 0 || f_p2 <= 0 || f_z == 0)
            $fatal(1, "mpd_channel_rn: %s holds a step, Rf, Cf, gain, pole or zero out of range", PARAMS);
    endtask

    // GAUSSIAN SEQUENCE
    integer seed_state;

    function automatic real gaussian;
        real u1, u2;
        u1 = (($random(seed_state) & 32'h7fffffff) + 1.0) / 2147483649.0;
        u2 = ($random(seed_state) & 32'h7fffffff) / 2147483648.0;
        gaussian = $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    // OP-AMP
    // A(s) = a0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)). wp1 is solved from |A(j wu)| = 1.
    real wp1, wp2, wz, wu;

    task automatic opamp_poles;
        wu = 2.0 * PI * f_unity;
        wp2 = 2.0 * PI * f_p2;
        wz = 2.0 * PI * f_z;
        wp1 = wu / $sqrt(a0 * a0 * (1.0 + (wu / wz) ** 2) / (1.0 + (wu / wp2) ** 2) - 1.0);
    endtask

    // CLOSED LOOP
    // Zf = Rf / (1 + s Rf Cf), Zi = 1 / (s (Cpd + Cin)), b = Zi / (Zi + Zf) and
    // Zt = Zf A b / (1 + A b), which reduces to
    //   Zt = Rf a0 (1 + s/wz) / [(1 + s/wp1)(1 + s/wp2)(1 + s Rf (Cf + Cpd + Cin)) + a0 (1 + s/wz)(1 + s Rf Cf)].
    // Coefficients are in ascending powers of s, then of 1/z after the bilinear transform.
    real zt_num [0:3];
    real zt_den [0:3];
    real zt_b [0:3];
    real zt_a [0:3];
    real zt_state [0:2];

    // (1 - x)^k (1 + x)^(3 - k), x = 1/z, row k
    function automatic real bilinear_weight(input integer k, input integer j);
        case (k * 4 + j)
            0: bilinear_weight = 1;   1: bilinear_weight = 3;   2: bilinear_weight = 3;   3: bilinear_weight = 1;
            4: bilinear_weight = 1;   5: bilinear_weight = 1;   6: bilinear_weight = -1;  7: bilinear_weight = -1;
            8: bilinear_weight = 1;   9: bilinear_weight = -1;  10: bilinear_weight = -1; 11: bilinear_weight = 1;
            12: bilinear_weight = 1;  13: bilinear_weight = -3; 14: bilinear_weight = 3;  15: bilinear_weight = -1;
            default: bilinear_weight = 0;
        endcase
    endfunction

    task automatic closed_loop_coefficients;
        real d1, d2, ct, k_step, norm;
        integer k, j;

        ct = cf + cpd + cin;
        d1 = 1.0 / wp1 + 1.0 / wp2;
        d2 = 1.0 / (wp1 * wp2);
        zt_num[0] = rf * a0;
        zt_num[1] = rf * a0 / wz;
        zt_num[2] = 0;
        zt_num[3] = 0;
        zt_den[0] = 1.0 + a0;
        zt_den[1] = d1 + rf * ct + a0 * (1.0 / wz + rf * cf);
        zt_den[2] = d2 + d1 * rf * ct + a0 * rf * cf / wz;
        zt_den[3] = d2 * rf * ct;

        // s = (2 / step) (1 - x) / (1 + x)
        k_step = 2.0 / step;
        for (j = 0; j < 4; j++) begin
            zt_b[j] = 0;
            zt_a[j] = 0;
            for (k = 0; k < 4; k++) begin
                zt_b[j] += zt_num[k] * (k_step ** k) * bilinear_weight(k, j);
                zt_a[j] += zt_den[k] * (k_step ** k) * bilinear_weight(k, j);
            end
        end
        norm = zt_a[0];
        for (j = 0; j < 4; j++) begin
            zt_b[j] /= norm;
            zt_a[j] /= norm;
        end
    endtask

    // Transposed direct form II
    function automatic real closed_loop_step(input real current);
        real y;
        y = zt_b[0] * current + zt_state[0];
        zt_state[0] = zt_b[1] * current - zt_a[1] * y + zt_state[1];
        zt_state[1] = zt_b[2] * current - zt_a[2] * y + zt_state[2];
        zt_state[2] = zt_b[3] * current - zt_a[3] * y;
        closed_loop_step = y;
    endfunction

    // OPEN LOOP, TRIM
    // The first pole's state is held inside the rails, as the first stage
    // saturates, so that the output leaves a rail without a wind-up delay.
    real open_input_last, open_pole_state, open_out_last;

    function automatic real clamp(input real value, input real low, input real high);
        clamp = value < low ? low : (value > high ? high : value);
    endfunction

    function automatic real open_loop_step(input real input_now);
        real k_step, pole, shaped;
        k_step = 2.0 / step;
        pole = (a0 * (input_now + open_input_last) - (1.0 - k_step / wp1) * open_pole_state) / (1.0 + k_step / wp1);
        pole = clamp(pole, -vref, vdd - vref);
        shaped = ((1.0 + k_step / wz) * pole + (1.0 - k_step / wz) * open_pole_state
                  - (1.0 - k_step / wp2) * open_out_last) / (1.0 + k_step / wp2);
        open_input_last = input_now;
        open_pole_state = pole;
        open_out_last = shaped;
        open_loop_step = shaped;
    endfunction

    // OFFSET
    // Code 63 raises the offset and code 0 lowers it. The half-step cell is
    // on while trim_en is high and adds half a step in the same sense.
    function automatic real offset(input logic [5:0] code_now, input logic half);
        offset = vos0 + lsb * ($itor(code_now) - 32.0) + (half ? lsb / 2.0 : 0.0);
    endfunction

    // INPUT CURRENT NOISE
    // White part at the step's Nyquist band, 1/f part as one first-order
    // section a decade. Equal variances ln(10) noise_flicker in every section
    // sum to noise_flicker / f within about 1 dB between the outer corners.
    real flicker_state [0:FLICKER_SECTIONS-1];

    function automatic real noise_step;
        real sum, rho, sigma;
        integer k;
        sum = noise_white > 0 ? noise_white / $sqrt(2.0 * step) * gaussian() : 0.0;
        if (noise_flicker > 0) begin
            sigma = $sqrt($ln(10.0) * noise_flicker);
            for (k = 0; k < FLICKER_SECTIONS; k++) begin
                rho = $exp(-2.0 * PI * (10.0 ** (k + 1)) * step);
                flicker_state[k] = rho * flicker_state[k] + $sqrt(1.0 - rho * rho) * sigma * gaussian();
                sum += flicker_state[k];
            end
        end
        noise_step = sum;
    endfunction

    // PARAMETER CHANGES
    real taken [0:8];

    function automatic bit coefficients_stale;
        real now [0:8];
        integer k;
        now[0] = a0;  now[1] = f_unity;  now[2] = f_p2;  now[3] = f_z;  now[4] = rf;
        now[5] = cf;  now[6] = cpd;  now[7] = cin;  now[8] = step;
        coefficients_stale = 0;
        for (k = 0; k < 9; k++) begin
            if (now[k] != taken[k]) coefficients_stale = 1;
            taken[k] = now[k];
        end
    endfunction

    // SIMULATION
    integer k_init;

    initial begin
        seed_state = SEED;
        read_params();
        for (k_init = 0; k_init < 3; k_init++) zt_state[k_init] = 0;
        for (k_init = 0; k_init < 9; k_init++) taken[k_init] = -1.0;
        for (k_init = 0; k_init < FLICKER_SECTIONS; k_init++)
            flicker_state[k_init] = $sqrt($ln(10.0) * noise_flicker) * gaussian();
        open_input_last = 0;
        open_pole_state = 0;
        open_out_last = 0;
        out = 0;
        cmp = 0;

        // The coefficients are taken again whenever a value changes, so that
        // a value set from the testbench acts at once.
        forever begin
            if (coefficients_stale()) begin
                opamp_poles();
                closed_loop_coefficients();
            end
            if (trim_en === 1'b1) begin
                out = clamp(vref + open_loop_step(offset(code, 1'b1)), 0.0, vdd);
            end else begin
                out = vref + offset(code, 1'b0) + closed_loop_step(ipd + noise_step());
                open_input_last = 0;
                open_pole_state = out - vref;
                open_out_last = out - vref;
            end
            #(step * 1e9);
        end
    end

    // LATCH
    // The transistor latch evaluates while its clock pin is high and holds
    // its decision through reset, so it decides on the rising edge.
    always @(posedge clk)
        cmp <= out > vdd / 2.0 + latch_offset + latch_noise * gaussian();

endmodule
