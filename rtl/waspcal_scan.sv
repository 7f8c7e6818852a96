// -----------------------------------------------------------------------------
// waspcal_scan.sv  serial error-code frame with CRC-8
// -----------------------------------------------------------------------------
`timescale 1ns/1ps
`default_nettype none

module waspcal_scan (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         load,
    input  logic [127:0] codes,
    output logic         busy,
    output logic         scan_out,
    output logic         scan_valid
);

    localparam logic [7:0] CRC_POLY   = 8'h07;
    localparam logic [7:0] CRC_SEED   = 8'hFF;
    localparam logic [7:0] CODE_BITS  = 8'd128;
    localparam logic [7:0] FRAME_BITS = 8'd136;

    function automatic logic [7:0] crc_step(input logic [7:0] crc, input logic bit_in);
        return {crc[6:0], 1'b0} ^ ((crc[7] ^ bit_in) ? CRC_POLY : 8'h00);
    endfunction

    // index counts the bits already sent
    logic [7:0] index;
    logic [7:0] crc;
    logic [6:0] code_select;
    logic [2:0] crc_select;
    logic       code_bit;

    // Codes go out from bit 127 down, then the CRC from bit 7 down
    assign code_select = 7'd127 - index[6:0];
    assign crc_select  = ~index[2:0];
    assign code_bit    = codes[code_select];
    assign busy        = scan_valid;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            index      <= '0;
            crc        <= CRC_SEED;
            scan_out   <= 1'b0;
            scan_valid <= 1'b0;
        end else if (load) begin
            index      <= 8'd1;
            crc        <= crc_step(CRC_SEED, codes[127]);
            scan_out   <= codes[127];
            scan_valid <= 1'b1;
        end else if (scan_valid) begin
            if (index < CODE_BITS) begin
                crc      <= crc_step(crc, code_bit);
                scan_out <= code_bit;
                index    <= index + 8'd1;
            end else if (index < FRAME_BITS) begin
                scan_out <= crc[crc_select];
                index    <= index + 8'd1;
            end else begin
                scan_out   <= 1'b0;
                scan_valid <= 1'b0;
                index      <= '0;
            end
        end
    end

endmodule

`default_nettype wire
