// =============================================================================
// crisp_reset_tb.sv -- unknown outputs of the logic after reset
// =============================================================================

`timescale 1ns / 1ps

module crisp_reset_tb;

    logic        clk_ref = 1'b0;
    logic        ckdiv = 1'b0;
    logic        pclk = 1'b0;
    logic        rst_n = 1'b1;
    logic        bb = 1'b0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [4:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic [4:0]  band;
    logic [15:1] therm;
    logic [5:0]  lsb;
    logic [6:0]  code;
    logic        inj_en;
    logic        restart;
    logic [4:0]  ratio;

    crisp_digital dut (.*);

    bit running = 1'b0;

    always #10.0 if (running) clk_ref = !clk_ref;
    always #9.0  if (running) ckdiv = !ckdiv;
    always #2.5  if (running) pclk = !pclk;

    function automatic int unknown_bits(input string label);
        logic [82:0] outputs;
        int count = 0;
        outputs = {prdata, pready, pslverr, band, therm, lsb, code, inj_en, restart, ratio};
        foreach (outputs[index])
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) count++;
        if (count != 0) $display("FAIL %s: %0d output bits unknown", label, count);
        return count;
    endfunction

    int unknowns = 0;

    initial begin

        // reset with every clock stopped
        #1.0 rst_n = 1'b0;
        #5.0 unknowns += unknown_bits("reset, clocks stopped");

        // clocks running, reset still held
        running = 1'b1;
        #200.0 unknowns += unknown_bits("reset, clocks running");

        // released, then a register read
        rst_n = 1'b1;
        #200.0 unknowns += unknown_bits("after release");
        @(posedge pclk);
        #0.1 psel = 1'b1; paddr = 5'h10;
        @(posedge pclk);
        #0.1 penable = 1'b1;
        #1.0 unknowns += unknown_bits("status read");
        @(posedge pclk);
        #0.1 psel = 1'b0; penable = 1'b0;

        $display("reset_unknowns = %0d", unknowns);
        $display("finished reset");
        $finish;
    end

endmodule
