// =============================================================================
// crisp_refloss.sv -- reference-loss detector in the CKDIV domain
// =============================================================================

`timescale 1ns / 1ps

// A token circulates between CKDIV and the reference: CKDIV flips ping, the
// reference domain echoes it back as pong.  When the echo is missing for
// LIMIT CKDIV cycles the reference is taken as lost.
module crisp_refloss #(
    parameter int LIMIT = 32
) (
    input  logic clk_div,
    input  logic div_rst_n,
    input  logic clk_ref,
    input  logic ref_rst_n,
    input  logic acknowledge,
    output logic lost
);

    logic       ping;
    logic       pong;
    logic       pong_div;
    logic       acknowledge_div;
    logic [5:0] silent;

    // ------------------------------------------------------------ echo in clk_ref
    crisp_sync echo (
        .clk   (clk_ref),
        .rst_n (ref_rst_n),
        .in    (ping),
        .out   (pong)
    );

    // ------------------------------------------------------------ watch in clk_div
    crisp_sync pong_sync (
        .clk   (clk_div),
        .rst_n (div_rst_n),
        .in    (pong),
        .out   (pong_div)
    );

    crisp_sync acknowledge_sync (
        .clk   (clk_div),
        .rst_n (div_rst_n),
        .in    (acknowledge),
        .out   (acknowledge_div)
    );

    // Lost is sticky: only the sequencer's acknowledge, which needs the
    // reference running again, clears it.
    always_ff @(posedge clk_div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            ping   <= 1'b0;
            silent <= '0;
            lost   <= 1'b0;
        end else begin
            if (pong_div == ping) begin
                ping   <= !ping;
                silent <= '0;
            end else if (silent != 6'(LIMIT)) begin
                silent <= silent + 6'd1;
            end

            if (acknowledge_div)
                lost <= 1'b0;
            else if (silent == 6'(LIMIT))
                lost <= 1'b1;
        end
    end

endmodule
