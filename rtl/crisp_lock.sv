// =============================================================================
// crisp_lock.sv -- lock detector from BB balance and a count check
// =============================================================================

`timescale 1ns / 1ps

module crisp_lock #(
    parameter int LENGTH  = 32,
    parameter int BALANCE = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        decision,
    input  logic        window,
    input  logic        count_valid,
    input  logic [11:0] count,
    input  logic        fine_low,
    input  logic        fine_high,
    output logic        pass,
    output logic        locked,
    output logic        lost_lock,
    output logic        rail_low,
    output logic        rail_high
);

    logic [7:0] ones;
    logic       missed;
    logic       balanced;
    logic       counted;

    // ------------------------------------------------------------ verdict
    // A window with exactly LENGTH CKDIV cycles has slipped no cycle, and a
    // balanced BB within it has no frequency error left.  A locked CKDIV
    // keeps its phase to the window, so the synchroniser adds no count.
    assign balanced = ({ones, 1'b0} >= 9'(LENGTH - BALANCE)) && ({ones, 1'b0} <= 9'(LENGTH + BALANCE));
    assign counted  = count == 12'(LENGTH);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ones      <= '0;
            missed    <= 1'b0;
            pass      <= 1'b0;
            locked    <= 1'b0;
            lost_lock <= 1'b0;
        end else begin
            pass      <= 1'b0;
            lost_lock <= 1'b0;
            if (!enable) begin
                ones   <= '0;
                missed <= 1'b0;
                locked <= 1'b0;
            end else if (count_valid) begin
                ones <= '0;
                if (balanced && counted) begin
                    pass   <= 1'b1;
                    locked <= 1'b1;
                    missed <= 1'b0;
                end else begin
                    missed <= 1'b1;
                    if (missed && locked) begin
                        locked    <= 1'b0;
                        lost_lock <= 1'b1;
                    end
                end
            end else if (window && decision) begin
                ones <= ones + 8'd1;
            end
        end
    end

    // ------------------------------------------------------------ rails
    // Watched in every state, because a loop pinned at a rail never settles
    // far enough to enable the balance check.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rail_low  <= 1'b0;
            rail_high <= 1'b0;
        end else begin
            rail_low  <= fine_low;
            rail_high <= fine_high;
        end
    end

endmodule
