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
    // Levels
    // -------------------------------------------------------------------------
    localparam real        VREF      = 0.6;
    localparam real        LSB       = 2.0 * VREF / 1024.0;
    localparam real        SWING     = 1.1 * VREF;
    localparam logic [7:0] REST_CODE = 8'b0000_1111;
    localparam int         DEPTH     = 16384;
    localparam real        DECISION  = 10.0;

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
    // Stage timing
    // -------------------------------------------------------------------------
    // Each stage latches 198 ns after the edge that opens its sampling phase.
    // Its bits are unknown for DECISION ns after that, so a register on the
    // clock edge next to the latch event takes X.
    int edges;

    always @(posedge clk)
        edges = edges + 1;

    initial edges = 0;

    // Stage 1: samples in PH1 of cycle n, latches at t_n + 198
    always @(posedge clk) begin : stage1
        int          n;
        real         v;
        logic [5:0]  bits;
        logic [7:0]  code;

        #198;
        n = edges - 1;
        stage1_ctrl_log[n % DEPTH] = ctrl[10:0];
        if (ctrl[10]) begin
            v    = (real'(ctrl[8]) - real'(ctrl[9])) * VREF / 8.0 * (1.0 + inject_error1);
            v   += noise_lsb * LSB * gaussian();
            bits = $random(seed);
            code = ctrl[7:0];
            sampled[n % DEPTH] = 0.0;
        end else begin
            v = input_voltage + noise_lsb * LSB * gaussian();
            sampled[n % DEPTH] = input_voltage;
            for (int k = 0; k < 6; k++)
                bits[k] = v > real'(2*k - 5) * VREF / 8.0 + offset1[k];
            code = {1'b0, bits, 1'b1};
        end
        residue1[n % 16] = clip(4.0 * v - VREF * dac_steps(code, 1));
        raw[5:0] = 'x;
        raw[5:0] <= #(DECISION) bits;
        raw_log[n % DEPTH] = 'x;
        raw_log[n % DEPTH][5:0] = bits;
    end

    // Stage 2: samples in PH2 of cycle n, latches at t_n + 398
    always @(negedge clk) begin : stage2
        int          n;
        real         v;
        logic [5:0]  bits;
        logic [7:0]  code;

        #198;
        n = edges - 1;
        if (n >= 0) begin
            stage2_ctrl_log[n % DEPTH] = ctrl[21:11];
            if (ctrl[21]) begin
                v    = (real'(ctrl[19]) - real'(ctrl[20])) * VREF / 8.0 * (1.0 + inject_error2);
                bits = $random(seed);
                code = ctrl[18:11];
            end else begin
                v = residue1[n % 16];
                for (int k = 0; k < 6; k++)
                    bits[k] = v > real'(2*k - 5) * VREF / 8.0 + offset2[k];
                code = {1'b0, bits, 1'b1};
            end
            v += 4.0 * noise_lsb * LSB * gaussian();
            residue2[n % 16] = clip(4.0 * v - VREF * dac_steps(code, 2));
            raw[11:6] = 'x;
            raw[11:6] <= #(DECISION) bits;
            raw_log[n % DEPTH][11:6] = bits;
        end
    end

    // Cells 3 and 5 latch on the rising-edge phase, cells 4 and 6 on the falling one
    always @(posedge clk) begin : cell3
        int n;
        logic [1:0] bits;
        #198;
        n = edges - 2;
        if (n >= 0) begin
            bits = cell_bits(residue2[n % 16], 0);
            residue_cell[0][n % 16] = cell_residue(residue2[n % 16], bits);
            raw[13:12] = 'x;
            raw[13:12] <= #(DECISION) bits;
            raw_log[n % DEPTH][13:12] = bits;
        end
    end

    always @(negedge clk) begin : cell4
        int n;
        logic [1:0] bits;
        #198;
        n = edges - 2;
        if (n >= 0) begin
            bits = cell_bits(residue_cell[0][n % 16], 1);
            residue_cell[1][n % 16] = cell_residue(residue_cell[0][n % 16], bits);
            raw[15:14] = 'x;
            raw[15:14] <= #(DECISION) bits;
            raw_log[n % DEPTH][15:14] = bits;
        end
    end

    always @(posedge clk) begin : cell5
        int n;
        logic [1:0] bits;
        #198;
        n = edges - 3;
        if (n >= 0) begin
            bits = cell_bits(residue_cell[1][n % 16], 2);
            residue_cell[2][n % 16] = cell_residue(residue_cell[1][n % 16], bits);
            raw[17:16] = 'x;
            raw[17:16] <= #(DECISION) bits;
            raw_log[n % DEPTH][17:16] = bits;
        end
    end

    always @(negedge clk) begin : cell6
        int n;
        logic [1:0] bits;
        #198;
        n = edges - 3;
        if (n >= 0) begin
            bits = cell_bits(residue_cell[2][n % 16], 3);
            residue_cell[3][n % 16] = cell_residue(residue_cell[2][n % 16], bits);
            raw[19:18] = 'x;
            raw[19:18] <= #(DECISION) bits;
            raw_log[n % DEPTH][19:18] = bits;
        end
    end

    // Flash thresholds sit half a step above the centred places
    always @(posedge clk) begin : flash
        int n;
        logic [6:0] bits;
        #198;
        n = edges - 4;
        if (n >= 0) begin
            for (int k = 0; k < 7; k++)
                bits[k] = residue_cell[3][n % 16] > real'(2*k - 5) * VREF / 8.0 + flash_offset[k];
            raw[26:20] = 'x;
            raw[26:20] <= #(DECISION) bits;
            raw_log[n % DEPTH][26:20] = bits;
        end
    end

endmodule
