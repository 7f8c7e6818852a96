// -----------------------------------------------------------------------------
// waspcal_cosim.sv  logic wrapper for ngspice d_cosim runs
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module waspcal_cosim #(
    parameter LOG_FILE = "logic.log"
) (
    input  logic [161:0] din,
    output logic [35:0]  dout_vec
);

    // -------------------------------------------------------------------------
    // Input levels
    // -------------------------------------------------------------------------
    // An adc_bridge reports an unknown level while its input crosses between
    // thresholds. Each bit keeps its last known level, so that a clock edge
    // through X counts once and no X reaches the registers.
    logic [161:0] held;

    always @(din) begin
        for (int i = 0; i < 162; i++)
            if (din[i] === 1'b0 || din[i] === 1'b1)
                held[i] = din[i];
    end

    // -------------------------------------------------------------------------
    // Logic
    // -------------------------------------------------------------------------
    logic [9:0]  dout;
    logic        dvalid, cal_busy, scan_out, scan_valid;
    logic [21:0] ctrl;

    waspcal_digital core (
        .clk        (held[161]),
        .rst_n      (held[160]),
        .cal        (held[159]),
        .cal_avg    (held[158:155]),
        .trim       (held[154:27]),
        .raw        (held[26:0]),
        .dout       (dout),
        .dvalid     (dvalid),
        .cal_busy   (cal_busy),
        .scan_out   (scan_out),
        .scan_valid (scan_valid),
        .ctrl       (ctrl)
    );

    assign dout_vec = {dout, dvalid, cal_busy, scan_out, scan_valid, ctrl};

    // -------------------------------------------------------------------------
    // Log for the benches
    // -------------------------------------------------------------------------
    string   log_name;
    integer  log_file;
    realtime edge_time;
    string   line;

    initial begin
        log_name = LOG_FILE;
        if (!$value$plusargs("logic_log=%s", log_name))
            void'($value$plusargs("logic_log+%s", log_name));
        log_file = $fopen(log_name, "w");
        if (log_file == 0)
            $display("waspcal_cosim: cannot open %s", log_name);
        edge_time = 0.0;
    end

    // A code is written at the falling edge, stamped with the rising edge
    // that set dvalid, because outputs are not settled at the rising edge.
    // The aligned raw bits still hold the logged conversion at the rising
    // edge that sets dvalid, because the core updates them after this read.
    // A calibration conversion is logged the same way, from the rising edge
    // at which the accumulator takes its value. Measurement 10 is the guard,
    // whose value is discarded.
    logic [26:0]        raw_at_edge;
    logic               stage1_at_edge, stage2_at_edge;
    logic [3:0]         meas_at_edge;
    logic signed [15:0] value_at_edge;

    always @(posedge held[161]) begin
        edge_time      = $realtime;
        raw_at_edge    = {core.align_flash, core.align_cell6, core.align_cell5, core.align_cell4,
                          core.align_cell3, core.align_stage2, core.align_stage1};
        stage1_at_edge = core.out_kind == core.KIND_CAL1;
        stage2_at_edge = core.out_kind == core.KIND_CAL2;
        meas_at_edge   = core.out_meas;
        value_at_edge  = core.value;
    end

    always @(negedge held[161]) begin
        if (dvalid === 1'b1 && log_file != 0) begin
            $fdisplay(log_file, "code %0.1f %0d %0d", edge_time, dout, raw_at_edge);
            $fflush(log_file);
        end
        if ((stage1_at_edge === 1'b1 || stage2_at_edge === 1'b1) && held[160] === 1'b1 && log_file != 0) begin
            $fdisplay(log_file, "calconv %0.1f %0d %0d %0d %0d", edge_time, stage1_at_edge ? 1 : 2,
                      meas_at_edge, raw_at_edge, value_at_edge);
            $fflush(log_file);
        end
    end

    // The codes were written one cycle before cal_busy falls.
    always @(negedge cal_busy) begin
        if (held[160] === 1'b1 && log_file != 0) begin
            line = $sformatf("cal %0.1f", $realtime);
            for (int i = 0; i < 16; i++)
                line = {line, $sformatf(" %0d", $signed(core.cal_codes[127 - 8*i -: 8]))};
            $fdisplay(log_file, "%s", line);
            $fflush(log_file);
        end
    end

endmodule

// -----------------------------------------------------------------------------
// Top level seen by d_cosim
// -----------------------------------------------------------------------------
// The Icarus shim of ngspice keeps each port in one 32-bit word and drops
// the bits above it, so the two vectors are passed as words of 32 bits at
// most. The ports are in order, most significant first, and the node list of
// a d_cosim instance is the same as for din[161:0] and dout_vec[35:0].
module waspcal_cosim_ngspice (
    input  logic [1:0]  din_161_160,
    input  logic [31:0] din_159_128,
    input  logic [31:0] din_127_96,
    input  logic [31:0] din_95_64,
    input  logic [31:0] din_63_32,
    input  logic [31:0] din_31_0,
    output logic [3:0]  dout_35_32,
    output logic [31:0] dout_31_0
);

    waspcal_cosim wrapper (
        .din      ({din_161_160, din_159_128, din_127_96, din_95_64, din_63_32, din_31_0}),
        .dout_vec ({dout_35_32, dout_31_0})
    );

endmodule
