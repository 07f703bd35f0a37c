// =============================================================================
// crisp_count.sv -- CKDIV cycles over a reference window
// =============================================================================

`timescale 1ns / 1ps

module crisp_count (
    input  logic        clk_div,
    input  logic        div_rst_n,
    input  logic        window,
    input  logic        clk_ref,
    input  logic        ref_rst_n,
    output logic        count_valid,
    output logic [11:0] count
);

    logic        window_div;
    logic        window_last;
    logic [11:0] cycles;
    logic        busy;

    crisp_sync window_sync (
        .clk   (clk_div),
        .rst_n (div_rst_n),
        .in    (window),
        .out   (window_div)
    );

    // ------------------------------------------------------------ count
    always_ff @(posedge clk_div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            window_last <= 1'b0;
            cycles      <= '0;
        end else begin
            window_last <= window_div;
            if (window_div && !window_last)
                cycles <= 12'd1;
            else if (window_div && cycles != 12'hfff)
                cycles <= cycles + 12'd1;
        end
    end

    // ------------------------------------------------------------ result to clk_ref
    crisp_handshake #(.WIDTH(12)) result (
        .source_clk   (clk_div),
        .source_rst_n (div_rst_n),
        .send         (window_last && !window_div),
        .source_data  (cycles),
        .busy         (busy),
        .target_clk   (clk_ref),
        .target_rst_n (ref_rst_n),
        .valid        (count_valid),
        .target_data  (count)
    );

endmodule
