// =============================================================================
// crisp_trim_entry.sv -- the logic started at the entry of TRIM, for d_cosim
// =============================================================================
// A bench wrapper, not part of the product.  crisp_digital runs unchanged; a
// rise of ENTER after its reset puts the reference domain where ACQUIRE
// leaves it on a lock: the sequencer in TRIM with its probe count where
// ACQUIRE sets it, PLL mode with the band and fine code given below, and the
// trim at its reset code.

`timescale 1ns / 1ps

module crisp_trim_entry #(
    parameter logic [4:0] BAND = 5'd26,
    parameter logic [9:0] FINE = 10'd807
) (
    input  logic [5:0]  din,
    output logic [31:0] dout
);

    logic [4:0]  band;
    logic [15:1] therm;
    logic [5:0]  lsb;
    logic [6:0]  code;
    logic        inj_en;
    logic        restart;
    logic [4:0]  ratio;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic        enter;

    assign enter = din[5];

    crisp_digital core (
        .clk_ref (din[0]),
        .ckdiv   (din[1]),
        .pclk    (din[2]),
        .rst_n   (din[3]),
        .bb      (din[4]),
        .psel    (1'b0),
        .penable (1'b0),
        .pwrite  (1'b0),
        .paddr   (5'd0),
        .pwdata  (32'd0),
        .prdata  (prdata),
        .pready  (pready),
        .pslverr (pslverr),
        .band    (band),
        .therm   (therm),
        .lsb     (lsb),
        .code    (code),
        .inj_en  (inj_en),
        .restart (restart),
        .ratio   (ratio)
    );

    always @(posedge enter) begin
        core.sequencer.state       = 3'd4;
        core.sequencer.band        = BAND;
        core.sequencer.band_valid  = 1'b1;
        core.sequencer.search_done = 1'b1;
        core.sequencer.coarse_done = 1'b1;
        core.sequencer.code_good   = 1'b1;
        core.sequencer.trim_valid  = 1'b0;
        core.sequencer.trim_start  = 1'b1;
        core.sequencer.probe_phase = 4'd10;
        core.sequencer.measure     = 2'd0;
        core.sequencer.timer       = '0;
        core.sequencer.hold_load   = 1'b0;
        core.sequencer.monitor_window  = 1'b0;
        core.sequencer.monitor_pending = 1'b0;
        core.sequencer.monitor_good    = 1'b1;
        core.filter.integral = {FINE, 3'd0};
        core.filter.fine     = FINE;
        core.filter.lsb      = FINE[5:0];
        for (int line = 1; line <= 15; line++) core.filter.therm[line] = FINE[9:6] >= 4'(line);
    end

    // status: TRIM, INJECT and the lock flag, beside the lines of the top
    assign dout = {core.sequencer.state == 3'd4, core.sequencer.state == 3'd5, core.locked,
                   inj_en, code, lsb, therm};

endmodule
