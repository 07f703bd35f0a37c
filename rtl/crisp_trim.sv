// =============================================================================
// crisp_trim.sv -- DTC trim accumulator on probe decisions
// =============================================================================

`timescale 1ns / 1ps

module crisp_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       take,
    input  logic       decision,
    input  logic       load,
    input  logic [6:0] preset,
    output logic [6:0] code,
    output logic       done,
    output logic       rail
);

    localparam logic [6:0] RESET_CODE = 7'd64;
    localparam logic [4:0] FIRST_STEP = 5'd16;

    logic [4:0] step;
    logic       last_down;
    logic       first;
    logic [1:0] pushes;
    logic       down;
    logic       turned;
    logic [4:0] step_next;
    logic [7:0] code_up;
    logic [7:0] code_down;

    // ------------------------------------------------------------ next step
    // BB = 1 means the injected edge's successor came before REFD, so REFD
    // is late and the DTC code goes down.
    assign down      = decision;
    assign turned    = !first && (down != last_down);
    assign step_next = turned ? step >> 1 : step;
    assign code_up   = {1'b0, code} + {3'd0, step_next};
    assign code_down = {1'b0, code} - {3'd0, step_next};

    // ------------------------------------------------------------ accumulator
    // Every register here moves on the reference's fall, so the DTC never
    // changes while a reference edge is inside it.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code      <= RESET_CODE;
            step      <= FIRST_STEP;
            last_down <= 1'b0;
            first     <= 1'b1;
            pushes    <= '0;
            done      <= 1'b0;
            rail      <= 1'b0;
        end else if (load) begin
            code <= preset;
        end else if (start) begin
            step   <= FIRST_STEP;
            first  <= 1'b1;
            pushes <= '0;
            done   <= 1'b0;
            rail   <= 1'b0;
        end else if (take && !done && !rail) begin
            first     <= 1'b0;
            last_down <= down;
            step      <= step_next;
            if (step_next == 5'd0) begin
                done <= 1'b1;
            end else if (down) begin
                code <= code_down[7] ? 7'd0 : code_down[6:0];
            end else begin
                code <= code_up[7] ? 7'd127 : code_up[6:0];
            end

            // One decision against a rail can be dither; four in a row
            // mean the offset lies beyond the DTC's range.
            if ((down && code == 7'd0) || (!down && code == 7'd127)) begin
                pushes <= pushes + 2'd1;
                if (pushes == 2'd3) rail <= 1'b1;
            end else begin
                pushes <= '0;
            end
        end
    end

endmodule
