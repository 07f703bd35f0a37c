// =============================================================================
// crisp_digital_tb.sv -- logic closed around a behavioural MDLL
// =============================================================================

`timescale 1ns / 1ps

module crisp_digital_tb;

    // ------------------------------------------------------------ registers
    localparam logic [4:0] RATIO    = 5'h00;
    localparam logic [4:0] MANUAL   = 5'h08;
    localparam logic [4:0] STATUS   = 5'h10;
    localparam logic [4:0] CODES    = 5'h14;

    localparam int BIAS    = 0;
    localparam int BAND    = 1;
    localparam int FREQ    = 2;
    localparam int ACQUIRE = 3;
    localparam int TRIM    = 4;
    localparam int INJECT  = 5;
    localparam int HOLD    = 6;
    localparam int ERROR   = 7;

    // ------------------------------------------------------------ ring bands
    // Band ends in MHz at fine codes 0 and 1023 (DCO bench, tt, schematic transistors)
    real band_low [0:31] = '{233.11, 238.03, 244.26, 249.71, 257.80, 263.79, 271.47, 278.31,
                             289.82, 297.54, 307.31, 315.86, 328.85, 338.69, 351.34, 362.58,
                             385.48, 399.07, 416.67, 432.62, 457.41, 476.61, 502.15, 525.44,
                             569.19, 599.46, 640.63, 679.33, 744.60, 800.06, 880.15, 960.87};
    real band_high [0:31] = '{274.90, 280.85, 288.23, 294.68, 304.25, 311.45, 320.54, 328.48,
                              342.36, 351.46, 363.08, 373.39, 388.88, 400.74, 415.91, 429.36,
                              457.08, 473.53, 494.97, 514.28, 544.53, 567.95, 599.10, 627.43,
                              681.36, 718.02, 768.16, 814.51, 893.42, 957.96, 1049.04, 1134.57};

    // DTC delay at codes 0 and 127 (paths bench, tt, schematic transistors)
    localparam real DTC_FIRST_NS = 0.128;
    localparam real DTC_LAST_NS  = 0.467;

    // Reference to CK for an injected edge (injection_delay_ps_16 of the
    // first landing's glitch bench at tt), and an assumed detector delay
    localparam real INJECT_NS    = 0.196;
    localparam real DETECTOR_NS  = 0.150;

    // A reference earlier than ADMIT waits for it, 0.075 T ahead of the
    // ring's own rise as the plan sets it; one later than the time-out is
    // not taken.
    localparam real ADMIT_LEAD   = 0.075;
    localparam real TIME_OUT     = 0.25;

    // ------------------------------------------------------------ model settings
    // EDGE's delay of 0.143 ns puts the balance at trim code 79, an untrimmed
    // offset of 40 ps as the loop bench's settling run gave at tt.
    real ref_period    = 20.0;
    real pclk_period   = 5.0;
    real ring_scale    = 1.0;
    real edge_delay    = 0.143;
    real jitter_ps     = 1.0;
    int  jitter_seed   = 32'h1234_5678;

    // ------------------------------------------------------------ design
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

    int failures = 0;
    int checks   = 0;

    task automatic check(input bit good, input string label);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL %s (at %0.3f us)", label, $realtime / 1000.0);
        end
    endtask

    // ------------------------------------------------------------ reference
    bit  stopping   = 1'b0;
    bit  stop_level = 1'b0;
    real stop_length = 2000.0;
    real ref_last_rise = 0.0;
    real ref_returned = 0.0;

    initial begin
        forever begin
            #(ref_period / 2.0);
            if (stopping && clk_ref == stop_level) begin
                #(stop_length);
                stopping     = 1'b0;
                ref_returned = $realtime;
            end
            clk_ref = !clk_ref;
            if (clk_ref) ref_last_rise = $realtime;
        end
    end

    always #(pclk_period / 2.0) pclk = !pclk;

    // ------------------------------------------------------------ ring and divider
    real edge_previous = -1.0e6;
    real edge_next     = -1.0e6;
    bit  restart_pending = 1'b0;
    real restart_time = 0.0;
    int  injected = 0;
    real offset_sum = 0.0;
    real offset_worst = 0.0;

    function automatic int fine_code();
        int lines = 0;
        for (int line = 1; line <= 15; line++) lines += therm[line];
        return 64 * lines + lsb;
    endfunction

    function automatic string state_name(input int value);
        string names [0:7] = '{"BIAS", "BAND", "FREQ", "ACQUIRE", "TRIM", "INJECT", "HOLD", "ERROR"};
        return names[value];
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real dtc_delay(input int value);
        return DTC_FIRST_NS + (DTC_LAST_NS - DTC_FIRST_NS) * value / 127.0;
    endfunction

    function automatic real ring_mhz();
        real fraction = fine_code() / 1023.0;
        return ring_scale * (band_low[band] + (band_high[band] - band_low[band]) * fraction);
    endfunction

    // Uniform jitter from a fixed-seed generator, so every simulator
    // draws the same edges.
    function automatic real jitter_ns();
        jitter_seed = jitter_seed * 1103515245 + 12345;
        return jitter_ps * 1.0e-3 * (((jitter_seed >>> 8) & 16'hffff) / 32768.0 - 1.0);
    endfunction

    bit trace = 1'b0;
    bit codes_unknown = 1'b0;

    always @(dut.sequencer.state or dut.sequencer.band_steps)
        if (trace)
            $display("trace %0.3f us: %s band %0d fine %0d trim %0d steps %0d", $realtime / 1000.0,
                     state_name(dut.sequencer.state), band, fine_code(), code, dut.sequencer.band_steps);

    initial begin : ring
        static int count = 0;
        real last_edge;
        real period;
        real natural;
        real actual;
        real capture;
        bit  window;

        #300.0;
        last_edge = $realtime;
        forever begin
            period = 1000.0 / ring_mhz() + jitter_ns();

            // Unknown codes give no usable period, and a zero delay here
            // would stop simulated time, so the ring runs on at 500 MHz and
            // the case fails.
            if (!(period > 0.5 && period < 10.0)) begin
                if (!codes_unknown) check(1'b0, "ring codes unknown or out of the model's range");
                codes_unknown = 1'b1;
                period = 2.0;
            end
            if (count >= ratio - 1) begin
                // marked edge: EDGE is F's own fall, whether replaced or not
                window        = inj_en;
                natural       = last_edge + period;
                edge_previous = edge_next;
                edge_next     = natural + edge_delay;
                #(natural + TIME_OUT * period - $realtime);
                actual  = natural;
                capture = ref_last_rise + INJECT_NS;
                if (window && capture <= natural + TIME_OUT * period) begin
                    actual = capture > natural - ADMIT_LEAD * period ? capture : natural - ADMIT_LEAD * period;
                    injected++;
                    offset_sum += natural - actual;
                    if (magnitude(natural - actual) > offset_worst) offset_worst = magnitude(natural - actual);
                end
                last_edge = actual;
                count     = 0;
                ckdiv     = 1'b1;
            end else begin
                #(last_edge + period - $realtime);
                last_edge = $realtime;
                count++;
                if (restart_pending && last_edge >= restart_time) begin
                    // RESTART: this edge starts the count, so a CKDIV cycle can only stretch
                    restart_pending = 1'b0;
                    count = 0;
                    ckdiv = 1'b1;
                end else if (count >= ratio / 2) begin
                    ckdiv = 1'b0;
                end
            end
        end
    end

    // ------------------------------------------------------------ detector
    // REFD is the reference through the DTC at the present trim code; BB
    // settles the detector's own delay later.
    always @(posedge clk_ref) begin : detector
        real delay;
        real candidate;
        bit  early;

        if (restart) begin
            restart_pending = 1'b1;
            restart_time    = $realtime;
        end
        delay = dtc_delay(code);
        #(delay);
        candidate = edge_next <= $realtime ? edge_next : edge_previous;
        early = ($realtime - candidate) < ref_period / 2.0;
        bb <= #(DETECTOR_NS) early;
    end

    // ------------------------------------------------------------ bus
    task automatic bus_write(input logic [4:0] address, input logic [31:0] data, output logic error);
        @(posedge pclk);
        #0.1;
        psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
        @(posedge pclk);
        #0.1;
        penable = 1'b1;
        @(posedge pclk);
        error = pslverr;
        #0.1;
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    task automatic bus_read(input logic [4:0] address, output logic [31:0] data);
        @(posedge pclk);
        #0.1;
        psel = 1'b1; pwrite = 1'b0; paddr = address;
        @(posedge pclk);
        #0.1;
        penable = 1'b1;
        @(posedge pclk);
        data = prdata;
        #0.1;
        psel = 1'b0; penable = 1'b0;
    endtask

    // ------------------------------------------------------------ runs
    real start_time;
    bit  injection_seen = 1'b0;

    always @(posedge inj_en) injection_seen = 1'b1;

    task automatic power_up(input int ratio_value, input real reference_mhz, input real pclk_ppm,
                            input real ring_factor, input real edge_ns);
        logic error;
        rst_n       = 1'b0;
        ref_period  = 1000.0 / reference_mhz;
        pclk_period = 5.0 / (1.0 + pclk_ppm * 1.0e-6);
        ring_scale  = ring_factor;
        edge_delay  = edge_ns;
        stopping    = 1'b0;
        #200.0;
        rst_n = 1'b1;
        start_time = $realtime;
        bus_write(RATIO, 32'(ratio_value), error);
        check(!error, $sformatf("ratio %0d accepted", ratio_value));
    endtask

    // Polls the status register; returns the time in us, or -1 on time-out.
    task automatic wait_status(input int bit_index, input real limit_us, output real found_us);
        logic [31:0] value;
        real begin_time = $realtime;
        found_us = -1.0;
        while ($realtime - begin_time < limit_us * 1000.0) begin
            bus_read(STATUS, value);
            if (value[bit_index]) begin
                found_us = ($realtime - begin_time) / 1000.0;
                return;
            end
            #100.0;
        end
    endtask

    task automatic wait_state(input int wanted, input real limit_us, output bit reached);
        real begin_time = $realtime;
        reached = 1'b0;
        while ($realtime - begin_time < limit_us * 1000.0) begin
            @(posedge clk_ref);
            if (dut.sequencer.state == wanted) begin
                reached = 1'b1;
                return;
            end
        end
    endtask

    // A locked loop injects every window, and the ring's own edge sits
    // within the specification's 30 ps of the injected one.
    task automatic check_lock_quality(input int ratio_value, input string label);
        real mean_ps;
        int  windows;
        injected     = 0;
        offset_sum   = 0.0;
        offset_worst = 0.0;
        repeat (64) @(posedge clk_ref);
        windows = injected;
        mean_ps = windows > 0 ? offset_sum / windows * 1000.0 : 1.0e6;
        check(windows >= 63, $sformatf("%s: %0d of 64 windows injected", label, windows));
        check(magnitude(mean_ps) <= 30.0, $sformatf("%s: static offset %0.1f ps", label, mean_ps));
        check(ratio == 5'(ratio_value), $sformatf("%s: ratio %0d at the divider", label, ratio));
        check(inj_en === 1'b1, $sformatf("%s: injection on", label));
        $display("note %s: offset %0.1f ps, worst %0.1f ps, band %0d, fine %0d, trim %0d",
                 label, mean_ps, offset_worst * 1000.0, band, fine_code(), code);
    endtask

    // Error cases: the flag, then codes and injection frozen for 2 us.
    task automatic check_held(input int flag, input string label, output bit held);
        real found;
        logic [4:0]  band_then;
        int          fine_then;
        logic [6:0]  code_then;
        bit          frozen;
        wait_status(flag, 40.0, found);
        check(found >= 0.0, $sformatf("%s: error flag raised", label));
        band_then = band;
        fine_then = fine_code();
        code_then = code;
        injection_seen = inj_en;
        #2000.0;
        frozen = band == band_then && fine_code() == fine_then && code == code_then;
        check(frozen, $sformatf("%s: codes held", label));
        check(!injection_seen, $sformatf("%s: injection off", label));
        check(dut.sequencer.state == ERROR, $sformatf("%s: sequencer in ERROR", label));
        held = found >= 0.0 && frozen && !injection_seen;
        $display("note %s: flag after %0.2f us, band %0d, fine %0d, trim %0d", label, found, band, fine_code(), code);
    endtask

    // ------------------------------------------------------------ cases
    real relock_worst = 0.0;
    real return_worst = 0.0;
    real restart_worst = 0.0;
    bit  range_held = 1'b1;

    real preset_worst = 0.0;

    task automatic cold_start(input int ratio_value, input real edge_ns);
        real found;
        real preset_error;
        real mark [0:7];
        power_up(ratio_value, 50.0, 0.0, 1.0, edge_ns);
        for (int index = 0; index < 8; index++) mark[index] = -1.0;
        fork
            begin : watch
                forever begin
                    @(dut.sequencer.state);
                    if (mark[dut.sequencer.state] < 0.0) begin
                        mark[dut.sequencer.state] = $realtime;
                        if (dut.sequencer.state == ACQUIRE) begin
                            // FREQ's preset against N * f_ref, with the codes now at the DCO
                            @(negedge clk_ref);
                            #1.0 preset_error = 100.0 * (ring_mhz() * ref_period / 1000.0 / ratio_value - 1.0);
                            if (magnitude(preset_error) > preset_worst) preset_worst = magnitude(preset_error);
                        end
                    end
                end
            end
            wait_status(3, 60.0, found);
        join_any
        disable watch;
        found = found < 0.0 ? -1.0 : ($realtime - start_time) / 1000.0;
        check(found > 0.0 && found <= 40.0, $sformatf("cold start at N = %0d locked within 40 us (%0.2f us)", ratio_value, found));
        if (found > 0.0) check_lock_quality(ratio_value, $sformatf("cold start N = %0d", ratio_value));
        $display("lock_us_%0d = %0.2f", ratio_value, found);
        $display("note cold start N = %0d: FREQ preset %+0.2f%% from N * f_ref", ratio_value, preset_error);
        if (ratio_value == 16) begin
            $display("state_bias_us = %0.2f", (mark[BAND] - start_time) / 1000.0);
            $display("state_band_us = %0.2f", (mark[FREQ] - mark[BAND]) / 1000.0);
            $display("state_freq_us = %0.2f", (mark[ACQUIRE] - mark[FREQ]) / 1000.0);
            $display("state_acquire_us = %0.2f", (mark[TRIM] - mark[ACQUIRE]) / 1000.0);
            $display("state_trim_us = %0.2f", (mark[INJECT] - mark[TRIM]) / 1000.0);
            $display("state_inject_us = %0.2f", (start_time + found * 1000.0 - mark[INJECT]) / 1000.0);
        end
    endtask

    task automatic out_of_range(input int ratio_value, input real target_mhz);
        bit held;
        power_up(ratio_value, target_mhz / ratio_value, 0.0, 1.0, 0.143);
        check_held(5, $sformatf("N*f_ref = %0.0f MHz", target_mhz), held);
        if (!held) range_held = 1'b0;
    endtask

    task automatic at_limit(input int ratio_value, input real target_mhz, input real pclk_ppm, input real ref_ppm);
        real found;
        logic [31:0] value;
        power_up(ratio_value, target_mhz / ratio_value * (1.0 + ref_ppm * 1.0e-6), pclk_ppm, 1.0, 0.143);
        wait_status(3, 60.0, found);
        bus_read(STATUS, value);
        check(found > 0.0 && !value[5] && !value[6],
              $sformatf("N*f_ref = %0.0f MHz, pclk %+0.0f ppm, reference %+0.0f ppm: lock (%0.2f us)",
                        target_mhz, pclk_ppm, ref_ppm, found));
    endtask

    task automatic calibration_failure(input int ratio_value, input real ring_factor, input real edge_ns, input string label);
        bit held;
        power_up(ratio_value, 50.0, 0.0, ring_factor, edge_ns);
        check_held(6, label, held);
    endtask

    // The ring slows once the band is chosen, as after a supply step: the
    // fine code rails in ACQUIRE and the band steps up, three times at most.
    task automatic band_steps(input real ring_factor, input bit error_expected, input string label);
        bit  reached;
        bit  held;
        real found;
        int  band_then;
        logic [31:0] value;
        power_up(16, 50.0, 0.0, 1.0, 0.143);
        wait_state(FREQ, 20.0, reached);
        check(reached, $sformatf("%s: FREQ reached", label));
        band_then  = band;
        ring_scale = ring_factor;
        if (error_expected) begin
            check_held(6, label, held);
            check(band == band_then + 3, $sformatf("%s: three band steps (%0d to %0d)", label, band_then, band));
        end else begin
            wait_status(3, 40.0, found);
            bus_read(STATUS, value);
            check(found >= 0.0 && band > band_then, $sformatf("%s: locked in a higher band (%0d to %0d)", label, band_then, band));
            check(!value[5] && !value[6], $sformatf("%s: no error flag", label));
            if (found >= 0.0) check_lock_quality(16, label);
        end
    endtask

    // Stops the reference in a chosen state; BAND steps are picked by the
    // search bit under trial.  A stop that ends off the reference's own grid
    // returns it at another phase of the ring.
    task automatic stop_in(input int ratio_value, input int wanted, input int step, input bit level,
                           input real length_ns = 2000.0);
        bit reached;
        real found;
        real restart;
        int  only;
        int  band_then;
        int  fine_then;
        int  code_then;
        logic [31:0] value;
        string label;
        label = $sformatf("stop %s in %s%s at N = %0d", level ? "high" : "low", state_name(wanted),
                          wanted == BAND ? $sformatf(" step %0d", step) : "", ratio_value);
        if ($value$plusargs("stop_state=%d", only) && only != wanted) return;
        if ($value$plusargs("stop_level=%d", only) && only != level) return;
        if ($value$plusargs("stop_ratio=%d", only) && only != ratio_value) return;
        power_up(ratio_value, 50.0, 0.0, 1.0, 0.143);
        reached = 1'b0;
        while ($realtime - start_time < 50000.0 && !reached) begin
            @(posedge clk_ref);
            if (dut.sequencer.state == wanted &&
                (wanted != BAND || (dut.sequencer.bit_index == 3'(4 - step) && dut.sequencer.measure == 2'd2)))
                reached = 1'b1;
            if (wanted == INJECT && reached) begin
                wait_status(3, 20.0, found);
                reached = found >= 0.0;
            end
        end
        check(reached, $sformatf("%s: state reached", label));
        if (!reached) return;
        repeat (10) @(posedge clk_ref);
        stop_level  = level;
        stop_length = length_ns;
        stopping    = 1'b1;
        #1500.0;
        bus_read(STATUS, value);
        check(value[8] && !inj_en, $sformatf("%s: loss reported and injection off while stopped", label));
        band_then = band;
        fine_then = fine_code();
        code_then = code;
        wait (!stopping);

        // the status must first show the loss, then the lock again
        wait_state(HOLD, 2.0, reached);
        check(reached, $sformatf("%s: HOLD entered", label));
        check(band == band_then && fine_code() == fine_then && code == code_then,
              $sformatf("%s: codes held through the return", label));
        do bus_read(STATUS, value); while (value[3] || value[2:0] == 3'(INJECT));
        wait_status(3, 40.0, found);
        if (found >= 0.0) found = ($realtime - ref_returned) / 1000.0;
        bus_read(STATUS, value);
        check(!value[5] && !value[6], $sformatf("%s: no error flag", label));
        $display("note %s: locked %0.2f us after the return", label, found);

        // Before the first lock the cold start's budget holds, the stop
        // itself not counted; after it the relock budget does.
        if (wanted != INJECT) begin
            restart = found < 0.0 ? 1.0e3 : ($realtime - start_time - stop_length) / 1000.0;
            check(found >= 0.0 && restart <= 40.0, $sformatf("%s: lock within the cold start's 40 us (%0.2f us)", label, restart));
            if (restart > restart_worst) restart_worst = restart;
            if (wanted != BIAS && wanted != BAND && found > return_worst) return_worst = found;
        end else begin
            check(found >= 0.0 && found <= 10.0, $sformatf("%s: relock within 10 us (%0.2f us)", label, found));
            if (found < 0.0) found = 1.0e3;
            if (found > relock_worst) relock_worst = found;
        end
    endtask

    task automatic ratio_change(input bit in_hold);
        real found;
        bit reached;
        bit band_seen;
        logic error;
        logic [31:0] value;
        string label;
        label = in_hold ? "ratio written in HOLD" : "ratio written in INJECT";
        power_up(16, 50.0, 0.0, 1.0, 0.143);
        wait_status(3, 60.0, found);
        check(found >= 0.0, $sformatf("%s: first lock", label));
        if (in_hold) begin
            stop_level  = 1'b0;
            stop_length = 2000.0;
            stopping    = 1'b1;
            wait (!stopping);
            wait_state(HOLD, 2.0, reached);
            check(reached, $sformatf("%s: HOLD entered", label));
        end
        injection_seen = 1'b0;
        bus_write(RATIO, 32'd12, error);
        check(!error, $sformatf("%s: ratio 12 accepted", label));
        wait_state(BAND, 2.0, band_seen);
        check(band_seen, $sformatf("%s: restart at BAND", label));
        check(!dut.sequencer.band_valid, $sformatf("%s: band_valid cleared", label));
        check(!inj_en, $sformatf("%s: injection stopped", label));
        do bus_read(STATUS, value); while (value[3]);
        wait_status(3, 40.0, found);
        check(found >= 0.0, $sformatf("%s: lock at N = 12 (%0.2f us)", label, found));
        if (found >= 0.0) check_lock_quality(12, label);
    endtask

    task automatic refused_writes();
        real found;
        logic error;
        logic [31:0] value;
        power_up(12, 50.0, 0.0, 1.0, 0.143);
        wait_status(3, 60.0, found);
        for (int attempt = 0; attempt < 2; attempt++) begin
            bus_write(RATIO, attempt == 0 ? 32'd7 : 32'd17, error);
            check(error, $sformatf("ratio %0d refused on the bus", attempt == 0 ? 7 : 17));
            bus_read(RATIO, value);
            check(value == 32'd12, $sformatf("ratio %0d refused: ratio still %0d", attempt == 0 ? 7 : 17, value));
            bus_read(STATUS, value);
            check(value[7], $sformatf("ratio %0d refused: sticky error bit", attempt == 0 ? 7 : 17));
        end
        #2000.0;
        bus_read(STATUS, value);
        check(value[7] && value[3], "refused ratios: error bit kept, lock kept");
        check(ratio == 5'd12 && dut.sequencer.state == INJECT, "refused ratios: no restart");
        bus_write(STATUS, 32'h80, error);
        bus_read(STATUS, value);
        check(!value[7], "ratio error bit cleared by writing one");
    endtask

    // The ring slows by 4% while injecting: the fine code reaches its rail,
    // the band steps up and the loop locks again without an error.
    task automatic drift();
        real found;
        int  band_then;
        int  rail_cycles;
        logic [31:0] value;
        power_up(16, 50.0, 0.0, 1.0, 0.143);
        wait_status(3, 60.0, found);
        check(found >= 0.0, "drift: first lock");
        band_then = band;
        rail_cycles = 0;
        fork
            begin : ramp
                for (int step = 1; step <= 400; step++) begin
                    #100.0 ring_scale = 1.0 - 0.04 * step / 400.0;
                end
            end
            forever begin
                @(posedge clk_ref);
                if (dut.sequencer.state == INJECT && (fine_code() == 1023 || fine_code() == 0)) rail_cycles++;
            end
        join_any
        disable fork;
        wait_status(3, 20.0, found);
        bus_read(STATUS, value);
        check(found >= 0.0 && band > band_then, $sformatf("drift: locked again in a higher band (%0d to %0d)", band_then, band));
        check(!value[5] && !value[6], "drift: no error flag");
        check(rail_cycles <= 4, $sformatf("drift: %0d cycles on a rail while injecting", rail_cycles));
        if (found >= 0.0) check_lock_quality(16, "drift");
    endtask

    // Manual codes reach the DCO, DTC and divider unchanged, and leaving
    // the manual mode starts the loop again.
    task automatic manual_codes();
        real found;
        logic error;
        logic [31:0] value;
        power_up(16, 50.0, 0.0, 1.0, 0.143);
        #2000.0;
        bus_write(MANUAL, {1'b1, 8'd0, 1'b0, 7'd50, 10'd300, 5'd20}, error);
        #1000.0;
        check(band == 5'd20 && fine_code() == 300 && code == 7'd50 && !inj_en && dut.sequencer.state == BIAS,
              $sformatf("manual codes: band %0d fine %0d trim %0d", band, fine_code(), code));
        bus_read(CODES, value);
        check(value == {10'd0, 7'd50, 10'd300, 5'd20}, $sformatf("manual codes read back as %h", value));
        bus_write(MANUAL, 32'd0, error);
        wait_status(3, 60.0, found);
        check(found >= 0.0, "manual mode left: lock");
    endtask

    // ------------------------------------------------------------ sequence
    // A run that hangs must not look like a pass, so the watchdog ends it
    // before the finish line is printed.
    initial begin
        #5.0e6;
        $display("FAIL watchdog: the cases did not finish in 5 ms of simulated time");
        $fatal(1, "crisp_digital_tb did not finish");
    end

    string group = "all";

    initial begin
        void'($value$plusargs("group=%s", group));
        trace = $test$plusargs("trace");

        if (group == "all" || group == "start") begin
            // trim codes near both ends of the DTC's range and in between
            cold_start(8, -0.052);
            cold_start(12, 0.143);
            cold_start(16, 0.256);
            $display("freq_preset_pct = %0.2f", preset_worst);
        end

        if (group == "all" || group == "range") begin
            out_of_range(8, 380.0);
            out_of_range(8, 396.0);
            out_of_range(16, 804.0);
            out_of_range(16, 840.0);
            out_of_range(16, 1600.0);
            $display("range_error_held = %0d", range_held);
            at_limit(8, 400.0, 100.0, -100.0);
            at_limit(8, 400.0, -100.0, 100.0);
            at_limit(16, 800.0, -100.0, 100.0);
            at_limit(16, 800.0, 100.0, -100.0);
            calibration_failure(16, 0.6, 0.143, "top band short of 800 MHz");
            calibration_failure(8, 2.0, 0.143, "bottom band above 400 MHz");
            calibration_failure(8, 1.0, 0.450, "trim beyond the DTC's range");
            band_steps(0.93, 1'b0, "ring 7% slow after BAND");
            band_steps(0.70, 1'b1, "ring 30% slow after BAND");
        end

        if (group == "all" || group == "stop") begin
            for (int pass = 0; pass < 2; pass++) begin
                for (int level = 0; level < 2; level++) begin
                    stop_in(pass == 0 ? 8 : 16, BIAS, 0, level[0]);
                    for (int step = 0; step < 5; step++) stop_in(pass == 0 ? 8 : 16, BAND, step, level[0]);
                    stop_in(pass == 0 ? 8 : 16, FREQ, 0, level[0]);
                    stop_in(pass == 0 ? 8 : 16, ACQUIRE, 0, level[0]);
                    stop_in(pass == 0 ? 8 : 16, TRIM, 0, level[0]);
                    stop_in(pass == 0 ? 8 : 16, INJECT, 0, level[0]);
                end
            end
            // the reference back at eight phases of the ring
            for (int phase = 1; phase < 8; phase++)
                stop_in(16, INJECT, 0, 1'b0, 2000.0 + phase * 2.5);
            $display("relock_us = %0.2f", relock_worst);
            $display("return_relock_us = %0.2f", return_worst);
            $display("restart_lock_us = %0.2f", restart_worst);
        end

        if (group == "all" || group == "host") begin
            ratio_change(1'b1);
            ratio_change(1'b0);
            refused_writes();
            drift();
            manual_codes();
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("finished %s", group);
        $finish;
    end

endmodule
