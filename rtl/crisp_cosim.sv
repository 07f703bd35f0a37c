// =============================================================================
// crisp_cosim.sv -- logic wrapper for ngspice d_cosim
// =============================================================================

`timescale 1ns / 1ps

// vlnggen orders ports its own way, so every input travels in one vector and
// every output in another.
module crisp_cosim (
    input  logic [27:0] din,
    output logic [24:0] dout
);

    // ------------------------------------------------------------ input map
    logic       clk_ref;
    logic       rst_n;
    logic       bb;
    logic       inject;
    logic [1:0] gear;
    logic [4:0] kp;
    logic [5:0] ki;
    logic       load;
    logic [9:0] preset;

    assign clk_ref = din[0];
    assign rst_n   = din[1];
    assign bb      = din[2];
    assign inject  = din[3];
    assign gear    = din[5:4];
    assign kp      = din[10:6];
    assign ki      = din[16:11];
    assign load    = din[17];
    assign preset  = din[27:18];

    // ------------------------------------------------------------ loop filter
    logic [9:0] fine;
    logic [15:1] therm;
    logic [5:0] lsb;
    logic       decision;
    logic       rail_low;
    logic       rail_high;

    crisp_dlf filter (
        .clk       (clk_ref),
        .rst_n     (rst_n),
        .bb        (bb),
        .inject    (inject),
        .gear      (gear),
        .kp        (kp),
        .ki        (ki),
        .load      (load),
        .preset    (preset),
        .fine      (fine),
        .therm     (therm),
        .lsb       (lsb),
        .decision  (decision),
        .rail_low  (rail_low),
        .rail_high (rail_high)
    );

    // ------------------------------------------------------------ injection enable
    // The divider samples INJ_EN at its terminal count, next to the
    // reference's rise, so INJ_EN changes on the fall, half a period away.
    logic inj_en;

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) inj_en <= 1'b0;
        else        inj_en <= inject;
    end

    assign dout = {decision, rail_high, rail_low, inj_en, therm, lsb};

endmodule
