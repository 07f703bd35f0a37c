// =============================================================================
// crisp_reset_sync.sv -- reset asserted at once, released on a clock
// =============================================================================

`timescale 1ns / 1ps

// Also used for levels that must act while the destination clock is stopped:
// the level sets the output at once and leaves it two clock edges after it
// clears.
module crisp_reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic out_n
);

    logic first;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first <= 1'b0;
            out_n <= 1'b0;
        end else begin
            first <= 1'b1;
            out_n <= first;
        end
    end

endmodule
