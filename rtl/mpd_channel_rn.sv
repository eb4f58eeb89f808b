// Real-number model of the monitor-photodiode channel, with parameters from the model bench.

`timescale 1ns / 1ps

module mpd_channel_rn #(
    parameter string PARAMS = "mpd_channel_rn.params",
    parameter integer SEED = 1
) (
    input  real        ipd,          // photocurrent, A
    input  real        vref,         // V
    input  logic       clk,          // the channel's latch clock pin
    input  logic       trim_en,
    input  logic [5:0] code,
    output real        out,          // V
    output logic       cmp,
    input  logic       high_range,   // 2.5 kOhm range, ignored while trim_en is high
    input  logic       enable        // low stops the channel with out at 0 V; left open, the channel runs
);

    localparam real PI = 3.14159265358979;
    localparam integer NAMES = 31;
    localparam integer FLICKER_SECTIONS = 8;   // one a decade from 10 Hz
    localparam real COARSE_STEP = 20e-9;        // s, above it the loop steps by backward Euler

    // PARAMETERS, SI UNITS
    real vdd;             // supply, V
    real a0;              // op-amp DC gain at rest, loaded as in the loop, V/V
    real f_unity;         // op-amp unity-gain frequency, Hz
    real f_p2;            // op-amp second pole, Hz
    real f_z;             // op-amp zero, Hz, negative in the right half-plane
    real rf;              // feedback resistor, Ohm
    real cf;              // feedback capacitor, F
    real cpd;             // photodiode capacitance, F
    real cin;             // summing node's capacitance without Cpd and Cf, F
    real vos0;            // closed-loop offset V(sum) - V(vref) at code 32, V
    real lsb;             // offset step of one code, V
    real half_step;       // offset added by the half-step cell while trim_en is high, V
    real trim_level;      // latch reference in trim, V
    real vos_trip;        // input shift that moves the open-loop output from vref to trim_level, V (read only 10 mV or more apart)
    real latch_offset;    // latch trip point above trim_level, V
    real latch_noise;     // latch input noise, V rms
    real noise_white;     // input current noise, white part, A/rtHz
    real noise_flicker;   // input current noise, 1/f part: density^2 = noise_flicker / f, A^2
    real noise_voltage;   // op-amp input voltage noise, white, V/rtHz
    real out_max;         // highest output, in overload, V
    real sum_min;         // summing node held by the overload clamp, V
    real a0_high;         // high range: op-amp with its second output slice
    real f_unity_high;
    real f_p2_high;
    real f_z_high;
    real rf_high;         // high range: transimpedance of the parallel feedback network, Ohm
    real cf_high;         // high range: feedback capacitance, F
    real cin_high;        // high range: the same, F
    real out_max_high;    // high range: highest output, in overload, V
    real release_us;      // enable rise to the release of the summing node, us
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
            11: index_name = "half_step";
            12: index_name = "trim_level";
            13: index_name = "vos_trip";
            14: index_name = "latch_offset";
            15: index_name = "latch_noise";
            16: index_name = "noise_white";
            17: index_name = "noise_flicker";
            18: index_name = "noise_voltage";
            19: index_name = "out_max";
            20: index_name = "sum_min";
            21: index_name = "a0_high";
            22: index_name = "f_unity_high";
            23: index_name = "f_p2_high";
            24: index_name = "f_z_high";
            25: index_name = "rf_high";
            26: index_name = "cf_high";
            27: index_name = "cin_high";
            28: index_name = "out_max_high";
            29: index_name = "release_us";
            30: index_name = "step";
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
            11: half_step = value;
            12: trim_level = value;
            13: vos_trip = value;
            14: latch_offset = value;
            15: latch_noise = value;
            16: noise_white = value;
            17: noise_flicker = value;
            18: noise_voltage = value;
            19: out_max = value;
            20: sum_min = value;
            21: a0_high = value;
            22: f_unity_high = value;
            23: f_p2_high = value;
            24: f_z_high = value;
            25: rf_high = value;
            26: cf_high = value;
            27: cin_high = value;
            28: out_max_high = value;
            29: release_us = value;
            30: step = value;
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
        if (step <= 0 || rf <= 0 || cf <= 0 || a0 <= 1 || f_unity <= 0 || f_p2 <= 0 || f_z == 0
            || rf_high <= 0 || cf_high <= 0 || a0_high <= 1 || f_unity_high <= 0 || f_p2_high <= 0 || f_z_high == 0)
            $fatal(1, "mpd_channel_rn: %s holds a step, Rf, Cf, gain, pole or zero out of range", PARAMS);
        if (trim_level <= 0 || trim_level >= vdd || out_max <= 0 || out_max > vdd
            || out_max_high <= 0 || out_max_high > vdd || sum_min < 0)
            $fatal(1, "mpd_channel_rn: %s holds a trim level, swing or clamp level out of range", PARAMS);
        if (noise_white < 0 || noise_flicker < 0 || noise_voltage < 0 || latch_noise < 0)
            $fatal(1, "mpd_channel_rn: %s holds a negative noise", PARAMS);
        if (release_us <= 0 || release_us > 100)
            $fatal(1, "mpd_channel_rn: %s holds a release delay out of range", PARAMS);
    endtask

    // GAUSSIAN SEQUENCE
    // Box-Muller, both values of each pair used
    integer seed_state;
    real gaussian_spare;
    bit gaussian_ready;

    function real gaussian;
        real u1, u2, radius;
        if (gaussian_ready) begin
            gaussian = gaussian_spare;
            gaussian_ready = 0;
        end else begin
            u1 = (($random(seed_state) & 32'h7fffffff) + 1.0) / 2147483649.0;
            u2 = ($random(seed_state) & 32'h7fffffff) / 2147483648.0;
            radius = $sqrt(-2.0 * $ln(u1));
            gaussian = radius * $cos(2.0 * PI * u2);
            gaussian_spare = radius * $sin(2.0 * PI * u2);
            gaussian_ready = 1;
        end
    endfunction

    // OFFSET
    // Code 63 raises the offset and code 0 lowers it. The half-step cell is
    // on while trim_en is high.
    function automatic real offset(input logic [5:0] code_now, input logic half);
        offset = vos0 + lsb * ($itor(code_now) - 32.0) + (half ? half_step : 0.0);
    endfunction

    // Input per volt of open-loop output from vref to the trim reference:
    //   k = vos_trip / (trim_level - vref)   where the two lie 10 mV or more apart
    //   k = 1 / a0                           where they lie closer, and the gain at rest serves
    function automatic real trim_gain_inverse;
        trim_gain_inverse = (trim_level - vref >= 10e-3 || vref - trim_level >= 10e-3)
                            ? vos_trip / (trim_level - vref) : 1.0 / a0;
    endfunction

    // Closed-loop offset at which the settled output in trim meets the
    // latch's trip, for testbenches that predict a search. In trim the output
    // settles at vref + Vos / k.
    function automatic real trip_offset;
        trip_offset = (trim_level + latch_offset - vref) * trim_gain_inverse() - half_step;
    endfunction

    // LOOP
    // States (p, u, vs): the first stage and the output, both as output
    // volts above vref, and the summing node. Inputs (Ipd, m, vref), where m
    // is the offset, scaled so that the closed loop rests at exactly
    // vref + offset, plus the voltage noise. The op-amp sees d = m + vref - vs - g u
    // in operation and d = m - g u in trim, and
    //   p' = wp1 (a0 d - p)
    //   u' = wp2 (p - u) + (wp2 / wz) p'
    //   vs' = ((vref + u - vs) / Rf + Cf u' - Ipd) / (Cf + Cpd + Cin)
    // In the linear range this is the closed loop
    //   Zt = Rf a0 (1 + s/wz) / [(1 + s/wp1)(1 + s/wp2)(1 + s Rf (Cf + Cpd + Cin)) + a0 (1 + s/wz)(1 + s Rf Cf)]
    // and the trapezoidal rule gives its bilinear transform. A state held at
    // a limit has a zero derivative until its free derivative points back
    // into range.
    //
    // After enable rises the channel's hold switch keeps the summing node at
    // vss, and S2 and the second slice off, until its release delay has run:
    //   vs = 0, vs' = 0 and the low range, for t - t_enable < release_us
    // The op-amp then sees d = m + vref - g u, so p and u run to the low
    // range's top swing and stay there until the release.
    real p_state, u_state, sum_state;
    real current_now, drive_now, vref_now;
    real current_last, drive_last, vref_last;
    bit held [0:2];
    real limit_low [0:2];
    real limit_high [0:2];

    // Rows of A and B (x' = A x + B w) in the mode taken, and the step
    // x(n+1) = M x(n) + N ((1 - theta) w(n) + theta w(n+1))
    real rate_state [0:8];
    real rate_input [0:8];
    real next_state [0:8];
    real next_input [0:8];

    real loop_a0, loop_wp1, loop_wp2, loop_wz, loop_rf, loop_cf, loop_ct, loop_top;
    real shift_gain, offset_scale;           // g, and the offset's scale in m
    logic sensing, range_taken;
    logic waiting;                           // summing node held at vss after a wake-up
    real release_time;                       // ns
    integer mode_taken;

    task take_range(input logic high);
        real wu, wp2, wz, gain;
        gain = high ? a0_high : a0;
        wu = 2.0 * PI * (high ? f_unity_high : f_unity);
        wp2 = 2.0 * PI * (high ? f_p2_high : f_p2);
        wz = 2.0 * PI * (high ? f_z_high : f_z);
        loop_a0 = gain;
        loop_wp2 = wp2;
        loop_wz = wz;
        loop_wp1 = wu / $sqrt(gain * gain * (1.0 + (wu / wz) ** 2) / (1.0 + (wu / wp2) ** 2) - 1.0);
        loop_rf = high ? rf_high : rf;
        loop_cf = high ? cf_high : cf;
        loop_ct = loop_cf + cpd + (high ? cin_high : cin);
        loop_top = high ? out_max_high : out_max;

        // The open-loop output reaches trim_level at an input of k (trim_level - vref),
        // the large-signal gain from vref to that level, while a0 is the gain at rest:
        //   g = k / (1 - k) - 1 / a0
        if (trim_gain_inverse() <= 0)
            $fatal(1, "mpd_channel_rn: vos_trip %g V lies on the wrong side of vref for trim_level %g V", vos_trip, trim_level);
        shift_gain = trim_gain_inverse() / (1.0 - trim_gain_inverse()) - 1.0 / a0;
        if (1.0 + gain * shift_gain <= 0)
            $fatal(1, "mpd_channel_rn: vos_trip %g V leaves no gain at the trim level", vos_trip);
        offset_scale = 1.0 + shift_gain + 1.0 / gain;

        limit_low[0] = -vref;
        limit_high[0] = loop_top - vref;
        limit_low[1] = -vref;
        limit_high[1] = loop_top - vref;
        limit_low[2] = sum_min;
        limit_high[2] = vdd;
    endtask

    task derivative_rows;
        real d_state [0:2];
        real d_input [0:2];
        integer k;
        d_state[0] = 0;
        d_state[1] = -shift_gain;
        d_state[2] = sensing ? -1.0 : 0.0;
        d_input[0] = 0;
        d_input[1] = 1.0;
        d_input[2] = sensing ? 1.0 : 0.0;
        for (k = 0; k < 3; k++) begin
            rate_state[k] = held[0] ? 0.0 : loop_wp1 * (loop_a0 * d_state[k] - (k == 0 ? 1.0 : 0.0));
            rate_input[k] = held[0] ? 0.0 : loop_wp1 * loop_a0 * d_input[k];
        end
        for (k = 0; k < 3; k++) begin
            rate_state[3 + k] = held[1] ? 0.0
                : loop_wp2 * ((k == 0 ? 1.0 : 0.0) - (k == 1 ? 1.0 : 0.0)) + loop_wp2 / loop_wz * rate_state[k];
            rate_input[3 + k] = held[1] ? 0.0 : loop_wp2 / loop_wz * rate_input[k];
        end
        for (k = 0; k < 3; k++) begin
            rate_state[6 + k] = held[2] || waiting ? 0.0
                : ((k == 1 ? 1.0 : 0.0) - (k == 2 ? 1.0 : 0.0) + loop_rf * loop_cf * rate_state[3 + k])
                  / (loop_rf * loop_ct);
            rate_input[6 + k] = held[2] || waiting ? 0.0
                : ((k == 0 ? -loop_rf : 0.0) + (k == 2 ? 1.0 : 0.0) + loop_rf * loop_cf * rate_input[3 + k])
                  / (loop_rf * loop_ct);
        end
    endtask

    function real magnitude(input real value);
        magnitude = value < 0 ? -value : value;
    endfunction

    // The trapezoidal rule (theta = 1/2) up to COARSE_STEP. Above it the
    // backward Euler rule (theta = 1) is taken, because the trapezoidal rule
    // maps a pole far above the step's Nyquist frequency close to z = -1,
    // where it rings for thousands of steps after a mode change. Coarse steps
    // serve trim runs, which read settled levels only.
    real theta;

    // M = (I - theta hA)^-1 (I + (1 - theta) hA) and N = (I - theta hA)^-1 B h, by Gauss-Jordan
    task step_matrices;
        real lhs [0:8];
        real rhs [0:17];
        real pivot, factor, swap;
        integer row, col, other, best;
        derivative_rows();
        theta = step > COARSE_STEP ? 1.0 : 0.5;
        for (row = 0; row < 3; row++) begin
            for (col = 0; col < 3; col++) begin
                lhs[row * 3 + col] = (row == col ? 1.0 : 0.0) - theta * step * rate_state[row * 3 + col];
                rhs[row * 6 + col] = (row == col ? 1.0 : 0.0) + (1.0 - theta) * step * rate_state[row * 3 + col];
                rhs[row * 6 + 3 + col] = step * rate_input[row * 3 + col];
            end
        end
        for (col = 0; col < 3; col++) begin
            best = col;
            for (row = col + 1; row < 3; row++)
                if (magnitude(lhs[row * 3 + col]) > magnitude(lhs[best * 3 + col])) best = row;
            if (best != col) begin
                for (other = 0; other < 3; other++) begin
                    swap = lhs[col * 3 + other];
                    lhs[col * 3 + other] = lhs[best * 3 + other];
                    lhs[best * 3 + other] = swap;
                end
                for (other = 0; other < 6; other++) begin
                    swap = rhs[col * 6 + other];
                    rhs[col * 6 + other] = rhs[best * 6 + other];
                    rhs[best * 6 + other] = swap;
                end
            end
            pivot = lhs[col * 3 + col];
            for (other = 0; other < 3; other++) lhs[col * 3 + other] /= pivot;
            for (other = 0; other < 6; other++) rhs[col * 6 + other] /= pivot;
            for (row = 0; row < 3; row++) begin
                if (row == col) continue;
                factor = lhs[row * 3 + col];
                for (other = 0; other < 3; other++) lhs[row * 3 + other] -= factor * lhs[col * 3 + other];
                for (other = 0; other < 6; other++) rhs[row * 6 + other] -= factor * rhs[col * 6 + other];
            end
        end
        for (row = 0; row < 3; row++)
            for (col = 0; col < 3; col++) begin
                next_state[row * 3 + col] = rhs[row * 6 + col];
                next_input[row * 3 + col] = rhs[row * 6 + 3 + col];
            end
    endtask

    function integer mode_key;
        mode_key = {sensing, range_taken, waiting, held[0], held[1], held[2]};
    endfunction

    task take_mode;
        if (mode_key() != mode_taken) begin
            step_matrices();
            mode_taken = mode_key();
        end
    endtask

    // A held state is let go once its free derivative, with the states
    // before it in their mode, points back into range. A held state comes
    // back from the step's matrix product within rounding of its limit, so
    // the limit is taken with HELD_EPS of slack.
    localparam real HELD_EPS = 1e-12;   // V

    task release_held;
        real drive, p_slope, u_slope, sum_slope;
        drive = drive_now + (sensing ? vref_now - sum_state : 0.0) - shift_gain * u_state;
        p_slope = loop_wp1 * (loop_a0 * drive - p_state);
        if (held[0]) held[0] = (p_state <= limit_low[0] + HELD_EPS && p_slope <= 0)
                               || (p_state >= limit_high[0] - HELD_EPS && p_slope >= 0);
        if (held[0]) p_slope = 0;
        u_slope = loop_wp2 * (p_state - u_state) + loop_wp2 / loop_wz * p_slope;
        if (held[1]) held[1] = (u_state <= limit_low[1] + HELD_EPS && u_slope <= 0)
                               || (u_state >= limit_high[1] - HELD_EPS && u_slope >= 0);
        if (held[1]) u_slope = 0;
        sum_slope = ((vref_now + u_state - sum_state) / loop_rf + loop_cf * u_slope - current_now) / loop_ct;
        if (held[2])
            held[2] = (sum_state <= limit_low[2] + HELD_EPS && sum_slope <= 0)
                      || (sum_state >= limit_high[2] - HELD_EPS && sum_slope >= 0);
    endtask

    function real limited(input integer index, input real value);
        limited = value;
        if (value > limit_high[index]) begin
            limited = limit_high[index];
            held[index] = 1;
        end else if (value < limit_low[index]) begin
            limited = limit_low[index];
            held[index] = 1;
        end
    endfunction

    task loop_step;
        real p_next, u_next, sum_next, current_sum, drive_sum, vref_sum;
        if (held[0] || held[1] || held[2]) release_held();
        take_mode();
        current_sum = (1.0 - theta) * current_last + theta * current_now;
        drive_sum = (1.0 - theta) * drive_last + theta * drive_now;
        vref_sum = (1.0 - theta) * vref_last + theta * vref_now;
        p_next = next_state[0] * p_state + next_state[1] * u_state + next_state[2] * sum_state
                 + next_input[0] * current_sum + next_input[1] * drive_sum + next_input[2] * vref_sum;
        u_next = next_state[3] * p_state + next_state[4] * u_state + next_state[5] * sum_state
                 + next_input[3] * current_sum + next_input[4] * drive_sum + next_input[5] * vref_sum;
        sum_next = next_state[6] * p_state + next_state[7] * u_state + next_state[8] * sum_state
                   + next_input[6] * current_sum + next_input[7] * drive_sum + next_input[8] * vref_sum;
        p_state = limited(0, p_next);
        u_state = limited(1, u_next);
        sum_state = waiting ? 0.0 : limited(2, sum_next);
        current_last = current_now;
        drive_last = drive_now;
        vref_last = vref_now;
    endtask

    // Closed-loop rest at an offset, as an operating point would find it
    task rest_state(input real offset_now);
        p_state = offset_now;
        u_state = offset_now;
        sum_state = vref + offset_now;
        held[0] = 0;
        held[1] = 0;
        held[2] = 0;
    endtask

    // Power-down: out and the summing node at vss, the first stage at its low rail
    task reset_state;
        p_state = -vref;
        u_state = -vref;
        sum_state = 0;
        held[0] = 1;
        held[1] = 1;
        held[2] = 0;
    endtask

    // INPUT NOISE
    // Current: white part at the step's Nyquist band, 1/f part as one
    // first-order section a decade. Equal variances ln(10) noise_flicker in
    // every section sum to noise_flicker / f within about 1 dB between the
    // outer corners. Voltage: white, at the op-amp's input.
    real flicker_state [0:FLICKER_SECTIONS-1];
    real flicker_decay [0:FLICKER_SECTIONS-1];
    real flicker_drive [0:FLICKER_SECTIONS-1];
    real white_sigma, voltage_sigma;

    task noise_coefficients;
        integer k;
        real rho;
        white_sigma = noise_white / $sqrt(2.0 * step);
        voltage_sigma = noise_voltage / $sqrt(2.0 * step);
        for (k = 0; k < FLICKER_SECTIONS; k++) begin
            rho = $exp(-2.0 * PI * (10.0 ** (k + 1)) * step);
            flicker_decay[k] = rho;
            flicker_drive[k] = $sqrt((1.0 - rho * rho) * $ln(10.0) * noise_flicker);
        end
    endtask

    function real current_noise;
        real sum;
        integer k;
        sum = noise_white > 0 ? white_sigma * gaussian() : 0.0;
        if (noise_flicker > 0)
            for (k = 0; k < FLICKER_SECTIONS; k++) begin
                flicker_state[k] = flicker_decay[k] * flicker_state[k] + flicker_drive[k] * gaussian();
                sum += flicker_state[k];
            end
        current_noise = sum;
    endfunction

    function real voltage_noise;
        voltage_noise = noise_voltage > 0 ? voltage_sigma * gaussian() : 0.0;
    endfunction

    // PARAMETER CHANGES
    // The step's matrices are taken again whenever a value that they use
    // changes, so that a value set from the testbench acts at the next step.
    bit stale;

    always @(a0, f_unity, f_p2, f_z, rf, cf, cpd, cin, step, vos_trip, trim_level, vref, a0_high, f_unity_high,
             f_p2_high, f_z_high, rf_high, cf_high, cin_high, out_max, out_max_high, sum_min)
        stale = 1;

    always @(noise_white, noise_flicker, noise_voltage, step)
        noise_coefficients();

    // SIMULATION
    integer k_init;
    logic high_now, running;
    real offset_now;

    initial begin
        seed_state = SEED;
        gaussian_ready = 0;
        read_params();
        noise_coefficients();
        for (k_init = 0; k_init < FLICKER_SECTIONS; k_init++)
            flicker_state[k_init] = $sqrt($ln(10.0) * noise_flicker) * gaussian();
        out = 0;
        cmp = 0;

        // The loop starts at its closed-loop rest in the low range, after the
        // testbench has set its inputs at time zero.
        #0;
        sensing = 1;
        range_taken = 0;
        take_range(1'b0);
        rest_state(offset(code, 1'b0));
        current_last = ipd;
        drive_last = offset_scale * offset(code, 1'b0);
        vref_last = vref;
        mode_taken = -1;
        running = 1;
        waiting = 0;
        release_time = 0;
        stale = 0;

        forever begin
            if (enable === 1'b0) begin
                reset_state();
                out = 0;
                running = 0;
            end else begin
                // A rise of enable starts the release delay again, also one
                // that comes before the last delay has run.
                if (!running) release_time = $realtime + release_us * 1e3;
                waiting = $realtime < release_time;
                high_now = high_range === 1'b1 && trim_en !== 1'b1 && !waiting;
                sensing = trim_en !== 1'b1;
                if (stale || high_now != range_taken) begin
                    range_taken = high_now;
                    take_range(high_now);
                    mode_taken = -1;
                    stale = 0;
                end
                // In trim the summing node does not reach the op-amp, so its
                // current noise is left out there, which keeps searches fast.
                offset_now = offset(code, trim_en === 1'b1);
                current_now = sensing ? ipd + current_noise() : ipd;
                drive_now = offset_scale * offset_now + voltage_noise();
                vref_now = vref;
                if (!running) begin
                    current_last = current_now;
                    drive_last = drive_now;
                    vref_last = vref_now;
                    running = 1;
                end
                loop_step();
                take_mode();
                out = vref_now + u_state;
            end
            #(step * 1e9);
        end
    end

    // LATCH
    // The transistor latch evaluates while its clock pin and trim_en are both
    // high and holds its decision through reset, so it decides on the rising
    // edge of the clock; outside a search cmp keeps its last decision. It is
    // unpowered while enable is low.
    always @(posedge clk)
        if (trim_en === 1'b1)
            cmp <= enable !== 1'b0 && out > trim_level + latch_offset + latch_noise * gaussian();

    always @(negedge enable)
        cmp <= 0;

endmodule
