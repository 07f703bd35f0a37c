// =============================================================================
// crisp_dlf.sv -- bang-bang loop filter for the fine code
// =============================================================================

`timescale 1ns / 1ps

module crisp_dlf (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bb,
    input  logic       inject,
    input  logic [1:0] gear,
    input  logic [4:0] kp,
    input  logic [5:0] ki,
    input  logic       load,
    input  logic [9:0] preset,
    output logic [9:0] fine,
    output logic [15:1] therm,
    output logic [5:0] lsb,
    output logic       decision,
    output logic       rail_low,
    output logic       rail_high
);

    localparam int FRACTION = 3;
    localparam int WIDTH    = 10 + FRACTION;
    localparam int TOP      = (1 << WIDTH) - 1;

    // ------------------------------------------------------------ gains
    // Each gear halves both gains.
    logic [4:0] kp_geared;
    logic [5:0] ki_geared;

    assign kp_geared = kp >> gear;
    assign ki_geared = ki >> gear;

    // ------------------------------------------------------------ decision capture
    // BB changes 0.15 to 0.9 ns after the reference rises, so every register
    // here takes it on the reference's fall.  The code then moves half a
    // period after the decision, and the held copy serves the blocks that
    // read BB later in the period.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) decision <= 1'b0;
        else        decision <= bb;
    end

    // ------------------------------------------------------------ integral path
    // BB = 1 means the ring's edge came first, so the code goes down.
    logic [WIDTH-1:0] integral;
    logic [WIDTH:0]   integral_up;
    logic [WIDTH:0]   integral_down;
    logic [WIDTH-1:0] integral_next;

    assign integral_up   = {1'b0, integral} + {{(WIDTH-5){1'b0}}, ki_geared};
    assign integral_down = {1'b0, integral} - {{(WIDTH-5){1'b0}}, ki_geared};

    always_comb begin
        if (load)
            integral_next = {preset, {FRACTION{1'b0}}};
        else if (!bb)
            integral_next = integral_up[WIDTH] ? WIDTH'(TOP) : integral_up[WIDTH-1:0];
        else
            integral_next = integral_down[WIDTH] ? '0 : integral_down[WIDTH-1:0];
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) integral <= {10'd512, {FRACTION{1'b0}}};
        else        integral <= integral_next;
    end

    // ------------------------------------------------------------ proportional path
    // Dropped in injection mode, where the injected edge already sets the phase.
    logic [10:0] code_sum;
    logic [9:0]  code_next;

    always_comb begin
        code_sum = {1'b0, integral_next[WIDTH-1:FRACTION]};
        if (!load && !inject) begin
            if (bb) code_sum = code_sum - {6'd0, kp_geared};
            else    code_sum = code_sum + {6'd0, kp_geared};
        end
        if (code_sum[10])
            code_next = (!load && !inject && bb) ? 10'd0 : 10'd1023;
        else
            code_next = code_sum[9:0];
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) fine <= 10'd512;
        else        fine <= code_next;
    end

    // ------------------------------------------------------------ DAC lines
    // Registered from the next code, so every line of the DAC changes on the
    // same falling edge and no decoder glitch reaches the current cells.
    logic [15:1] therm_next;

    always_comb begin
        for (int line = 1; line <= 15; line++)
            therm_next[line] = code_next[9:6] >= 4'(line);
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            therm <= 15'h00ff;
            lsb   <= 6'd0;
        end else begin
            therm <= therm_next;
            lsb   <= code_next[5:0];
        end
    end

    // ------------------------------------------------------------ rails
    assign rail_low  = integral[WIDTH-1:FRACTION] == 10'd0;
    assign rail_high = integral[WIDTH-1:FRACTION] == 10'd1023;

endmodule
