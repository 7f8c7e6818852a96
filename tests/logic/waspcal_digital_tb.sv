// -----------------------------------------------------------------------------
// waspcal_digital_tb.sv  self-checking testbench of the correction logic
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module waspcal_digital_tb;

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------
    localparam real VREF       = 0.6;
    localparam real LSB        = 2.0 * VREF / 1024.0;
    localparam int  DEPTH      = 16384;
    localparam int  MAX_CYCLES = 60000;

    // -------------------------------------------------------------------------
    // Design and stand-in
    // -------------------------------------------------------------------------
    logic         clk;
    logic         rst_n;
    logic         cal;
    logic [3:0]   cal_avg;
    logic [127:0] trim;
    logic [26:0]  model_raw;
    logic [26:0]  raw;
    logic         raw_unknown;
    logic [9:0]   dout;
    logic         dvalid;
    logic         cal_busy;
    logic         scan_out;
    logic         scan_valid;
    logic [21:0]  ctrl;

    assign raw = raw_unknown ? 'x : model_raw;

    waspcal_digital dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .cal        (cal),
        .cal_avg    (cal_avg),
        .trim       (trim),
        .raw        (raw),
        .dout       (dout),
        .dvalid     (dvalid),
        .cal_busy   (cal_busy),
        .scan_out   (scan_out),
        .scan_valid (scan_valid),
        .ctrl       (ctrl)
    );

    pipeline_standin model (
        .clk  (clk),
        .ctrl (ctrl),
        .raw  (model_raw)
    );

    // -------------------------------------------------------------------------
    // Tally
    // -------------------------------------------------------------------------
    int passed = 0;
    int failed = 0;
    int unknown_after_reset = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed = passed + 1;
            $display("pass  %s", what);
        end else begin
            failed = failed + 1;
            $display("FAIL  %s", what);
        end
    endtask

    task automatic finish();
        $display("reset_unknowns = %0d", unknown_after_reset);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    endtask

    // -------------------------------------------------------------------------
    // Clock, 400 ns, high in PH1
    // -------------------------------------------------------------------------
    logic clock_run;
    int   cycles;

    initial begin
        clk       = 1'b0;
        clock_run = 1'b0;
        cycles    = 0;
        forever begin
            #200;
            if (clock_run)
                clk = ~clk;
        end
    end

    always @(posedge clk) begin
        cycles = cycles + 1;
        if (cycles > MAX_CYCLES) begin
            $display("FAIL watchdog: %0d cycles", cycles);
            failed = failed + 1;
            finish();
        end
    end

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------
    logic [47:0] outputs;
    logic        after_reset;
    int          cal_starts;
    int          dvalid_in_cal;

    assign outputs = {dout, dvalid, cal_busy, scan_out, scan_valid, ctrl, 12'd0};

    initial begin
        after_reset   = 1'b0;
        cal_starts    = 0;
        dvalid_in_cal = 0;
    end

    always @(clk) begin
        #1;
        if (after_reset && $isunknown(outputs))
            unknown_after_reset = unknown_after_reset + 1;
    end

    always @(negedge clk)
        if (cal_busy === 1'b1 && dvalid === 1'b1)
            dvalid_in_cal = dvalid_in_cal + 1;

    // Codes by conversion: dvalid rises five rising edges after the start
    int code_seen [DEPTH];
    int strobes [DEPTH];

    always @(negedge clk) begin
        int n;
        n = model.edges - 6;
        if (dvalid === 1'b1 && n >= 0) begin
            code_seen[n % DEPTH] = dout;
            strobes[n % DEPTH]   = strobes[n % DEPTH] + 1;
        end
    end

    // Scan frames
    logic [255:0] scan_bits;
    int      scan_length;
    int      scan_frames;
    realtime scan_start;

    initial begin
        scan_length = 0;
        scan_frames = 0;
        scan_start  = -1.0;
    end

    always @(posedge cal_busy)
        if (rst_n === 1'b1)
            cal_starts = cal_starts + 1;

    always @(posedge scan_valid) begin
        scan_frames = scan_frames + 1;
        scan_length = 0;
        scan_start  = $realtime;
    end

    always @(negedge clk) begin
        if (scan_valid === 1'b1 && scan_length < 200) begin
            scan_bits[scan_length] = scan_out;
            scan_length = scan_length + 1;
        end
    end

    // -------------------------------------------------------------------------
    // Reference arithmetic
    // -------------------------------------------------------------------------
    function automatic int count_ones(input logic [7:0] bits, input int width);
        int sum;
        sum = 0;
        for (int i = 0; i < width; i++)
            sum += bits[i];
        return sum;
    endfunction

    function automatic int trim_code(input logic [127:0] word, input int stage, input int index);
        logic [7:0] byte_value;
        byte_value = word[(stage == 1 ? 127 : 63) - 8*index -: 8];
        return $signed(byte_value);
    endfunction

    // Correction written out as stated: units of 1/8 LSB, then floor and clamp
    function automatic int reference_code(input logic [26:0] r, input logic [127:0] word);
        int x, d [3:6], ds;
        int stage1, stage2, flash;
        stage1 = count_ones(r[5:0], 6) - 3;
        stage2 = count_ones(r[11:6], 6) - 3;
        for (int k = 3; k <= 6; k++)
            d[k] = r[12 + 2*(k-3)] + r[13 + 2*(k-3)] - 1;
        flash = count_ones(r[26:20], 7);
        x = 8 * (512 + 128*stage1 + 32*stage2 + 16*d[3] + 8*d[4] + 4*d[5] + 2*d[6]) + 4 * (flash - 3);
        for (int s = 1; s <= 2; s++) begin
            for (int i = 0; i < 8; i++) begin
                if (i == 0)
                    ds = 1;
                else if (i == 7)
                    ds = 0;
                else
                    ds = r[(s == 1 ? 0 : 6) + i - 1];
                if (i < 4)
                    x += (ds - 1) * trim_code(word, s, i);
                else
                    x += ds * trim_code(word, s, i);
            end
        end
        if (x < 0)
            return 0;
        if (x > 8191)
            return 1023;
        return x / 8;
    endfunction

    function automatic int ideal_code(input real v);
        real position;
        position = $floor((v + VREF) / LSB);
        if (position < 0.0)
            return 0;
        if (position > 1023.0)
            return 1023;
        return int'(position);
    endfunction

    // message[i] is the i-th bit sent
    function automatic logic [7:0] crc8(input logic [7:0] seed, input logic [255:0] message, input int length);
        logic [7:0] crc;
        crc = seed;
        for (int i = 0; i < length; i++)
            crc = {crc[6:0], 1'b0} ^ ((crc[7] ^ message[i]) ? 8'h07 : 8'h00);
        return crc;
    endfunction

    // Switching order of Table 1 in "A 16 Bit 125 MS/s Pipelined Analog-to-Digital
    // Converter with a Digital Foreground Calibration Based on Capacitor Reuse",
    // for measurement m of one stage (0 is B+, 1 is B-, 2 + i is M_i)
    function automatic logic [10:0] table_control(input int m);
        logic [7:0] force_code;
        logic       plus, minus;
        force_code = 8'b0000_1111;
        plus  = (m == 0) || (m >= 6);
        minus = !plus;
        if (m >= 2 && m <= 5)
            force_code[m - 2] = 1'b0;
        if (m >= 6)
            force_code[m - 2] = 1'b1;
        return {1'b1, minus, plus, force_code};
    endfunction

    // -------------------------------------------------------------------------
    // Stimulus helpers
    // -------------------------------------------------------------------------
    typedef struct packed {
        int conversions;
        int missing;
        int extra;
        int reference_misses;
        int ideal_misses;
        int worst_ideal;
        int worst_error_mlsb;
        int backwards;
        int last_code;
    } ramp_result_t;

    // Each point is applied just after the rising edge that starts its
    // conversion, well clear of the stage-1 sample at the end of PH1.
    int convert_first;

    task automatic convert(input real low, input real high, input int points, output ramp_result_t result);
        int  first, n, code, previous, ideal, distance;
        real v, error, worst_error;

        for (int i = 0; i < points; i++) begin
            @(posedge clk);
            #1;
            n = model.edges - 1;
            if (i == 0)
                first = n;
            code_seen[n % DEPTH] = -1;
            strobes[n % DEPTH]   = 0;
            model.input_voltage  = (points == 1) ? low : low + (high - low) * i / (points - 1);
        end
        repeat (8) @(negedge clk);
        convert_first = first;

        result.conversions      = points;
        result.missing          = 0;
        result.extra            = 0;
        result.reference_misses = 0;
        result.ideal_misses     = 0;
        result.worst_ideal      = 0;
        result.backwards        = 0;
        result.last_code        = -1;
        worst_error = 0.0;
        previous    = -1;
        for (int i = 0; i < points; i++) begin
            n = (first + i) % DEPTH;
            if (strobes[n] == 0) begin
                result.missing++;
                continue;
            end
            if (strobes[n] > 1)
                result.extra++;
            code = code_seen[n];
            v    = model.sampled[n];
            if (code != reference_code(model.raw_log[n], trim))
                result.reference_misses++;
            ideal    = ideal_code(v);
            distance = code > ideal ? code - ideal : ideal - code;
            if (distance > 1)
                result.ideal_misses++;
            if (distance > result.worst_ideal)
                result.worst_ideal = distance;
            error = real'(code) + 0.5 - (v + VREF) / LSB;
            if (v > -VREF && v < VREF && (error > worst_error || -error > worst_error))
                worst_error = error > 0.0 ? error : -error;
            if (code < previous && high > low)
                result.backwards++;
            previous = code;
            result.last_code = code;
        end
        result.worst_error_mlsb = $rtoi(worst_error * 1000.0);
    endtask

    // Input of the step into code k, from a sweep of 1/SWEEP LSB steps that
    // avoids the flash thresholds, in LSB from -Vref + k LSB
    localparam int SWEEP = 32;

    task automatic transition(input int k, output real offset);
        ramp_result_t sweep;
        real low;
        int  n, steps;
        low = -VREF + (real'(k) - 0.5 + 0.5 / SWEEP) * LSB;
        convert(low, low + (SWEEP - 1.0) / SWEEP * LSB, SWEEP, sweep);
        offset = 99.0;
        steps  = 0;
        for (int i = 1; i < SWEEP; i++) begin
            n = convert_first + i;
            if (code_seen[n % DEPTH] != code_seen[(n - 1) % DEPTH])
                steps++;
            if (code_seen[(n - 1) % DEPTH] == k - 1 && code_seen[n % DEPTH] == k)
                offset = ((model.sampled[(n - 1) % DEPTH] + model.sampled[n % DEPTH]) / 2.0 + VREF) / LSB - k;
        end
        if (steps != 1 || sweep.missing != 0)
            offset = 99.0;
    endtask

    task automatic report(input string name, input ramp_result_t r);
        $display("      %s: %0d conversions, worst %0d codes from ideal, worst error %0.2f LSB",
                 name, r.conversions, r.worst_ideal, r.worst_error_mlsb / 1000.0);
    endtask

    // The input swings by 0.8 Vref from one conversion to the next, so that a
    // stray stage-1 term in a calibration conversion cannot cancel.
    int cal_first, cal_last;

    task automatic calibrate(input logic [3:0] average, input int limit, output int length, output int rise);
        realtime start;
        cal_avg = average;
        @(negedge clk);
        cal       = 1'b1;
        start     = $realtime;
        rise      = -1;
        cal_first = model.edges;
        for (int n = cal_first; n < cal_first + limit + 16; n++)
            strobes[n % DEPTH] = 0;
        for (int i = 0; i < limit && cal_busy !== 1'b1; i++) begin
            @(negedge clk);
            model.input_voltage = (i % 2) ? 0.4 * VREF : -0.4 * VREF;
        end
        if (cal_busy === 1'b1)
            rise = int'(($realtime - start) / 400.0);
        while (cal_busy === 1'b1 && ($realtime - start) < 400.0 * limit) begin
            @(posedge clk);
            #1;
            model.input_voltage = -model.input_voltage;
        end
        length = cal_busy === 1'b0 ? int'(($realtime - start) / 400.0 + 0.499) : 99999;
        @(negedge clk);
        cal = 1'b0;
        model.input_voltage = 0.0;
        repeat (8) @(negedge clk);
        cal_last = model.edges - 1;
    endtask

    function automatic bit is_guard(input logic [10:0] control);
        return control === {3'b100, 8'b0000_1111};
    endfunction

    // A conversion whose result enters an error code or the output
    function automatic bit is_used(input int n);
        bit stage1_measured, stage2_measured;
        stage1_measured = model.stage1_ctrl_log[n % DEPTH][10] === 1'b1 && !is_guard(model.stage1_ctrl_log[n % DEPTH]);
        stage2_measured = model.stage2_ctrl_log[n % DEPTH][10] === 1'b1 && !is_guard(model.stage2_ctrl_log[n % DEPTH]);
        return stage1_measured || stage2_measured || strobes[n % DEPTH] != 0;
    endfunction

    // Disturbed conversions between cal_first and cal_last that are used
    function automatic int disturbed_used();
        int count;
        count = 0;
        for (int n = cal_first; n <= cal_last; n++)
            if ((model.disturbed1[n % DEPTH] === 1'b1 || model.disturbed2[n % DEPTH] === 1'b1) && is_used(n)) begin
                $display("      conversion %0d: CAL changed as the next stage sampled (stage 1 %b, stage 2 %b)",
                         n, model.disturbed1[n % DEPTH], model.disturbed2[n % DEPTH]);
                count++;
            end
        return count;
    endfunction

    function automatic int disturbed_all();
        int count;
        count = 0;
        for (int n = cal_first; n <= cal_last; n++)
            if (model.disturbed1[n % DEPTH] === 1'b1 || model.disturbed2[n % DEPTH] === 1'b1)
                count++;
        return count;
    endfunction

    function automatic int register_code(input int stage, input int index);
        return trim_code(dut.cal_codes, stage, index);
    endfunction

    task automatic set_offsets(input real stage_mv, input real cell_mv);
        for (int k = 0; k < 6; k++) begin
            model.offset1[k] = stage_mv * 1e-3 * (model.uniform() * 2.0 - 1.0);
            model.offset2[k] = stage_mv * 1e-3 * (model.uniform() * 2.0 - 1.0);
        end
        for (int c = 0; c < 4; c++) begin
            model.cell_offset[c][0] = cell_mv * 1e-3 * (model.uniform() * 2.0 - 1.0);
            model.cell_offset[c][1] = cell_mv * 1e-3 * (model.uniform() * 2.0 - 1.0);
        end
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    ramp_result_t result, untrimmed, corrected, reversed, half_reversed;
    int           length, rise, expected, got, worst, sign_errors, control_errors, both_cal, cal_conversions;
    int           first_cal2, first_cal1, steps;
    real          offset, worst_offset;
    int           transition_codes [8] = '{1, 200, 383, 511, 512, 513, 640, 1023};
    logic [127:0] frame_codes, ideal_trim;
    logic [255:0] check_message;
    logic [7:0]   crc;

    initial begin
        rst_n       = 1'b1;
        cal         = 1'bx;
        cal_avg     = 'x;
        trim        = 'x;
        raw_unknown = 1'b1;

        // ---------------------------------------------------------------------
        // Reset with unknown inputs
        // ---------------------------------------------------------------------
        #10;
        rst_n = 1'b0;
        #1;
        check(!$isunknown(outputs), "reset: every output known right after an asynchronous reset, no clock");
        check(dout == 0 && dvalid == 0 && cal_busy == 0 && scan_out == 0 && scan_valid == 0
              && ctrl == {11'b000_0000_1111, 11'b000_0000_1111},
              "reset: dout, strobes and scan low, both forced codes at 00001111");

        clock_run = 1'b1;
        worst = 0;
        repeat (8) begin
            @(negedge clk);
            #1;
            if ($isunknown(outputs))
                worst++;
        end
        check(worst == 0, "reset: outputs stay known for 4 cycles in reset with X on every input");

        cal         = 1'b0;
        cal_avg     = 4'd0;
        trim        = '0;
        raw_unknown = 1'b0;
        set_offsets(30.0, 50.0);
        repeat (6) @(negedge clk);
        rst_n       = 1'b1;
        after_reset = 1'b1;

        // ---------------------------------------------------------------------
        // Ramp with ideal capacitors and zero trim
        // ---------------------------------------------------------------------
        convert(-VREF, VREF, 2600, result);
        report("ideal ramp", result);
        check(result.missing == 0 && result.extra == 0, "ramp: one dvalid strobe for every conversion");
        check(result.reference_misses == 0, "ramp: every code equals the stated correction of its raw bits");
        check(result.ideal_misses == 0, "ramp: every code within 1 LSB of the ideal converter");
        check(result.backwards == 0, "ramp: codes never decrease");

        // ---------------------------------------------------------------------
        // Both ends of full scale
        // ---------------------------------------------------------------------
        convert(-1.02 * VREF, -1.02 * VREF, 4, result);
        check(result.missing == 0 && result.last_code == 0, "ends: below full scale gives 0");
        convert(-VREF, -VREF, 4, result);
        check(result.missing == 0 && result.last_code == 0, "ends: minus full scale gives 0");
        convert(VREF, VREF, 4, result);
        check(result.missing == 0 && result.last_code == 1023, "ends: plus full scale gives 1023, no wrap");
        convert(1.02 * VREF, 1.02 * VREF, 4, result);
        check(result.missing == 0 && result.last_code == 1023, "ends: above full scale gives 1023");

        trim = {16{8'sd127}};
        convert(VREF, VREF, 4, result);
        check(result.reference_misses == 0 && result.last_code == 1023,
              "ends: plus full scale with every code at +127 clamps to 1023");
        convert(-VREF, -VREF, 4, result);
        check(result.reference_misses == 0 && result.last_code == 0,
              "ends: minus full scale with every code at +127 clamps to 0");
        trim = {16{8'h80}};
        convert(-VREF, VREF, 400, result);
        check(result.reference_misses == 0 && result.missing == 0,
              "ends: codes at -128 follow the stated correction across the range");
        trim = '0;

        // ---------------------------------------------------------------------
        // Code transitions
        // ---------------------------------------------------------------------
        // The flash steps by half an LSB with its edges a quarter LSB either
        // side of every ideal transition, so each transition sits exactly a
        // quarter LSB low with the truncation of value.
        worst_offset = 0.0;
        foreach (transition_codes[i]) begin
            transition(transition_codes[i], offset);
            $display("      transition %0d to %0d: %0.3f LSB from its ideal place", transition_codes[i] - 1,
                     transition_codes[i], offset);
            if (offset + 0.25 > worst_offset || -(offset + 0.25) > worst_offset)
                worst_offset = offset + 0.25 > 0.0 ? offset + 0.25 : -(offset + 0.25);
        end
        check(worst_offset <= 1.0 / SWEEP,
              "transition: every code transition lies 0.25 LSB below its ideal place, within 1/32 LSB");

        // ---------------------------------------------------------------------
        // Trim codes applied with their sign
        // ---------------------------------------------------------------------
        model.cap_error1[1] =  0.020;
        model.cap_error1[2] =  0.030;
        model.cap_error1[5] = -0.025;
        model.cap_error1[6] = -0.015;
        model.cap_error2[3] =  0.060;
        model.cap_error2[4] = -0.050;
        for (int i = 0; i < 8; i++) begin
            ideal_trim[127 - 8*i -: 8] = 8'($rtoi(model.cap_error1[i] * 1024.0 + (model.cap_error1[i] < 0 ? -0.5 : 0.5)));
            ideal_trim[63 - 8*i -: 8]  = 8'($rtoi(model.cap_error2[i] * 256.0 + (model.cap_error2[i] < 0 ? -0.5 : 0.5)));
        end

        // Errors of this size push the end residues past the stand-in's
        // swing, so these ramps stop at 0.97 of full scale.
        trim = '0;
        convert(-0.97 * VREF, 0.97 * VREF, 2600, untrimmed);
        report("capacitor errors, zero trim", untrimmed);
        trim = ideal_trim;
        convert(-0.97 * VREF, 0.97 * VREF, 2600, corrected);
        report("capacitor errors, matching trim", corrected);
        for (int i = 0; i < 16; i++)
            trim[8*i +: 8] = -ideal_trim[8*i +: 8];
        convert(-0.97 * VREF, 0.97 * VREF, 2600, reversed);
        report("capacitor errors, negated trim", reversed);
        trim = ideal_trim;
        for (int i = 0; i < 8; i++)
            trim[8*i +: 8] = -ideal_trim[8*i +: 8];
        convert(-0.97 * VREF, 0.97 * VREF, 2600, half_reversed);
        report("capacitor errors, stage-2 codes negated", half_reversed);
        trim = '0;

        check(untrimmed.worst_ideal >= 3, "trim: the injected errors show untrimmed (3 LSB or more)");
        check(corrected.ideal_misses == 0 && corrected.reference_misses == 0,
              "trim: matching codes bring every code within 1 LSB of ideal");
        check(reversed.worst_ideal > untrimmed.worst_ideal, "trim: negated codes make the worst error larger");
        check(half_reversed.ideal_misses > 0, "trim: stage-2 codes with the wrong sign leave errors above 1 LSB");

        // ---------------------------------------------------------------------
        // Calibration, CAL_AVG = 0, noiseless
        // ---------------------------------------------------------------------
        model.clear_errors();
        set_offsets(30.0, 50.0);
        model.cap_error1[2] =  0.01;
        model.cap_error1[5] = -0.01;
        model.cap_error2[3] =  3.0 / 64.0;
        model.cap_error2[6] = -2.0 / 64.0;

        calibrate(4'd0, 64, length, rise);
        $display("      calibration: CAL_BUSY high after %0d cycles, low after %0d", rise, length);
        check(rise >= 0 && rise <= 3, "cal: CAL_BUSY rises within 3 cycles of the request");
        check(length <= 32, "cal: CAL_AVG = 0 finishes within 32 cycles of the request");
        check(dvalid_in_cal == 0, "cal: dvalid stays low while CAL_BUSY is high");

        // Controls seen by the stages, conversion by conversion
        control_errors = 0;
        first_cal2 = -1;
        first_cal1 = -1;
        both_cal   = 0;
        for (int n = model.edges - 60; n < model.edges; n++) begin
            if (first_cal2 < 0 && model.stage2_ctrl_log[n % DEPTH][10])
                first_cal2 = n;
            if (first_cal1 < 0 && model.stage1_ctrl_log[n % DEPTH][10])
                first_cal1 = n;
            if (model.stage1_ctrl_log[n % DEPTH][10] && model.stage2_ctrl_log[n % DEPTH][10])
                both_cal++;
        end
        for (int m = 0; m < 10; m++) begin
            if (model.stage2_ctrl_log[(first_cal2 + m) % DEPTH] !== table_control(m))
                control_errors++;
            if (model.stage1_ctrl_log[(first_cal1 + m) % DEPTH] !== table_control(m))
                control_errors++;
        end
        check(first_cal2 >= 0 && first_cal1 > first_cal2, "cal: stage 2 is calibrated before stage 1");
        check(both_cal == 0, "cal: no conversion has both stages in cal mode");
        check(control_errors == 0, "cal: each stage receives the ten controls of the switching table in order");
        check(is_guard(model.stage2_ctrl_log[(first_cal2 + 10) % DEPTH])
              && is_guard(model.stage1_ctrl_log[(first_cal1 + 10) % DEPTH]),
              "cal: each stage's ten conversions are followed by one guard conversion (CAL, 00001111, no injection)");
        check(model.stage2_ctrl_log[(first_cal2 + 11) % DEPTH] == {3'b000, 8'b0000_1111}
              && model.stage1_ctrl_log[(first_cal1 + 11) % DEPTH] == {3'b000, 8'b0000_1111},
              "cal: both stages return to normal mode after their ten conversions and the guard");
        cal_conversions = 0;
        for (int n = cal_first; n <= cal_last; n++)
            if (model.stage1_ctrl_log[n % DEPTH][10] === 1'b1 || model.stage2_ctrl_log[n % DEPTH][10] === 1'b1)
                cal_conversions++;
        $display("      calibration: %0d conversions in cal mode, %0d with a CAL change at the next stage's sample",
                 cal_conversions, disturbed_all());
        check(cal_conversions == 22, $sformatf("cal: CAL_AVG = 0 takes 22 conversions in cal mode, two of them guards (%0d)", cal_conversions));
        check(disturbed_used() == 0,
              "cal: every CAL change at the next stage's sample falls on a guard or a discarded conversion");

        worst = 0;
        sign_errors = 0;
        for (int i = 0; i < 8; i++) begin
            expected = $rtoi(model.cap_error1[i] * 1024.0 + (model.cap_error1[i] < 0 ? -0.5 : 0.5));
            got = register_code(1, i);
            $display("      stage 1 C%0d: expected %0d, register %0d (1/8 LSB)", i, expected, got);
            worst = (got - expected > worst) ? got - expected : (expected - got > worst ? expected - got : worst);
            expected = $rtoi(model.cap_error2[i] * 256.0 + (model.cap_error2[i] < 0 ? -0.5 : 0.5));
            got = register_code(2, i);
            $display("      stage 2 C%0d: expected %0d, register %0d (1/8 LSB)", i, expected, got);
            worst = (got - expected > worst) ? got - expected : (expected - got > worst ? expected - got : worst);
        end
        if (!(register_code(1, 2) > 0)) sign_errors++;
        if (!(register_code(1, 5) < 0)) sign_errors++;
        if (!(register_code(2, 3) > 0)) sign_errors++;
        if (!(register_code(2, 6) < 0)) sign_errors++;
        check(worst <= 4, $sformatf("cal: all sixteen codes within 0.5 LSB of the injected errors (worst %0d/8 LSB)", worst));
        check(sign_errors == 0, "cal: +1% on C2 and -1% on C5 of stage 1 (and the stage-2 errors) come back with their signs");

        // ---------------------------------------------------------------------
        // Scan frame
        // ---------------------------------------------------------------------
        repeat (140) @(negedge clk);
        check(scan_frames == 1 && scan_length == 136, $sformatf("scan: one frame of exactly 136 bits (%0d frames, %0d bits)", scan_frames, scan_length));
        frame_codes = '0;
        for (int i = 0; i < 128; i++)
            frame_codes[127 - i] = scan_bits[i];
        check(frame_codes === dut.cal_codes, "scan: bits 0 to 127 are the sixteen codes, stage-1 C0 first, MSB first");
        crc = 8'h00;
        for (int i = 0; i < 8; i++)
            crc[7 - i] = scan_bits[128 + i];
        check(crc == crc8(8'hFF, scan_bits, 128), $sformatf("scan: bits 128 to 135 are the CRC-8 (0x07, init 0xFF), MSB first (%02h)", crc));

        check_message = '0;
        for (int c = 0; c < 9; c++)
            for (int b = 0; b < 8; b++)
                check_message[8*c + b] = ((c + 49) >> (7 - b)) & 1;
        check(crc8(8'h00, check_message, 72) == 8'hF4, "scan: the testbench CRC gives the catalogue value F4 for 123456789 with init 0");

        // ---------------------------------------------------------------------
        // Normal mode after calibration
        // ---------------------------------------------------------------------
        trim = '0;
        convert(-VREF, VREF, 1300, result);
        check(result.reference_misses == 0 && result.missing == 0,
              "after cal: codes follow TRIM (zero), not the measured registers");
        trim = frame_codes;
        convert(-0.97 * VREF, 0.97 * VREF, 2600, result);
        report("capacitor errors, trim from the scan frame", result);
        check(result.ideal_misses == 0 && result.reference_misses == 0,
              "after cal: the scanned codes on TRIM bring every code within 1 LSB of ideal");
        trim = '0;

        // ---------------------------------------------------------------------
        // Calibration with averaging and noise
        // ---------------------------------------------------------------------
        model.clear_errors();
        set_offsets(30.0, 50.0);
        model.cap_error1[1] =  0.017;
        model.cap_error1[3] =  0.006;
        model.cap_error1[6] = -0.023;
        model.cap_error2[2] =  0.029;
        model.cap_error2[5] = -0.041;
        model.inject_error1 =  0.005;
        model.inject_error2 = -0.004;
        model.noise_lsb     =  0.4;

        fork
            calibrate(4'd5, 800, length, rise);
            begin
                repeat (40) @(negedge clk);
                cal = 1'b0;
                @(negedge clk);
                cal = 1'b1;
            end
        join
        $display("      calibration with CAL_AVG = 5: %0d cycles", length);
        check(length >= 20 * 32 && length <= 20 * 32 + 12, "cal: CAL_AVG = 5 takes 32 conversions a measurement");
        check(cal_starts == 2, "cal: a second request during a calibration is ignored");

        worst = 0;
        sign_errors = 0;
        for (int i = 0; i < 8; i++) begin
            expected = $rtoi(model.cap_error1[i] * 1024.0 + (model.cap_error1[i] < 0 ? -0.5 : 0.5));
            got = register_code(1, i);
            worst = (got - expected > worst) ? got - expected : (expected - got > worst ? expected - got : worst);
            if (expected * got < 0) sign_errors++;
            expected = $rtoi(model.cap_error2[i] * 256.0 + (model.cap_error2[i] < 0 ? -0.5 : 0.5));
            got = register_code(2, i);
            worst = (got - expected > worst) ? got - expected : (expected - got > worst ? expected - got : worst);
            if (expected * got < 0) sign_errors++;
        end
        check(worst <= 4 && sign_errors == 0,
              $sformatf("cal: with 0.4 LSB noise and 32 averages every code within 0.5 LSB (worst %0d/8 LSB)", worst));
        check(disturbed_used() == 0,
              "cal: with CAL_AVG = 5 too, every CAL change at the next stage's sample falls on a guard or a discarded conversion");
        model.noise_lsb = 0.0;
        repeat (150) @(negedge clk);
        check(scan_frames == 2, "scan: one frame for each calibration");

        // ---------------------------------------------------------------------
        // Stuck-low frame from the design's scan
        // ---------------------------------------------------------------------
        // The code register is held at zero and one frame is loaded, which is
        // what a line stuck low would deliver as codes. Its CRC must not be
        // zero, so the same line stuck through the CRC field fails the check.
        force dut.cal_codes = '0;
        @(negedge clk);
        force dut.scan.load = 1'b1;
        @(negedge clk);
        release dut.scan.load;
        repeat (140) @(negedge clk);
        release dut.cal_codes;
        frame_codes = '0;
        for (int i = 0; i < 128; i++)
            frame_codes[127 - i] = scan_bits[i];
        crc = 8'h00;
        for (int i = 0; i < 8; i++)
            crc[7 - i] = scan_bits[128 + i];
        check(scan_frames == 3 && scan_length == 136 && frame_codes === '0
              && crc === crc8(8'hFF, scan_bits, 128) && crc !== 8'h00,
              $sformatf("scan: a stuck-low line fails the CRC check (the design sends %02h after 128 zero bits)", crc));

        // ---------------------------------------------------------------------
        // Whole-run monitors
        // ---------------------------------------------------------------------
        $display("      hold: %0d and %0d control changes at stages 1 and 2, %0d and %0d within 5 ns of their latch closing",
                 model.changes1, model.changes2, model.hold_errors1, model.hold_errors2);
        check(model.changes1 > 0 && model.changes2 > 0 && model.hold_errors1 == 0 && model.hold_errors2 == 0,
              "ctrl: no cal control changes within 5 ns of the closing edge of its stage's latch");
        check(unknown_after_reset == 0, "reset: no X or Z on any output after reset");
        finish();
    end

endmodule
