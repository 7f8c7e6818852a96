// -----------------------------------------------------------------------------
// waspcal_cosim_tb.sv  testbench of the co-simulation wrapper and its log
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module waspcal_cosim_tb;

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------
    localparam real VREF       = 0.6;
    localparam real LSB        = 2.0 * VREF / 1024.0;
    localparam int  MAX_CYCLES = 4000;
    localparam int  MAX_CODES  = 4096;

    // -------------------------------------------------------------------------
    // Vectors in d_cosim order, most significant first
    // -------------------------------------------------------------------------
    logic [161:0] din;
    logic [35:0]  dout_vec;
    logic         clk;
    logic         rst_n;
    logic         cal;
    logic [3:0]   cal_avg;
    logic [127:0] trim;
    logic [26:0]  raw;

    // Bridge crossings reach the wrapper as a short X on the clock
    logic         clock_line;

    assign din = {clock_line, rst_n, cal, cal_avg, trim, raw};

    waspcal_cosim_ngspice dut (
        .din_161_160 (din[161:160]),
        .din_159_128 (din[159:128]),
        .din_127_96  (din[127:96]),
        .din_95_64   (din[95:64]),
        .din_63_32   (din[63:32]),
        .din_31_0    (din[31:0]),
        .dout_35_32  (dout_vec[35:32]),
        .dout_31_0   (dout_vec[31:0])
    );

    logic [9:0]  dout;
    logic        dvalid, cal_busy, scan_out, scan_valid;
    logic [21:0] ctrl;

    assign {dout, dvalid, cal_busy, scan_out, scan_valid, ctrl} = dout_vec;

    pipeline_standin model (
        .clk  (clk),
        .ctrl (ctrl),
        .raw  (raw)
    );

    // -------------------------------------------------------------------------
    // Tally
    // -------------------------------------------------------------------------
    int passed = 0;
    int failed = 0;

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
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    endtask

    // -------------------------------------------------------------------------
    // Clock
    // -------------------------------------------------------------------------
    int cycles;

    initial begin
        clk        = 1'b0;
        clock_line = 1'b0;
        cycles     = 0;
        forever begin
            #199;
            clock_line = 1'bx;
            #1;
            clk        = ~clk;
            clock_line = clk;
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
    // Strobes and frames seen on the output vector
    // -------------------------------------------------------------------------
    realtime rise_time;
    realtime strobe_time [MAX_CODES];
    int      strobe_code [MAX_CODES];
    int      strobe_conversion [MAX_CODES];
    int      strobes;
    logic [135:0] frame;
    int      frame_length;

    initial begin
        strobes      = 0;
        frame_length = 0;
        rise_time    = 0.0;
    end

    always @(posedge clk) rise_time = $realtime;

    always @(negedge clk) begin
        if (dvalid === 1'b1 && strobes < MAX_CODES) begin
            strobe_time[strobes]       = rise_time;
            strobe_code[strobes]       = dout;
            strobe_conversion[strobes] = model.edges - 6;
            strobes = strobes + 1;
        end
        if (scan_valid === 1'b1 && frame_length < 136) begin
            frame[135 - frame_length] = scan_out;
            frame_length = frame_length + 1;
        end
    end

    function automatic int ideal_code(input real v);
        real position;
        position = $floor((v + VREF) / LSB);
        if (position < 0.0)
            return 0;
        if (position > 1023.0)
            return 1023;
        return int'(position);
    endfunction

    // Worst distance from the ideal code over the strobes from index first on
    function automatic int worst_distance(input int first);
        int worst, ideal, distance;
        worst = 0;
        for (int i = first; i < strobes; i++) begin
            ideal    = ideal_code(model.sampled[strobe_conversion[i] % 16384]);
            distance = strobe_code[i] > ideal ? strobe_code[i] - ideal : ideal - strobe_code[i];
            if (distance > worst)
                worst = distance;
        end
        return worst;
    endfunction

    task automatic ramp(input int points);
        for (int i = 0; i < points; i++) begin
            @(posedge clk);
            #1;
            model.input_voltage = -0.97 * VREF + 1.94 * VREF * i / (points - 1);
        end
        repeat (8) @(negedge clk);
    endtask

    // -------------------------------------------------------------------------
    // Reference value of a calibration conversion, units of 1/8 LSB
    // -------------------------------------------------------------------------
    function automatic int count_ones(input logic [7:0] bits);
        int sum;
        sum = 0;
        for (int i = 0; i < 8; i++)
            sum += bits[i];
        return sum;
    endfunction

    // Forced code of measurement m (0 is B+, 1 is B-, 2 + i is M_i, 10 the guard)
    function automatic logic [7:0] forced_code(input int m);
        logic [7:0] code;
        code = 8'b0000_1111;
        if (m >= 2 && m <= 5)
            code[m - 2] = 1'b0;
        if (m >= 6 && m <= 9)
            code[m - 2] = 1'b1;
        return code;
    endfunction

    // The flash and the cells as in normal mode, the calibrated stage at its
    // forced code, and for stage 1 the stage-2 code corrected with the
    // stage-2 registers
    function automatic int calibration_value(input int stage, input int m, input logic [26:0] r,
                                             input logic [63:0] stage2_codes);
        int         x, error;
        logic [7:0] stage2_code;
        x = 4096 + 4 * (count_ones({1'b0, r[26:20]}) - 3);
        for (int k = 0; k < 4; k++)
            x += (128 >> k) * (r[12 + 2*k] + r[13 + 2*k] - 1);
        if (stage == 2) begin
            x += 256 * (count_ones(forced_code(m)) - 4);
        end else begin
            stage2_code = {1'b0, r[11:6], 1'b1};
            x += 1024 * (count_ones(forced_code(m)) - 4) + 256 * (count_ones(stage2_code) - 4);
            for (int i = 0; i < 8; i++) begin
                error = $signed(stage2_codes[63 - 8*i -: 8]);
                if (i < 4 && !stage2_code[i])
                    x -= error;
                if (i >= 4 && stage2_code[i])
                    x += error;
            end
        end
        return x;
    endfunction

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    int           first, count, worst, value, raw_word, file, codes_read, code_lines, cal_lines;
    int           line_errors, time_errors, cal_value_errors, cal_length;
    int           stage, meas, conversion, calconv_lines, order_errors, raw_errors, stamp_errors;
    int           reference_errors, code_errors, expected_stage, expected_meas, difference;
    real          stamp, last_stamp;
    realtime      request;
    string        line, word, log_name;
    logic [127:0] registers;
    int           values [16];
    int           measured [2][11];

    initial begin
        rst_n   = 1'b0;
        cal     = 1'b0;
        cal_avg = 4'd0;
        trim    = '0;
        model.cap_error1[2] =  0.01;
        model.cap_error1[5] = -0.01;
        model.cap_error2[3] =  3.0 / 64.0;
        model.cap_error2[6] = -2.0 / 64.0;

        repeat (4) @(negedge clk);
        #1;
        check(!$isunknown(dout_vec), "wrapper: output vector known in reset");
        check(dout_vec == {10'd0, 4'b0000, 11'b000_0000_1111, 11'b000_0000_1111},
              "wrapper: reset values in the order dout, dvalid, cal_busy, scan_out, scan_valid, ctrl");
        rst_n = 1'b1;

        // Conversion through the vectors
        repeat (8) @(negedge clk);
        first = strobes;
        ramp(600);
        worst = worst_distance(first);
        check(strobes - first >= 600 && worst <= 6,
              $sformatf("wrapper: a ramp converts through the vectors, one strobe a cycle (worst %0d LSB untrimmed)", worst));

        // Calibration, frame and trim through the vectors
        @(negedge clk);
        cal     = 1'b1;
        request = $realtime;
        while (cal_busy !== 1'b1 && $realtime - request < 4000.0)
            @(negedge clk);
        while (cal_busy === 1'b1 && $realtime - request < 40000.0)
            @(negedge clk);
        cal_length = int'(($realtime - request) / 400.0);
        cal = 1'b0;
        check(cal_length <= 32, $sformatf("wrapper: calibration ends within 32 cycles (%0d)", cal_length));
        repeat (140) @(negedge clk);
        registers = dut.wrapper.core.cal_codes;
        check(frame_length == 136 && frame[135:8] === registers,
              "wrapper: the scan frame on the output vector carries the sixteen codes");

        trim  = frame[135:8];
        first = strobes;
        ramp(600);
        worst = worst_distance(first);
        check(worst <= 1, $sformatf("wrapper: the scanned codes on the TRIM bits correct the ramp (worst %0d LSB)", worst));

        // The log, read back once every process of the last edge has run
        #1;
        if (!$value$plusargs("logic_log=%s", log_name))
            log_name = "logic.log";
        file             = $fopen(log_name, "r");
        code_lines       = 0;
        cal_lines        = 0;
        calconv_lines    = 0;
        line_errors      = 0;
        time_errors      = 0;
        cal_value_errors = 0;
        order_errors     = 0;
        raw_errors       = 0;
        stamp_errors     = 0;
        reference_errors = 0;
        last_stamp       = -1.0;
        check(file != 0, {"log: ", log_name, " can be opened"});
        while (file != 0 && !$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            if (line.len() == 0)
                continue;
            if (line.substr(0, 4) == "code ") begin
                count = $sscanf(line, "code %f %d %d", stamp, value, raw_word);
                if (count != 3 || code_lines >= strobes || value != strobe_code[code_lines])
                    line_errors++;
                else if (stamp < strobe_time[code_lines] - 0.05 || stamp > strobe_time[code_lines] + 0.05)
                    time_errors++;
                code_lines++;
            end else if (line.substr(0, 7) == "calconv ") begin
                count = $sscanf(line, "calconv %f %d %d %d %d", stamp, stage, meas, raw_word, value);
                expected_stage = calconv_lines < 11 ? 2 : 1;
                expected_meas  = calconv_lines % 11;
                if (count != 5) begin
                    line_errors++;
                end else begin
                    if (stage != expected_stage || meas != expected_meas)
                        order_errors++;
                    else
                        measured[stage - 1][meas] = value;

                    // Posedge P is at 200 + 400 (P - 1) ns and takes conversion P - 6
                    conversion = int'((stamp - 200.0) / 400.0) + 1 - 6;
                    if (stamp < 200.0 + 400.0 * (conversion + 5) - 0.05 || stamp > 200.0 + 400.0 * (conversion + 5) + 0.05
                        || (last_stamp >= 0.0 && (stamp - last_stamp < 399.95 || stamp - last_stamp > 400.05)))
                        stamp_errors++;
                    else if (27'(raw_word) !== model.raw_log[conversion % 16384])
                        raw_errors++;
                    if (value != calibration_value(stage, meas, 27'(raw_word), registers[63:0]))
                        reference_errors++;
                    last_stamp = stamp;
                end
                calconv_lines++;
            end else if (line.substr(0, 3) == "cal ") begin
                count = $sscanf(line, "cal %f %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d", stamp,
                                values[0], values[1], values[2], values[3], values[4], values[5], values[6], values[7],
                                values[8], values[9], values[10], values[11], values[12], values[13], values[14], values[15]);
                if (count != 17)
                    cal_value_errors++;
                for (int i = 0; i < 16; i++)
                    if (values[i] != $signed(registers[127 - 8*i -: 8]))
                        cal_value_errors++;
                cal_lines++;
            end else begin
                line_errors++;
            end
        end
        if (file != 0)
            $fclose(file);
        check(code_lines == strobes && line_errors == 0,
              $sformatf("log: one code line for each strobe, with its code (%0d lines, %0d strobes)", code_lines, strobes));
        check(time_errors == 0, "log: each code line carries the time of the rising edge that set dvalid");
        check(cal_lines == 1 && cal_value_errors == 0, "log: one cal line with the sixteen signed codes of the registers");
        check(calconv_lines == 22 && order_errors == 0,
              $sformatf("log: one calconv line for each cal conversion, stage 2 then stage 1, measurements 0 to 10 (%0d lines)",
                        calconv_lines));
        check(calconv_lines > 0 && stamp_errors == 0 && raw_errors == 0,
              "log: each calconv line carries its conversion's raw word and the rising edge that takes it, a cycle apart");
        check(calconv_lines > 0 && reference_errors == 0, "log: each calconv value is the correction of its raw word");

        // At CAL_AVG = 0 each code is one difference against a baseline
        code_errors = 0;
        for (int s = 0; s < 2; s++)
            for (int i = 0; i < 8; i++) begin
                difference = i < 4 ? measured[s][2 + i] - measured[s][1] : measured[s][0] - measured[s][2 + i];
                difference = difference > 127 ? 127 : (difference < -128 ? -128 : difference);
                if (difference != $signed(registers[127 - 64*s - 8*i -: 8]))
                    code_errors++;
            end
        check(order_errors == 0 && code_errors == 0, "log: the calconv values of the measurements give the sixteen codes");

        $display("      hold: %0d and %0d control changes at stages 1 and 2, %0d and %0d within 5 ns of their latch closing",
                 model.changes1, model.changes2, model.hold_errors1, model.hold_errors2);
        check(model.changes1 > 0 && model.changes2 > 0 && model.hold_errors1 == 0 && model.hold_errors2 == 0,
              "ctrl: no cal control changes within 5 ns of the closing edge of its stage's latch");
        finish();
    end

endmodule
