// =============================================================================
// crisp_digital_cosim.sv -- whole logic wrapped for ngspice d_cosim
// =============================================================================

`timescale 1ns / 1ps

// vlnggen orders ports its own way, so every input travels in one vector and
// every output in another, and d_cosim passes 32 bits a vector at most.  The
// bus carries the ratio's five bits and the read data the status bits, and
// the fine code leaves in binary.
module crisp_digital_cosim (
    input  logic [17:0] din,
    output logic [26:0] dout
);

    // ------------------------------------------------------------ input map
    logic       clk_ref;
    logic       ckdiv;
    logic       pclk;
    logic       rst_n;
    logic       bb;
    logic       psel;
    logic       penable;
    logic       pwrite;
    logic [4:0] paddr;
    logic [4:0] pwdata;

    assign clk_ref = din[0];
    assign ckdiv   = din[1];
    assign pclk    = din[2];
    assign rst_n   = din[3];
    assign bb      = din[4];
    assign psel    = din[5];
    assign penable = din[6];
    assign pwrite  = din[7];
    assign paddr   = din[12:8];
    assign pwdata  = din[17:13];

    // ------------------------------------------------------------ logic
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

    crisp_digital core (
        .clk_ref (clk_ref),
        .ckdiv   (ckdiv),
        .pclk    (pclk),
        .rst_n   (rst_n),
        .bb      (bb),
        .psel    (psel),
        .penable (penable),
        .pwrite  (pwrite),
        .paddr   (paddr),
        .pwdata  ({27'd0, pwdata}),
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

    // ------------------------------------------------------------ output map
    logic [9:0] fine;

    always_comb begin
        fine = {4'd0, lsb};
        for (int line = 1; line <= 15; line++) fine = fine + (therm[line] ? 10'd64 : 10'd0);
    end

    assign dout = {prdata[3:0], inj_en, code, fine, band};

endmodule
