// -----------------------------------------------------------------------------
// waspcal_digital.sv  code alignment, correction and calibration sequencer
// -----------------------------------------------------------------------------
`timescale 1ns/1ps
`default_nettype none

module waspcal_digital (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         cal,
    input  logic [3:0]   cal_avg,
    input  logic [127:0] trim,
    input  logic [26:0]  raw,
    output logic [9:0]   dout,
    output logic         dvalid,
    output logic         cal_busy,
    output logic         scan_out,
    output logic         scan_valid,
    output logic [21:0]  ctrl
);

    // -------------------------------------------------------------------------
    // Constants and types
    // -------------------------------------------------------------------------
    localparam logic [7:0]  REST_CODE  = 8'b0000_1111;
    localparam logic [10:0] IDLE_CTRL  = {3'b000, REST_CODE};
    localparam logic [3:0]  LAST_MEAS  = 4'd9;
    localparam logic [3:0]  GUARD_MEAS = 4'd10;

    typedef enum logic [1:0] {
        IDLE = 2'd0,
        CAL2 = 2'd1,
        CAL1 = 2'd2
    } phase_t;

    typedef enum logic [1:0] {
        KIND_NONE   = 2'd0,
        KIND_NORMAL = 2'd1,
        KIND_CAL2   = 2'd2,
        KIND_CAL1   = 2'd3
    } kind_t;

    typedef struct packed {
        kind_t      kind;
        logic [3:0] meas;
        logic       first;
        logic       last;
    } tag_t;

    // -------------------------------------------------------------------------
    // Helpers
    // -------------------------------------------------------------------------

    // Measurement order: 0 is B+, 1 is B-, 2 + i is M_i, 10 is the guard
    function automatic logic [7:0] forced_code(input logic [3:0] meas);
        logic [7:0] code;
        code = REST_CODE;
        if (meas >= 4'd2 && meas <= 4'd5)
            code[meas - 4'd2] = 1'b0;
        else if (meas >= 4'd6 && meas <= LAST_MEAS)
            code[meas - 4'd2] = 1'b1;
        return code;
    endfunction

    function automatic logic inject_plus(input logic [3:0] meas);
        return meas == 4'd0 || (meas >= 4'd6 && meas <= LAST_MEAS);
    endfunction

    function automatic logic inject_minus(input logic [3:0] meas);
        return meas == 4'd1 || (meas >= 4'd2 && meas <= 4'd5);
    endfunction

    // CAL, minus injection, plus injection, forced code
    function automatic logic [10:0] stage_control(input logic active, input logic [3:0] meas);
        if (active)
            return {1'b1, inject_minus(meas), inject_plus(meas), forced_code(meas)};
        return IDLE_CTRL;
    endfunction

    function automatic logic signed [4:0] popcount8(input logic [7:0] bits);
        logic signed [4:0] count;
        count = '0;
        for (int i = 0; i < 8; i++)
            count = count + {4'd0, bits[i]};
        return count;
    endfunction

    // Error terms of Equation 16 in "A 16 Bit 125 MS/s Pipelined Analog-to-Digital
    // Converter with a Digital Foreground Calibration Based on Capacitor Reuse":
    // -err(i) for i = 0..3 with D(i) = 0, +err(i) for i = 4..7 with D(i) = 1
    function automatic logic signed [15:0] error_sum(input logic [7:0] code, input logic [63:0] errors);
        logic signed [15:0] sum;
        logic signed [7:0]  error;
        sum = '0;
        for (int i = 0; i < 8; i++) begin
            error = errors[63 - 8*i -: 8];
            if (i < 4 && !code[i])
                sum = sum - 16'(error);
            if (i >= 4 && code[i])
                sum = sum + 16'(error);
        end
        return sum;
    endfunction

    // 1.5-bit cell: 00 -1, 01 and 10 0, 11 +1
    function automatic logic signed [15:0] cell_value(input logic [1:0] bits);
        case (bits)
            2'b00:   return -16'sd1;
            2'b11:   return  16'sd1;
            default: return  16'sd0;
        endcase
    endfunction

    // -------------------------------------------------------------------------
    // Raw bit capture and alignment
    // -------------------------------------------------------------------------
    // Odd stages are taken on the rising edge and even stages on the falling
    // edge, each about 200 ns after its latch event. Every field of conversion
    // n lands in the aligned set on the rising edge 1600 ns after its start.
    logic [5:0] stage1_p1, stage1_p2, stage1_p3;
    logic [1:0] cell3_p1, cell3_p2;
    logic [1:0] cell5_p1;
    logic [5:0] stage2_n1, stage2_q1, stage2_q2;
    logic [1:0] cell4_n1, cell4_q1;
    logic [1:0] cell6_n1;

    logic [5:0] align_stage1, align_stage2;
    logic [1:0] align_cell3, align_cell4, align_cell5, align_cell6;
    logic [6:0] align_flash;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage2_n1 <= '0;
            cell4_n1  <= '0;
            cell6_n1  <= '0;
        end else begin
            stage2_n1 <= raw[11:6];
            cell4_n1  <= raw[15:14];
            cell6_n1  <= raw[19:18];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage1_p1    <= '0;
            stage1_p2    <= '0;
            stage1_p3    <= '0;
            cell3_p1     <= '0;
            cell3_p2     <= '0;
            cell5_p1     <= '0;
            stage2_q1    <= '0;
            stage2_q2    <= '0;
            cell4_q1     <= '0;
            align_stage1 <= '0;
            align_stage2 <= '0;
            align_cell3  <= '0;
            align_cell4  <= '0;
            align_cell5  <= '0;
            align_cell6  <= '0;
            align_flash  <= '0;
        end else begin
            stage1_p1    <= raw[5:0];
            stage1_p2    <= stage1_p1;
            stage1_p3    <= stage1_p2;
            cell3_p1     <= raw[13:12];
            cell3_p2     <= cell3_p1;
            cell5_p1     <= raw[17:16];
            stage2_q1    <= stage2_n1;
            stage2_q2    <= stage2_q1;
            cell4_q1     <= cell4_n1;
            align_stage1 <= stage1_p3;
            align_stage2 <= stage2_q2;
            align_cell3  <= cell3_p2;
            align_cell4  <= cell4_q1;
            align_cell5  <= cell5_p1;
            align_cell6  <= cell6_n1;
            align_flash  <= raw[26:20];
        end
    end

    // -------------------------------------------------------------------------
    // Calibration start
    // -------------------------------------------------------------------------
    logic [1:0] cal_sync;
    logic       cal_seen;
    logic       cal_rise;
    logic       scan_busy;
    logic       start;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_sync <= '0;
            cal_seen <= 1'b0;
        end else begin
            cal_sync <= {cal_sync[0], cal};
            cal_seen <= cal_sync[1];
        end
    end

    assign cal_rise = cal_sync[1] && !cal_seen;

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------
    // The state after a rising edge describes the conversion started there.
    // Each stage's sequence ends with one guard conversion, so that its CAL
    // bit, which the stage does not latch, falls while the next stage samples
    // a result that is discarded.
    phase_t      phase_q, phase_d;
    logic [3:0]  meas_q, meas_d;
    logic [14:0] count_q, count_d;
    logic [3:0]  average_q, average_d;
    logic [14:0] last_count;
    logic [10:0] stage1_ctrl_q, stage2_ctrl_q;

    assign last_count = 15'((16'd1 << average_q) - 16'd1);

    always_comb begin
        phase_d   = phase_q;
        meas_d    = meas_q;
        count_d   = count_q;
        average_d = average_q;

        case (phase_q)
            IDLE: begin
                if (start) begin
                    phase_d   = CAL2;
                    meas_d    = '0;
                    count_d   = '0;
                    average_d = cal_avg;
                end
            end

            default: begin
                if (meas_q == GUARD_MEAS) begin
                    meas_d  = '0;
                    count_d = '0;
                    if (phase_q == CAL2)
                        phase_d = CAL1;
                    else
                        phase_d = IDLE;
                end else if (count_q == last_count) begin
                    meas_d  = meas_q + 4'd1;
                    count_d = '0;
                end else begin
                    count_d = count_q + 15'd1;
                end
            end
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase_q       <= IDLE;
            meas_q        <= '0;
            count_q       <= '0;
            average_q     <= '0;
            stage1_ctrl_q <= IDLE_CTRL;
        end else begin
            phase_q       <= phase_d;
            meas_q        <= meas_d;
            count_q       <= count_d;
            average_q     <= average_d;
            stage1_ctrl_q <= stage_control(phase_d == CAL1, meas_d);
        end
    end

    // Stage 2's control latch is open while CLK is low and closes as stage 2
    // samples, about 3 ns after the rising edge. Its controls are issued on
    // the falling edge, half a cycle clear of that closing edge, as stage 1's
    // are on the rising edge.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            stage2_ctrl_q <= IDLE_CTRL;
        else
            stage2_ctrl_q <= stage_control(phase_q == CAL2, meas_q);
    end

    assign ctrl = {stage2_ctrl_q, stage1_ctrl_q};

    // -------------------------------------------------------------------------
    // Conversion tags
    // -------------------------------------------------------------------------
    tag_t issue_tag;
    tag_t tag_1, tag_2, tag_3, out_tag;

    always_comb begin
        case (phase_q)
            CAL2:    issue_tag.kind = KIND_CAL2;
            CAL1:    issue_tag.kind = KIND_CAL1;
            default: issue_tag.kind = KIND_NORMAL;
        endcase
        issue_tag.meas  = meas_q;
        issue_tag.first = count_q == '0;
        issue_tag.last  = count_q == last_count;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tag_1   <= '0;
            tag_2   <= '0;
            tag_3   <= '0;
            out_tag <= '0;
        end else begin
            tag_1   <= issue_tag;
            tag_2   <= tag_1;
            tag_3   <= tag_2;
            out_tag <= tag_3;
        end
    end

    // -------------------------------------------------------------------------
    // Correction, units of 1/8 LSB
    // -------------------------------------------------------------------------
    logic [127:0]       cal_codes;
    logic [7:0]         stage1_code, stage2_code;
    logic [63:0]        stage1_trim, stage2_trim, stage2_measured;
    kind_t              out_kind;
    logic [3:0]         out_meas;
    logic signed [15:0] value;

    assign stage1_code     = {1'b0, align_stage1, 1'b1};
    assign stage2_code     = {1'b0, align_stage2, 1'b1};
    assign stage1_trim     = trim[127:64];
    assign stage2_trim     = trim[63:0];
    assign stage2_measured = cal_codes[63:0];
    assign out_kind        = out_tag.kind;
    assign out_meas        = out_tag.meas;

    // With the flash thresholds half a step up, the -3 puts value in the middle
    // of the flash step that was decided.
    always_comb begin
        value = 16'sd4096
              + 16'sd128 * cell_value(align_cell3)
              + 16'sd64  * cell_value(align_cell4)
              + 16'sd32  * cell_value(align_cell5)
              + 16'sd16  * cell_value(align_cell6)
              + 16'sd4   * (16'(popcount8({1'b0, align_flash})) - 16'sd3);

        case (out_kind)
            KIND_CAL2: begin
                value = value + 16'sd256 * (16'(popcount8(forced_code(out_meas))) - 16'sd4);
            end

            KIND_CAL1: begin
                value = value + 16'sd1024 * (16'(popcount8(forced_code(out_meas))) - 16'sd4)
                              + 16'sd256  * (16'(popcount8(stage2_code)) - 16'sd4)
                              + error_sum(stage2_code, stage2_measured);
            end

            default: begin
                value = value + 16'sd1024 * (16'(popcount8(stage1_code)) - 16'sd4)
                              + 16'sd256  * (16'(popcount8(stage2_code)) - 16'sd4)
                              + error_sum(stage1_code, stage1_trim)
                              + error_sum(stage2_code, stage2_trim);
            end
        endcase
    end

    // -------------------------------------------------------------------------
    // Output code
    // -------------------------------------------------------------------------
    logic       cal_done;
    logic       busy_d;
    logic [9:0] value_code;
    logic [9:0] code_d;

    // The flash resolves half an LSB, and its step edges fall a quarter LSB
    // either side of every ideal code transition. No offset on value can move
    // a transition onto its ideal place, and truncation leaves each one
    // exactly 0.25 LSB low.
    assign value_code = value[12:3];

    always_comb begin
        if (value < 16'sd0)
            code_d = 10'd0;
        else if (value > 16'sd8191)
            code_d = 10'd1023;
        else
            code_d = value_code;
    end

    always_comb begin
        busy_d = cal_busy;
        if (start)
            busy_d = 1'b1;
        else if (cal_done)
            busy_d = 1'b0;
    end

    assign start = cal_rise && phase_q == IDLE && !cal_busy && !scan_busy;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dout     <= '0;
            dvalid   <= 1'b0;
            cal_busy <= 1'b0;
        end else begin
            if (out_tag.kind == KIND_NORMAL)
                dout <= code_d;
            dvalid   <= out_tag.kind == KIND_NORMAL && !busy_d;
            cal_busy <= busy_d;
        end
    end

    // -------------------------------------------------------------------------
    // Measurement accumulation and error codes
    // -------------------------------------------------------------------------
    logic signed [31:0] accumulator, base_plus, base_minus;
    logic signed [31:0] total;
    logic signed [31:0] difference, rounded;
    logic signed [7:0]  rounded_low;
    logic signed [7:0]  new_code;
    logic               measuring;
    logic [3:0]         capacitor;

    assign measuring = (out_kind == KIND_CAL1 || out_kind == KIND_CAL2) && out_meas != GUARD_MEAS;
    assign total     = (out_tag.first ? 32'sd0 : accumulator) + 32'(value);
    assign capacitor = out_tag.meas - 4'd2;
    assign rounded_low = rounded[7:0];

    // Round half up, then clamp to the signed 8-bit code range
    always_comb begin
        if (capacitor < 4'd4)
            difference = total - base_minus;
        else
            difference = base_plus - total;

        if (average_q == '0)
            rounded = difference;
        else
            rounded = (difference + (32'sd1 <<< (average_q - 4'd1))) >>> average_q;

        if (rounded > 32'sd127)
            new_code = 8'sd127;
        else if (rounded < -32'sd128)
            new_code = -8'sd128;
        else
            new_code = rounded_low;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator <= '0;
            base_plus   <= '0;
            base_minus  <= '0;
            cal_codes   <= '0;
            cal_done    <= 1'b0;
        end else begin
            cal_done <= out_kind == KIND_CAL1 && out_meas == GUARD_MEAS;
            if (measuring) begin
                accumulator <= total;
                if (out_tag.last) begin
                    if (out_meas == 4'd0)
                        base_plus <= total;
                    else if (out_meas == 4'd1)
                        base_minus <= total;
                    else begin
                        for (int i = 0; i < 8; i++) begin
                            if (capacitor[2:0] == i[2:0]) begin
                                if (out_kind == KIND_CAL1)
                                    cal_codes[127 - 8*i -: 8] <= new_code;
                                else
                                    cal_codes[63 - 8*i -: 8] <= new_code;
                            end
                        end
                    end
                end
            end
        end
    end

    // -------------------------------------------------------------------------
    // Scan frame
    // -------------------------------------------------------------------------
    waspcal_scan scan (
        .clk        (clk),
        .rst_n      (rst_n),
        .load       (cal_done),
        .codes      (cal_codes),
        .busy       (scan_busy),
        .scan_out   (scan_out),
        .scan_valid (scan_valid)
    );

endmodule

`default_nettype wire
