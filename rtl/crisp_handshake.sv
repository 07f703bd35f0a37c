// =============================================================================
// crisp_handshake.sv -- request and acknowledge crossing for codes
// =============================================================================

`timescale 1ns / 1ps

module crisp_handshake #(
    parameter int               WIDTH       = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             source_clk,
    input  logic             source_rst_n,
    input  logic             send,
    input  logic [WIDTH-1:0] source_data,
    output logic             busy,

    input  logic             target_clk,
    input  logic             target_rst_n,
    output logic             valid,
    output logic [WIDTH-1:0] target_data
);

    logic             request;
    logic             acknowledge;
    logic             request_seen;
    logic             acknowledge_seen;
    logic [WIDTH-1:0] held;

    // ------------------------------------------------------------ source side
    // The word is held from the request until the acknowledge has returned
    // low, so the target never samples it while it changes.
    crisp_sync acknowledge_sync (
        .clk   (source_clk),
        .rst_n (source_rst_n),
        .in    (acknowledge),
        .out   (acknowledge_seen)
    );

    assign busy = request || acknowledge_seen;

    always_ff @(posedge source_clk or negedge source_rst_n) begin
        if (!source_rst_n) begin
            request <= 1'b0;
            held    <= RESET_VALUE;
        end else if (!busy && send) begin
            request <= 1'b1;
            held    <= source_data;
        end else if (acknowledge_seen) begin
            request <= 1'b0;
        end
    end

    // ------------------------------------------------------------ target side
    crisp_sync request_sync (
        .clk   (target_clk),
        .rst_n (target_rst_n),
        .in    (request),
        .out   (request_seen)
    );

    always_ff @(posedge target_clk or negedge target_rst_n) begin
        if (!target_rst_n) begin
            acknowledge <= 1'b0;
            valid       <= 1'b0;
            target_data <= RESET_VALUE;
        end else begin
            valid <= 1'b0;
            if (request_seen && !acknowledge) begin
                acknowledge <= 1'b1;
                valid       <= 1'b1;
                target_data <= held;
            end else if (!request_seen) begin
                acknowledge <= 1'b0;
            end
        end
    end

endmodule
