// =============================================================================
// crisp_refmon.sv -- reference frequency monitor counted in pclk
// =============================================================================

`timescale 1ns / 1ps

module crisp_refmon #(
    parameter int LOW_KHZ  = 398_000,
    parameter int HIGH_KHZ = 802_000
) (
    input  logic        pclk,
    input  logic        prst_n,
    input  logic        window,
    input  logic [4:0]  ratio,
    input  logic [17:0] pclk_khz,
    input  logic        clk_ref,
    input  logic        ref_rst_n,
    output logic        result_valid,
    output logic        too_low,
    output logic        too_high
);

    logic        window_pclk;
    logic        window_last;
    logic [11:0] cycles;
    logic [1:0]  pending;
    logic [31:0] scaled_clock;
    logic [31:0] low_bound;
    logic [31:0] high_bound;
    logic        low;
    logic        high;
    logic        busy;

    crisp_sync window_sync (
        .clk   (pclk),
        .rst_n (prst_n),
        .in    (window),
        .out   (window_pclk)
    );

    // ------------------------------------------------------------ count
    always_ff @(posedge pclk or negedge prst_n) begin
        if (!prst_n) begin
            window_last <= 1'b0;
            cycles      <= '0;
        end else begin
            window_last <= window_pclk;
            if (window_pclk && !window_last)
                cycles <= 12'd1;
            else if (window_pclk && cycles != 12'hfff)
                cycles <= cycles + 12'd1;
        end
    end

    // ------------------------------------------------------------ range check
    // N * f_ref = N * 128 * f_pclk / cycles, compared without a divider.  The
    // bounds sit 2 MHz outside 400 and 800 MHz, beyond the one-count error at
    // a 200 MHz pclk and both clocks' 100 ppm tolerances.
    always_ff @(posedge pclk or negedge prst_n) begin
        if (!prst_n) begin
            pending      <= '0;
            scaled_clock <= '0;
            low_bound    <= '0;
            high_bound   <= '0;
            low          <= 1'b0;
            high         <= 1'b0;
        end else begin
            pending <= {pending[0], window_last && !window_pclk};
            if (window_last && !window_pclk) begin
                scaled_clock <= {ratio, 7'd0} * pclk_khz;
                low_bound    <= 32'(LOW_KHZ) * cycles;
                high_bound   <= 32'(HIGH_KHZ) * cycles;
            end
            if (pending[0]) begin
                low  <= scaled_clock < low_bound;
                high <= scaled_clock > high_bound;
            end
        end
    end

    // ------------------------------------------------------------ result to clk_ref
    crisp_handshake #(.WIDTH(2)) result (
        .source_clk   (pclk),
        .source_rst_n (prst_n),
        .send         (pending[1]),
        .source_data  ({low, high}),
        .busy         (busy),
        .target_clk   (clk_ref),
        .target_rst_n (ref_rst_n),
        .valid        (result_valid),
        .target_data  ({too_low, too_high})
    );

endmodule
