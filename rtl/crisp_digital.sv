// =============================================================================
// crisp_digital.sv -- top of the MDLL logic
// =============================================================================

`timescale 1ns / 1ps

module crisp_digital (
    input  logic        clk_ref,
    input  logic        ckdiv,
    input  logic        pclk,
    input  logic        rst_n,
    input  logic        bb,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic [4:0]  band,
    output logic [15:1] therm,
    output logic [5:0]  lsb,
    output logic [6:0]  code,
    output logic        inj_en,
    output logic        restart,
    output logic [4:0]  ratio
);

    // ------------------------------------------------------------ resets
    logic ref_rst_n;
    logic div_rst_n;
    logic prst_n;

    crisp_reset_sync ref_reset (.clk(clk_ref), .rst_n(rst_n), .out_n(ref_rst_n));
    crisp_reset_sync div_reset (.clk(ckdiv),   .rst_n(rst_n), .out_n(div_rst_n));
    crisp_reset_sync host_reset (.clk(pclk),   .rst_n(rst_n), .out_n(prst_n));

    // ------------------------------------------------------------ registers
    logic [4:0]  host_ratio;
    logic        host_toggle;
    logic [4:0]  host_kp;
    logic [5:0]  host_ki_pll;
    logic [5:0]  host_ki_inject;
    logic [1:0]  host_gear;
    logic [7:0]  host_gain;
    logic        host_manual;
    logic        host_manual_inject;
    logic [4:0]  host_manual_band;
    logic [9:0]  host_manual_fine;
    logic [6:0]  host_manual_code;
    logic [17:0] pclk_khz;
    logic [7:0]  host_status;
    logic [21:0] host_codes;

    crisp_regs registers (
        .pclk          (pclk),
        .prst_n        (prst_n),
        .psel          (psel),
        .penable       (penable),
        .pwrite        (pwrite),
        .paddr         (paddr),
        .pwdata        (pwdata),
        .prdata        (prdata),
        .pready        (pready),
        .pslverr       (pslverr),
        .ratio         (host_ratio),
        .ratio_toggle  (host_toggle),
        .kp            (host_kp),
        .ki_pll        (host_ki_pll),
        .ki_inject     (host_ki_inject),
        .final_gear    (host_gear),
        .freq_gain     (host_gain),
        .manual        (host_manual),
        .manual_inject (host_manual_inject),
        .manual_band   (host_manual_band),
        .manual_fine   (host_manual_fine),
        .manual_code   (host_manual_code),
        .pclk_khz      (pclk_khz),
        .status        (host_status),
        .codes         (host_codes)
    );

    // ------------------------------------------------------------ settings to clk_ref
    // The whole word crosses again whenever the host changes any field.  The
    // reset value matches the registers' own, so nothing crosses at start.
    localparam int               CONFIG_WIDTH = 57;
    localparam [CONFIG_WIDTH-1:0] CONFIG_RESET = {1'b0, 5'd16, 5'd16, 6'd16, 6'd2, 2'd2, 8'd45,
                                                  1'b0, 1'b0, 5'd16, 10'd512, 7'd64};

    logic [CONFIG_WIDTH-1:0] host_config;
    logic [CONFIG_WIDTH-1:0] sent_config;
    logic [CONFIG_WIDTH-1:0] ref_config;
    logic                    config_busy;
    logic                    config_valid;

    assign host_config = {host_toggle, host_ratio, host_kp, host_ki_pll, host_ki_inject, host_gear,
                          host_gain, host_manual, host_manual_inject, host_manual_band,
                          host_manual_fine, host_manual_code};

    always_ff @(posedge pclk or negedge prst_n) begin
        if (!prst_n)                                          sent_config <= CONFIG_RESET;
        else if (!config_busy && host_config != sent_config)  sent_config <= host_config;
    end

    crisp_handshake #(.WIDTH(CONFIG_WIDTH), .RESET_VALUE(CONFIG_RESET)) settings (
        .source_clk   (pclk),
        .source_rst_n (prst_n),
        .send         (host_config != sent_config),
        .source_data  (host_config),
        .busy         (config_busy),
        .target_clk   (clk_ref),
        .target_rst_n (ref_rst_n),
        .valid        (config_valid),
        .target_data  (ref_config)
    );

    logic        toggle;
    logic        applied_toggle;
    logic        ratio_restart;
    logic [4:0]  kp;
    logic [5:0]  ki_pll;
    logic [5:0]  ki_inject;
    logic [1:0]  final_gear;
    logic [7:0]  freq_gain;
    logic        manual;
    logic        manual_inject;
    logic [4:0]  manual_band;
    logic [9:0]  manual_fine;
    logic [6:0]  manual_code;

    assign {toggle, ratio, kp, ki_pll, ki_inject, final_gear, freq_gain, manual, manual_inject,
            manual_band, manual_fine, manual_code} = ref_config;

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) applied_toggle <= 1'b0;
        else            applied_toggle <= toggle;
    end

    assign ratio_restart = toggle != applied_toggle;

    // ------------------------------------------------------------ reference loss
    logic lost;
    logic acknowledge;
    logic lost_held;
    logic lost_ref;

    crisp_refloss loss (
        .clk_div     (ckdiv),
        .div_rst_n   (div_rst_n),
        .clk_ref     (clk_ref),
        .ref_rst_n   (ref_rst_n),
        .acknowledge (acknowledge),
        .lost        (lost)
    );

    // Lost acts at once, while the reference may still be stopped, and the
    // synchronised copy keeps it for two reference edges after it clears.
    // Lost only rises with no reference edge near, and falls while the copy
    // is high, so the unsynchronised path never reaches a sampling edge.
    crisp_sync lost_sync (
        .clk   (clk_ref),
        .rst_n (ref_rst_n),
        .in    (lost),
        .out   (lost_held)
    );

    assign lost_ref = lost || lost_held;

    // ------------------------------------------------------------ counts
    logic        window;
    logic        count_valid;
    logic [11:0] count;
    logic        monitor_window;
    logic        monitor_valid;
    logic        monitor_low;
    logic        monitor_high;

    crisp_count ring_count (
        .clk_div     (ckdiv),
        .div_rst_n   (div_rst_n),
        .window      (window),
        .clk_ref     (clk_ref),
        .ref_rst_n   (ref_rst_n),
        .count_valid (count_valid),
        .count       (count)
    );

    crisp_refmon monitor (
        .pclk         (pclk),
        .prst_n       (prst_n),
        .window       (monitor_window),
        .ratio        (host_ratio),
        .pclk_khz     (pclk_khz),
        .clk_ref      (clk_ref),
        .ref_rst_n    (ref_rst_n),
        .result_valid (monitor_valid),
        .too_low      (monitor_low),
        .too_high     (monitor_high)
    );

    // ------------------------------------------------------------ loop
    logic [2:0] state;
    logic       inject;
    logic       probe;
    logic       restart_request;
    logic [1:0] gear;
    logic       load;
    logic [9:0] preset;
    logic [9:0] fine;
    logic       decision;
    logic       fine_low;
    logic       fine_high;
    logic       trim_start;
    logic       trim_take;
    logic       trim_load;
    logic [6:0] trim_preset;
    logic       trim_done;
    logic       trim_rail;
    logic       lock_enable;
    logic       lock_pass;
    logic       locked;
    logic       lost_lock;
    logic       rail_low;
    logic       rail_high;
    logic       band_valid;
    logic       range_error;
    logic       cal_error;

    crisp_seq sequencer (
        .clk            (clk_ref),
        .rst_n          (ref_rst_n),
        .ratio_restart  (ratio_restart),
        .manual         (manual),
        .manual_band    (manual_band),
        .manual_fine    (manual_fine),
        .manual_code    (manual_code),
        .manual_inject  (manual_inject),
        .final_gear     (final_gear),
        .freq_gain      (freq_gain),
        .lost           (lost_ref),
        .monitor_valid  (monitor_valid),
        .monitor_low    (monitor_low),
        .monitor_high   (monitor_high),
        .count_valid    (count_valid),
        .count          (count),
        .fine           (fine),
        .decision       (decision),
        .lock_pass      (lock_pass),
        .lost_lock      (lost_lock),
        .rail_low       (rail_low),
        .rail_high      (rail_high),
        .trim_done      (trim_done),
        .trim_rail      (trim_rail),
        .state          (state),
        .band           (band),
        .window         (window),
        .monitor_window (monitor_window),
        .inject         (inject),
        .probe          (probe),
        .restart        (restart_request),
        .gear           (gear),
        .load           (load),
        .preset         (preset),
        .trim_start     (trim_start),
        .trim_take      (trim_take),
        .trim_load      (trim_load),
        .trim_preset    (trim_preset),
        .lock_enable    (lock_enable),
        .acknowledge    (acknowledge),
        .band_valid     (band_valid),
        .range_error    (range_error),
        .cal_error      (cal_error)
    );

    // Injection runs on the integral path alone with its own gain.  So do a
    // probe's injected cycle and the cycle after it, whose successor edge the
    // trim's decision reads: the ring then runs at the integral's code and
    // not at a step of the PLL's limit cycle, which repeats every few cycles.
    // The probes come 13 cycles apart, prime to that cycle, so they do not
    // all meet the fine DAC at the same code either.
    logic probe_next;

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) probe_next <= 1'b0;
        else            probe_next <= probe;
    end

    crisp_dlf filter (
        .clk       (clk_ref),
        .rst_n     (ref_rst_n),
        .bb        (bb),
        .inject    (inject),
        .gear      (inject ? 2'd0 : gear),
        .kp        (probe || probe_next ? 5'd0 : kp),
        .ki        (inject ? ki_inject : ki_pll),
        .load      (load),
        .preset    (preset),
        .fine      (fine),
        .therm     (therm),
        .lsb       (lsb),
        .decision  (decision),
        .rail_low  (fine_low),
        .rail_high (fine_high)
    );

    crisp_trim trim (
        .clk      (clk_ref),
        .rst_n    (ref_rst_n),
        .start    (trim_start),
        .take     (trim_take),
        .decision (decision),
        .load     (trim_load),
        .preset   (trim_preset),
        .code     (code),
        .done     (trim_done),
        .rail     (trim_rail)
    );

    crisp_lock #(.LENGTH(32), .BALANCE(8)) lock (
        .clk         (clk_ref),
        .rst_n       (ref_rst_n),
        .enable      (lock_enable),
        .decision    (decision),
        .window      (window),
        .count_valid (count_valid),
        .count       (count),
        .fine_low    (fine_low),
        .fine_high   (fine_high),
        .pass        (lock_pass),
        .locked      (locked),
        .lost_lock   (lost_lock),
        .rail_low    (rail_low),
        .rail_high   (rail_high)
    );

    // ------------------------------------------------------------ divider controls
    // The divider samples INJ_EN and RESTART next to the reference's rise,
    // so both change on its fall.  A lost reference forces INJ_EN low from
    // the CKDIV domain; it rises only while the reference is stopped, when
    // the other input holds still.
    logic inject_fall;

    always_ff @(negedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            inject_fall <= 1'b0;
            restart     <= 1'b0;
        end else begin
            inject_fall <= inject || probe;
            restart     <= restart_request;
        end
    end

    assign inj_en = inject_fall && !lost;

    // ------------------------------------------------------------ status to pclk
    // The status word stops with the reference, so the loss itself reaches
    // the host straight from the CKDIV domain.
    localparam logic [2:0] INJECT_STATE = 3'd5;

    logic [28:0] status_ref;
    logic [28:0] status_host;
    logic        status_busy;
    logic        status_valid;
    logic        lost_host;

    assign status_ref = {cal_error, range_error, band_valid, locked && state == INJECT_STATE, state,
                         code, fine, band};

    crisp_handshake #(.WIDTH(29), .RESET_VALUE({7'd0, 7'd64, 10'd512, 5'd16})) status (
        .source_clk   (clk_ref),
        .source_rst_n (ref_rst_n),
        .send         (1'b1),
        .source_data  (status_ref),
        .busy         (status_busy),
        .target_clk   (pclk),
        .target_rst_n (prst_n),
        .valid        (status_valid),
        .target_data  (status_host)
    );

    crisp_sync lost_report (
        .clk   (pclk),
        .rst_n (prst_n),
        .in    (lost),
        .out   (lost_host)
    );

    assign host_status = {lost_host, status_host[28:22]};
    assign host_codes  = status_host[21:0];

endmodule
