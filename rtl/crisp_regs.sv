// =============================================================================
// crisp_regs.sv -- host registers on an APB-style bus
// =============================================================================

`timescale 1ns / 1ps

module crisp_regs (
    input  logic        pclk,
    input  logic        prst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic [4:0]  ratio,
    output logic        ratio_toggle,
    output logic [4:0]  kp,
    output logic [5:0]  ki_pll,
    output logic [5:0]  ki_inject,
    output logic [1:0]  final_gear,
    output logic [7:0]  freq_gain,
    output logic        manual,
    output logic        manual_inject,
    output logic [4:0]  manual_band,
    output logic [9:0]  manual_fine,
    output logic [6:0]  manual_code,
    output logic [17:0] pclk_khz,

    input  logic [7:0]  status,
    input  logic [21:0] codes
);

    // ------------------------------------------------------------ map
    localparam logic [4:0] RATIO    = 5'h00;
    localparam logic [4:0] LOOP     = 5'h04;
    localparam logic [4:0] MANUAL   = 5'h08;
    localparam logic [4:0] PCLK_KHZ = 5'h0c;
    localparam logic [4:0] STATUS   = 5'h10;
    localparam logic [4:0] CODES    = 5'h14;

    logic write;
    logic ratio_legal;
    logic ratio_error;

    assign write       = psel && penable && pwrite;
    assign ratio_legal = pwdata[31:5] == '0 && pwdata[4:0] >= 5'd8 && pwdata[4:0] <= 5'd16;
    assign pready      = 1'b1;
    assign pslverr     = write && paddr == RATIO && !ratio_legal;

    // ------------------------------------------------------------ writes
    // A ratio outside 8..16 is refused and leaves a sticky error, cleared
    // by writing one to its status bit.
    always_ff @(posedge pclk or negedge prst_n) begin
        if (!prst_n) begin
            ratio         <= 5'd16;
            ratio_toggle  <= 1'b0;
            ratio_error   <= 1'b0;
            kp            <= 5'd16;
            ki_pll        <= 6'd16;
            ki_inject     <= 6'd2;
            final_gear    <= 2'd2;
            freq_gain     <= 8'd45;
            manual        <= 1'b0;
            manual_inject <= 1'b0;
            manual_band   <= 5'd16;
            manual_fine   <= 10'd512;
            manual_code   <= 7'd64;
            pclk_khz      <= 18'd200_000;
        end else if (write) begin
            case (paddr)
                RATIO:
                    if (ratio_legal) begin
                        ratio        <= pwdata[4:0];
                        ratio_toggle <= !ratio_toggle;
                    end else begin
                        ratio_error <= 1'b1;
                    end
                LOOP: begin
                    kp         <= pwdata[4:0];
                    ki_pll     <= pwdata[10:5];
                    ki_inject  <= pwdata[16:11];
                    final_gear <= pwdata[18:17];
                    freq_gain  <= pwdata[26:19];
                end
                MANUAL: begin
                    manual_band   <= pwdata[4:0];
                    manual_fine   <= pwdata[14:5];
                    manual_code   <= pwdata[21:15];
                    manual_inject <= pwdata[22];
                    manual        <= pwdata[31];
                end
                PCLK_KHZ:
                    pclk_khz <= pwdata[17:0];
                STATUS:
                    if (pwdata[7]) ratio_error <= 1'b0;
                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------ reads
    always_comb begin
        prdata = '0;
        if (psel && !pwrite) begin
            case (paddr)
                RATIO:    prdata = {27'd0, ratio};
                LOOP:     prdata = {5'd0, freq_gain, final_gear, ki_inject, ki_pll, kp};
                MANUAL:   prdata = {manual, 8'd0, manual_inject, manual_code, manual_fine, manual_band};
                PCLK_KHZ: prdata = {14'd0, pclk_khz};
                STATUS:   prdata = {23'd0, status[7], ratio_error, status[6:0]};
                CODES:    prdata = {10'd0, codes};
                default:  prdata = '0;
            endcase
        end
    end

endmodule
