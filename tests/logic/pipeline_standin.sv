// -----------------------------------------------------------------------------
// pipeline_standin.sv  behavioural analog chain for the logic testbenches
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module pipeline_standin (
    input  logic        clk,
    input  logic [21:0] ctrl,
    output logic [26:0] raw
);

    // -------------------------------------------------------------------------
    // Levels and timing
    // -------------------------------------------------------------------------
    localparam real        VREF         = 0.6;
    localparam real        LSB          = 2.0 * VREF / 1024.0;
    localparam real        SWING        = 1.1 * VREF;
    localparam logic [7:0] REST_CODE    = 8'b0000_1111;
    localparam int         DEPTH        = 16384;
    localparam real        HALF_PERIOD  = 200.0;
    localparam real        UNKNOWN_LEAD = 2.0;
    localparam real        DECISION     = 10.0;
    localparam real        BRIDGE_DELAY = 3.4;
    localparam real        PHASE_DELAY  = 3.0;
    localparam real        HOLD_WINDOW  = 5.0;
    localparam int         HOLD_REPORTS = 4;

    // -------------------------------------------------------------------------
    // Settings, written by the testbench
    // -------------------------------------------------------------------------
    real    input_voltage;
    real    cap_error1 [8];
    real    cap_error2 [8];
    real    offset1 [6];
    real    offset2 [6];
    real    cell_offset [4][2];
    real    flash_offset [7];
    real    inject_error1;
    real    inject_error2;
    real    noise_lsb;
    integer seed;

    // -------------------------------------------------------------------------
    // Records, indexed by conversion modulo DEPTH
    // -------------------------------------------------------------------------
    real         sampled [DEPTH];
    logic [26:0] raw_log [DEPTH];
    logic [10:0] stage1_ctrl_log [DEPTH];
    logic [10:0] stage2_ctrl_log [DEPTH];
    logic        disturbed1 [DEPTH];
    logic        disturbed2 [DEPTH];
    realtime     sample_time1 [DEPTH];
    realtime     sample_time2 [DEPTH];

    real residue1 [16];
    real residue2 [16];
    real residue_cell [4][16];

    initial begin
        input_voltage = 0.0;
        inject_error1 = 0.0;
        inject_error2 = 0.0;
        noise_lsb     = 0.0;
        seed          = 1;
        raw           = '0;
        clear_errors();
    end

    task automatic clear_errors();
        for (int i = 0; i < 8; i++) begin
            cap_error1[i] = 0.0;
            cap_error2[i] = 0.0;
        end
        for (int i = 0; i < 6; i++) begin
            offset1[i] = 0.0;
            offset2[i] = 0.0;
        end
        for (int c = 0; c < 4; c++) begin
            cell_offset[c][0] = 0.0;
            cell_offset[c][1] = 0.0;
        end
        for (int i = 0; i < 7; i++)
            flash_offset[i] = 0.0;
    endtask

    // -------------------------------------------------------------------------
    // Helpers
    // -------------------------------------------------------------------------
    function automatic real uniform();
        return (($random(seed) & 32'h7fff_ffff) + 1.0) / 2147483649.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    function automatic real clip(input real v);
        if (v > SWING)
            return SWING;
        if (v < -SWING)
            return -SWING;
        return v;
    endfunction

    // Charge of the sub-DAC relative to its rest pattern, units of Vref
    function automatic real dac_steps(input logic [7:0] code, input int stage);
        real sum;
        sum = 0.0;
        for (int i = 0; i < 8; i++)
            sum += (real'(code[i]) - real'(REST_CODE[i])) * (1.0 + (stage == 1 ? cap_error1[i] : cap_error2[i]));
        return sum;
    endfunction

    function automatic logic [1:0] cell_bits(input real v, input int position);
        return {v > VREF / 4.0 + cell_offset[position][1], v > -VREF / 4.0 + cell_offset[position][0]};
    endfunction

    function automatic real cell_residue(input real v, input logic [1:0] bits);
        real d;
        d = real'(bits[1]) + real'(bits[0]) - 1.0;
        return clip(2.0 * v - d * VREF);
    endfunction

    // -------------------------------------------------------------------------
    // Phases and control inputs
    // -------------------------------------------------------------------------
    // Every phase ends PHASE_DELAY after its CLK edge, and each stage takes its
    // sample and latches its comparators then. Odd stages sample in PH1 (CLK
    // high), even stages in PH2. The logic's outputs reach the stages
    // BRIDGE_DELAY after the edge that sets them.
    int          edges;
    logic        phase1;
    logic [21:0] ctrl_in;
    logic [9:0]  latch1, latch2;

    initial edges = 0;

    always @(posedge clk)
        edges = edges + 1;

    always @(clk)
        phase1 <= #(PHASE_DELAY) clk;

    always @(ctrl)
        ctrl_in <= #(BRIDGE_DELAY) ctrl;

    // Forced code and injections pass a latch open in the stage's own sampling
    // phase. CAL (bits 10 and 21) is not latched.
    always @(phase1 or ctrl_in[9:0])
        if (phase1 === 1'b1)
            latch1 = ctrl_in[9:0];

    always @(phase1 or ctrl_in[20:11])
        if (phase1 === 1'b0)
            latch2 = ctrl_in[20:11];

    // -------------------------------------------------------------------------
    // Hold check of the cal controls
    // -------------------------------------------------------------------------
    // A control that changes within HOLD_WINDOW of the closing edge of its
    // stage's latch races the sample. Changes from or to X at power-up and
    // reset are not counted.
    int          changes1, changes2;
    int          hold_errors1, hold_errors2;
    realtime     change1, change2, close1, close2;
    realtime     cal_change1, cal_change2;
    logic [10:0] previous1, previous2;
    logic        previous_phase;

    initial begin
        changes1     = 0;
        changes2     = 0;
        hold_errors1 = 0;
        hold_errors2 = 0;
        change1      = -1.0e9;
        change2      = -1.0e9;
        close1       = -1.0e9;
        close2       = -1.0e9;
        cal_change1  = -1.0e9;
        cal_change2  = -1.0e9;
    end

    task automatic hold_error(input int stage, input realtime change, input realtime close);
        if (stage == 1)
            hold_errors1++;
        else
            hold_errors2++;
        if (hold_errors1 + hold_errors2 <= HOLD_REPORTS)
            $display("      hold: stage-%0d control changed at %0.1f ns, its latch closed at %0.1f ns",
                     stage, change, close);
    endtask

    always @(ctrl_in[10:0]) begin
        if (!$isunknown(previous1) && !$isunknown(ctrl_in[10:0])) begin
            change1 = $realtime;
            changes1++;
            if (change1 - close1 < HOLD_WINDOW)
                hold_error(1, change1, close1);
            if (previous1[10] !== ctrl_in[10])
                cal_change1 = $realtime;
        end
        previous1 = ctrl_in[10:0];
    end

    always @(ctrl_in[21:11]) begin
        if (!$isunknown(previous2) && !$isunknown(ctrl_in[21:11])) begin
            change2 = $realtime;
            changes2++;
            if (change2 - close2 < HOLD_WINDOW)
                hold_error(2, change2, close2);
            if (previous2[10] !== ctrl_in[21])
                cal_change2 = $realtime;
        end
        previous2 = ctrl_in[21:11];
    end

    always @(phase1) begin
        if (previous_phase === 1'b1 && phase1 === 1'b0) begin
            close1 = $realtime;
            if (close1 - change1 < HOLD_WINDOW)
                hold_error(1, change1, close1);
        end
        if (previous_phase === 1'b0 && phase1 === 1'b1) begin
            close2 = $realtime;
            if (close2 - change2 < HOLD_WINDOW)
                hold_error(2, change2, close2);
        end
        previous_phase = phase1;
    end

    // -------------------------------------------------------------------------
    // Unlatched CAL bits against the next stage's sample
    // -------------------------------------------------------------------------
    // A conversion is marked disturbed when its stage's CAL bit changes between
    // HOLD_WINDOW before the stage's own sample and HOLD_WINDOW after the next
    // stage samples its residue. The mark is set once that window has closed.
    always @(posedge phase1) begin : stage1_window
        int n;
        #(HOLD_WINDOW);
        n = edges - 2;
        if (n >= 0)
            disturbed1[n % DEPTH] = cal_change1 >= sample_time1[n % DEPTH] - HOLD_WINDOW;
    end

    always @(negedge phase1) begin : stage2_window
        int n;
        #(HOLD_WINDOW);
        n = edges - 2;
        if (n >= 0)
            disturbed2[n % DEPTH] = cal_change2 >= sample_time2[n % DEPTH] - HOLD_WINDOW;
    end

    // -------------------------------------------------------------------------
    // Stages
    // -------------------------------------------------------------------------
    // A stage's bits are unknown from UNKNOWN_LEAD before the CLK edge that
    // ends its sampling phase until DECISION after its sample, so a register
    // on that edge takes X.

    // Stage 1: samples in PH1 of cycle n
    always @(posedge clk) begin : stage1
        int          n;
        real         v;
        logic [5:0]  bits;
        logic [7:0]  code;

        #(HALF_PERIOD - UNKNOWN_LEAD);
        n = edges - 1;
        raw[5:0] = 'x;
        @(negedge phase1);
        sample_time1[n % DEPTH]    = $realtime;
        stage1_ctrl_log[n % DEPTH] = {ctrl_in[10], latch1};
        if (ctrl_in[10]) begin
            v    = (real'(latch1[8]) - real'(latch1[9])) * VREF / 8.0 * (1.0 + inject_error1);
            v   += noise_lsb * LSB * gaussian();
            bits = $random(seed);
            code = latch1[7:0];
            sampled[n % DEPTH] = 0.0;
        end else begin
            v = input_voltage + noise_lsb * LSB * gaussian();
            sampled[n % DEPTH] = input_voltage;
            for (int k = 0; k < 6; k++)
                bits[k] = v > real'(2*k - 5) * VREF / 8.0 + offset1[k];
            code = {1'b0, bits, 1'b1};
        end
        residue1[n % 16] = clip(4.0 * v - VREF * dac_steps(code, 1));
        raw[5:0] <= #(DECISION) bits;
        raw_log[n % DEPTH] = 'x;
        raw_log[n % DEPTH][5:0] = bits;
    end

    // Stage 2: samples stage 1's residue in PH2 of cycle n
    always @(negedge clk) begin : stage2
        int          n;
        real         v;
        logic [5:0]  bits;
        logic [7:0]  code;

        #(HALF_PERIOD - UNKNOWN_LEAD);
        n = edges - 1;
        if (n >= 0) begin
            raw[11:6] = 'x;
            @(posedge phase1);
            sample_time2[n % DEPTH]    = $realtime;
            stage2_ctrl_log[n % DEPTH] = {ctrl_in[21], latch2};
            if (ctrl_in[21]) begin
                v    = (real'(latch2[8]) - real'(latch2[9])) * VREF / 8.0 * (1.0 + inject_error2);
                bits = $random(seed);
                code = latch2[7:0];
            end else begin
                v = residue1[n % 16];
                for (int k = 0; k < 6; k++)
                    bits[k] = v > real'(2*k - 5) * VREF / 8.0 + offset2[k];
                code = {1'b0, bits, 1'b1};
            end
            v += 4.0 * noise_lsb * LSB * gaussian();
            residue2[n % 16] = clip(4.0 * v - VREF * dac_steps(code, 2));
            raw[11:6] <= #(DECISION) bits;
            raw_log[n % DEPTH][11:6] = bits;
        end
    end

    // Cells 3 and 5 and the flash sample in PH1, cells 4 and 6 in PH2
    always @(posedge clk) begin : cell3
        int n;
        logic [1:0] bits;
        #(HALF_PERIOD - UNKNOWN_LEAD);
        n = edges - 2;
        if (n >= 0) begin
            raw[13:12] = 'x;
            @(negedge phase1);
            bits = cell_bits(residue2[n % 16], 0);
            residue_cell[0][n % 16] = cell_residue(residue2[n % 16], bits);
            raw[13:12] <= #(DECISION) bits;
            raw_log[n % DEPTH][13:12] = bits;
        end
    end

    always @(negedge clk) begin : cell4
        int n;
        logic [1:0] bits;
        #(HALF_PERIOD - UNKNOWN_LEAD);
        n = edges - 2;
        if (n >= 0) begin
            raw[15:14] = 'x;
            @(posedge phase1);
            bits = cell_bits(residue_cell[0][n % 16], 1);
            residue_cell[1][n % 16] = cell_residue(residue_cell[0][n % 16], bits);
            raw[15:14] <= #(DECISION) bits;
            raw_log[n % DEPTH][15:14] = bits;
        end
    end

    always @(posedge clk) begin : cell5
        int n;
        logic [1:0] bits;
        #(HALF_PERIOD - UNKNOWN_LEAD);
        n = edges - 3;
        if (n >= 0) begin
            raw[17:16] = 'x;
            @(negedge phase1);
            bits = cell_bits(residue_cell[1][n % 16], 2);
            residue_cell[2][n % 16] = cell_residue(residue_cell[1][n % 16], bits);
            raw[17:16] <= #(DECISION) bits;
            raw_log[n % DEPTH][17:16] = bits;
        end
    end

    always @(negedge clk) begin : cell6
        int n;
        logic [1:0] bits;
        #(HALF_PERIOD - UNKNOWN_LEAD);
        n = edges - 3;
        if (n >= 0) begin
            raw[19:18] = 'x;
            @(posedge phase1);
            bits = cell_bits(residue_cell[2][n % 16], 3);
            residue_cell[3][n % 16] = cell_residue(residue_cell[2][n % 16], bits);
            raw[19:18] <= #(DECISION) bits;
            raw_log[n % DEPTH][19:18] = bits;
        end
    end

    // Flash thresholds sit half a step above the centred places
    always @(posedge clk) begin : flash
        int n;
        logic [6:0] bits;
        #(HALF_PERIOD - UNKNOWN_LEAD);
        n = edges - 4;
        if (n >= 0) begin
            raw[26:20] = 'x;
            @(negedge phase1);
            for (int k = 0; k < 7; k++)
                bits[k] = residue_cell[3][n % 16] > real'(2*k - 5) * VREF / 8.0 + flash_offset[k];
            raw[26:20] <= #(DECISION) bits;
            raw_log[n % DEPTH][26:20] = bits;
        end
    end

endmodule
