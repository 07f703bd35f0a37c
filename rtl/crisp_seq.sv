// =============================================================================
// crisp_seq.sv -- start-up and mode sequencer
// =============================================================================

`timescale 1ns / 1ps

module crisp_seq (
    input  logic        clk,
    input  logic        rst_n,

    // host
    input  logic        ratio_restart,
    input  logic        manual,
    input  logic [4:0]  manual_band,
    input  logic [9:0]  manual_fine,
    input  logic [6:0]  manual_code,
    input  logic        manual_inject,
    input  logic [1:0]  final_gear,
    input  logic [7:0]  freq_gain,

    // monitors
    input  logic        lost,
    input  logic        monitor_valid,
    input  logic        monitor_low,
    input  logic        monitor_high,
    input  logic        count_valid,
    input  logic [11:0] count,

    // loop
    input  logic [9:0]  fine,
    input  logic        decision,
    input  logic        lock_pass,
    input  logic        lost_lock,
    input  logic        rail_low,
    input  logic        rail_high,
    input  logic        trim_done,
    input  logic        trim_rail,

    output logic [2:0]  state,
    output logic [4:0]  band,
    output logic        window,
    output logic        monitor_window,
    output logic        inject,
    output logic        probe,
    output logic        restart,
    output logic [1:0]  gear,
    output logic        load,
    output logic [9:0]  preset,
    output logic        trim_start,
    output logic        trim_take,
    output logic        trim_load,
    output logic [6:0]  trim_preset,
    output logic        lock_enable,
    output logic        acknowledge,
    output logic        band_valid,
    output logic        range_error,
    output logic        cal_error
);

    // ------------------------------------------------------------ states
    localparam logic [2:0] BIAS    = 3'd0;
    localparam logic [2:0] BAND    = 3'd1;
    localparam logic [2:0] FREQ    = 3'd2;
    localparam logic [2:0] ACQUIRE = 3'd3;
    localparam logic [2:0] TRIM    = 3'd4;
    localparam logic [2:0] INJECT  = 3'd5;
    localparam logic [2:0] HOLD    = 3'd6;
    localparam logic [2:0] ERROR   = 3'd7;

    // ------------------------------------------------------------ timing, in reference cycles
    localparam int BIAS_CYCLES    = 50;
    localparam int SETTLE_CYCLES  = 2;
    localparam int SHORT_WINDOW   = 32;
    localparam int LONG_WINDOW    = 128;
    localparam int LOCK_WINDOW    = 32;
    localparam int MONITOR_WINDOW = 128;
    localparam int COUNT_TIMEOUT  = 64;
    localparam int GEAR_CYCLES    = 24;
    localparam int SLEW_RUN       = 8;
    localparam int ACQUIRE_LIMIT  = 640;
    localparam int HOLD_CYCLES    = 8;
    localparam int PROBE_CYCLES   = 13;
    localparam int BAND_STEPS     = 3;

    // ------------------------------------------------------------ measurement phases
    localparam logic [1:0] IDLE   = 2'd0;
    localparam logic [1:0] SETTLE = 2'd1;
    localparam logic [1:0] OPEN   = 2'd2;
    localparam logic [1:0] WAIT   = 2'd3;

    logic [1:0]  measure;
    logic [7:0]  measure_timer;
    logic [7:0]  measure_length;
    logic        measured;
    logic        slow;

    logic [10:0] timer;
    logic [7:0]  monitor_timer;
    logic        monitor_pending;
    logic        monitor_good;
    logic [2:0]  bit_index;
    logic        band_zero_check;
    logic        search_done;
    logic        freq_second;
    logic        returning;
    logic        code_good;
    logic        coarse_done;
    logic        trim_valid;
    logic [1:0]  band_steps;
    logic [3:0]  probe_phase;
    logic        gears_done;
    logic [1:0]  acquire_gear;
    logic [5:0]  dwell;
    logic [3:0]  run;
    logic        last_decision;
    logic        hold_load;
    logic [9:0]  hold_code;

    assign measured = measure == WAIT && count_valid;
    assign slow     = count < 12'(measure_length);
    assign window   = measure == OPEN;

    // ------------------------------------------------------------ FREQ code step
    // The count error over the window, times the LSBs per count, moves the
    // fine code.  A 32-cycle window counts a quarter as many cycles.  After
    // a reference loss a code that had locked is kept, and FREQ ends, when
    // its short count is within the synchroniser's one count.
    logic signed [13:0] count_error;
    logic        [9:0]  gain;
    logic signed [24:0] code_target;
    logic        [9:0]  code_step;

    assign count_error = $signed({6'd0, measure_length}) - $signed({2'd0, count});
    assign gain        = measure_length == 8'(SHORT_WINDOW) ? {freq_gain, 2'd0} : {2'd0, freq_gain};
    assign code_target = $signed({15'd0, hold_code}) + count_error * $signed({1'b0, gain});
    assign code_step   = returning && count_error >= -1 && count_error <= 1 ? hold_code
                       : code_target < 0 ? 10'd0 : code_target > 1023 ? 10'd1023 : code_target[9:0];

    // ------------------------------------------------------------ loop controls
    // A lost reference freezes the codes at once, before the sequencer has
    // seen an edge, because the first edge back may be a fall.
    always_comb begin
        load        = hold_load || lost;
        preset      = hold_load ? hold_code : fine;
        inject      = state == INJECT || (state == BIAS && manual && manual_inject);
        probe       = state == TRIM && probe_phase == 4'd0;
        trim_take   = state == TRIM && probe_phase == 4'd3 && !lost;
        lock_enable = (state == ACQUIRE && gears_done) || state == INJECT;
        gear        = state == ACQUIRE ? acquire_gear : final_gear;
    end

    // ------------------------------------------------------------ ACQUIRE gears
    // Each gear halves the gains after GEAR_CYCLES without a long run of
    // equal decisions.  A run means the phase is still slewing, so the
    // dwell starts again rather than slowing a loop that has not settled.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acquire_gear  <= '0;
            dwell         <= '0;
            run           <= '0;
            last_decision <= 1'b0;
        end else if (state != ACQUIRE || hold_load) begin
            acquire_gear  <= '0;
            dwell         <= '0;
            run           <= '0;
        end else begin
            last_decision <= decision;
            run           <= decision != last_decision ? 4'd0 : (run == 4'hf ? run : run + 4'd1);
            if (run >= 4'(SLEW_RUN)) begin
                dwell <= '0;
            end else if (dwell == 6'(GEAR_CYCLES - 1)) begin
                dwell <= '0;
                if (acquire_gear != final_gear) acquire_gear <= acquire_gear + 2'd1;
            end else begin
                dwell <= dwell + 6'd1;
            end
        end
    end

    assign gears_done = state == ACQUIRE && acquire_gear == final_gear;

    // ------------------------------------------------------------ sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= BIAS;
            band            <= 5'd16;
            measure         <= IDLE;
            measure_timer   <= '0;
            measure_length  <= 8'(SHORT_WINDOW);
            timer           <= '0;
            monitor_window  <= 1'b0;
            monitor_timer   <= '0;
            monitor_pending <= 1'b0;
            monitor_good    <= 1'b0;
            bit_index       <= 3'd4;
            band_zero_check <= 1'b0;
            search_done     <= 1'b0;
            freq_second     <= 1'b0;
            returning       <= 1'b0;
            code_good       <= 1'b0;
            coarse_done     <= 1'b0;
            trim_valid      <= 1'b0;
            band_steps      <= '0;
            probe_phase     <= '0;
            hold_load       <= 1'b1;
            hold_code       <= 10'd512;
            restart         <= 1'b0;
            trim_start      <= 1'b0;
            trim_load       <= 1'b0;
            trim_preset     <= 7'd64;
            acknowledge     <= 1'b0;
            band_valid      <= 1'b0;
            range_error     <= 1'b0;
            cal_error       <= 1'b0;
        end else begin
            restart    <= 1'b0;
            trim_start <= 1'b0;
            trim_load  <= 1'b0;
            timer      <= timer == 11'h7ff ? timer : timer + 11'd1;

            // count windows
            case (measure)
                SETTLE: if (measure_timer == 8'(SETTLE_CYCLES - 1)) begin
                            measure       <= OPEN;
                            measure_timer <= '0;
                        end else begin
                            measure_timer <= measure_timer + 8'd1;
                        end
                OPEN:   if (measure_timer == measure_length - 8'd1) begin
                            measure       <= WAIT;
                            measure_timer <= '0;
                        end else begin
                            measure_timer <= measure_timer + 8'd1;
                        end
                WAIT:   if (count_valid) measure <= IDLE;
                        else if (measure_timer != 8'hff) measure_timer <= measure_timer + 8'd1;
                default: ;
            endcase

            // reference monitor window
            if (monitor_window) begin
                monitor_timer <= monitor_timer + 8'd1;
                if (monitor_timer == 8'(MONITOR_WINDOW - 1)) monitor_window <= 1'b0;
            end
            if (monitor_valid && monitor_pending && !monitor_window) begin
                monitor_pending <= 1'b0;
                monitor_good    <= !monitor_low && !monitor_high;
            end

            if ((ratio_restart && state != BIAS) || (manual && state != BIAS && state != HOLD)) begin
                // an accepted ratio starts over, as does the manual mode
                state           <= manual ? BIAS : BAND;
                timer           <= '0;
                band_valid      <= 1'b0;
                trim_valid      <= 1'b0;
                code_good       <= 1'b0;
                coarse_done     <= 1'b0;
                range_error     <= 1'b0;
                cal_error       <= 1'b0;
                acknowledge     <= 1'b0;
                monitor_window  <= 1'b0;
                monitor_pending <= 1'b0;
                measure         <= IDLE;
                if (!manual) begin
                    band            <= 5'd16;
                    bit_index       <= 3'd4;
                    band_zero_check <= 1'b0;
                    search_done     <= 1'b0;
                    band_steps      <= '0;
                    hold_load       <= 1'b1;
                    hold_code       <= 10'd512;
                    trim_load       <= 1'b1;
                    trim_preset     <= 7'd64;
                    monitor_window  <= 1'b1;
                    monitor_timer   <= '0;
                    monitor_pending <= 1'b1;
                    measure         <= SETTLE;
                    measure_timer   <= '0;
                    measure_length  <= 8'(SHORT_WINDOW);
                end
            end else if (lost && state != HOLD) begin
                // reference lost: freeze and wait for the acknowledge to clear it
                if (state != ERROR) state <= HOLD;
                timer           <= '0;
                measure         <= IDLE;
                monitor_window  <= 1'b0;
                monitor_pending <= 1'b0;
                hold_load       <= 1'b1;
                hold_code       <= fine;
                acknowledge     <= 1'b1;
            end else begin
                case (state)
                    // ------------------------------------------------ BIAS
                    BIAS: begin
                        if (manual) begin
                            band        <= manual_band;
                            hold_load   <= 1'b1;
                            hold_code   <= manual_fine;
                            trim_load   <= 1'b1;
                            trim_preset <= manual_code;
                            timer       <= '0;
                        end else if (timer == 11'(BIAS_CYCLES - 1)) begin
                            state           <= BAND;
                            band            <= 5'd16;
                            bit_index       <= 3'd4;
                            band_zero_check <= 1'b0;
                            search_done     <= 1'b0;
                            hold_load       <= 1'b1;
                            hold_code       <= 10'd512;
                            monitor_window  <= 1'b1;
                            monitor_timer   <= '0;
                            monitor_pending <= 1'b1;
                            measure         <= SETTLE;
                            measure_timer   <= '0;
                            measure_length  <= 8'(SHORT_WINDOW);
                        end
                    end

                    // ------------------------------------------------ BAND
                    BAND: begin
                        if (!monitor_pending && !monitor_good) begin
                            range_error <= 1'b1;
                            state       <= ERROR;
                            measure     <= IDLE;
                        end else if (measure == WAIT && measure_timer == 8'(COUNT_TIMEOUT)) begin
                            cal_error <= 1'b1;
                            state     <= ERROR;
                            measure   <= IDLE;
                        end else if (search_done) begin
                            if (!monitor_pending) begin
                                band_valid     <= 1'b1;
                                state          <= FREQ;
                                timer          <= '0;
                                freq_second    <= 1'b0;
                                measure        <= SETTLE;
                                measure_timer  <= '0;
                                measure_length <= 8'(SHORT_WINDOW);
                            end
                        end else if (measured) begin
                            if (band_zero_check) begin
                                // band 0 itself is still too fast
                                if (!slow) begin
                                    cal_error <= 1'b1;
                                    state     <= ERROR;
                                end else begin
                                    search_done <= 1'b1;
                                end
                            end else if (bit_index == 3'd0) begin
                                if (!slow) band[0] <= 1'b0;
                                if (band == 5'd31 && slow) begin
                                    cal_error <= 1'b1;
                                    state     <= ERROR;
                                end else if (band == 5'd1 && !slow) begin
                                    band_zero_check <= 1'b1;
                                    measure         <= SETTLE;
                                    measure_timer   <= '0;
                                    measure_length  <= 8'(LONG_WINDOW);
                                end else begin
                                    search_done <= 1'b1;
                                end
                            end else begin
                                if (!slow) band[bit_index] <= 1'b0;
                                band[bit_index - 3'd1] <= 1'b1;
                                bit_index      <= bit_index - 3'd1;
                                measure        <= SETTLE;
                                measure_timer  <= '0;
                                measure_length <= bit_index > 3'd2 ? 8'(SHORT_WINDOW) : 8'(LONG_WINDOW);
                            end
                        end
                    end

                    // ------------------------------------------------ FREQ
                    FREQ: begin
                        if (measure == WAIT && measure_timer == 8'(COUNT_TIMEOUT)) begin
                            cal_error <= 1'b1;
                            state     <= ERROR;
                            measure   <= IDLE;
                        end else if (measured) begin
                            hold_code   <= code_step;
                            returning   <= 1'b0;
                            coarse_done <= 1'b1;
                            if (!freq_second && !(returning && count_error >= -1 && count_error <= 1)) begin
                                freq_second    <= 1'b1;
                                measure        <= SETTLE;
                                measure_timer  <= '0;
                                measure_length <= 8'(LONG_WINDOW);
                            end else begin
                                freq_second <= 1'b1;
                                // align the divider, then hand the code to the loop
                                restart <= 1'b1;
                                timer   <= '0;
                            end
                        end else if (freq_second && measure == IDLE && timer == 11'd2) begin
                            state     <= ACQUIRE;
                            returning <= 1'b0;
                            hold_load <= 1'b0;
                            timer     <= '0;
                        end
                    end

                    // ------------------------------------------------ ACQUIRE
                    ACQUIRE: begin
                        if (gears_done && measure == IDLE && !lock_pass) begin
                            measure        <= SETTLE;
                            measure_timer  <= 8'(SETTLE_CYCLES - 1);
                            measure_length <= 8'(LOCK_WINDOW);
                        end
                        if (rail_low || rail_high || timer == 11'(ACQUIRE_LIMIT)) begin
                            step_band(rail_high, rail_low);
                        end else if (lock_pass) begin
                            measure   <= IDLE;
                            code_good <= 1'b1;
                            if (trim_valid) begin
                                state <= INJECT;
                            end else begin
                                state       <= TRIM;
                                trim_start  <= 1'b1;
                                probe_phase <= 4'd10;
                            end
                        end
                    end

                    // ------------------------------------------------ TRIM
                    TRIM: begin
                        probe_phase <= probe_phase == 4'(PROBE_CYCLES - 1) ? 4'd0 : probe_phase + 4'd1;
                        if (rail_low || rail_high) begin
                            step_band(rail_high, rail_low);
                        end else if (trim_rail) begin
                            cal_error <= 1'b1;
                            state     <= ERROR;
                            hold_load <= 1'b1;
                            hold_code <= fine;
                        end else if (trim_done && probe_phase == 4'd6) begin
                            trim_valid <= 1'b1;
                            state      <= INJECT;
                        end
                    end

                    // ------------------------------------------------ INJECT
                    INJECT: begin
                        if (measure == IDLE) begin
                            measure        <= SETTLE;
                            measure_timer  <= 8'(SETTLE_CYCLES - 1);
                            measure_length <= 8'(LOCK_WINDOW);
                        end
                        // band steps count within one acquisition only, so a
                        // slow drift across several bands is never an error
                        if (lock_pass) band_steps <= '0;
                        if (rail_low || rail_high) begin
                            step_band(rail_high, rail_low);
                        end else if (lost_lock) begin
                            state   <= ACQUIRE;
                            measure <= IDLE;
                            timer   <= '0;
                        end
                    end

                    // ------------------------------------------------ HOLD
                    HOLD: begin
                        if (!lost && timer >= 11'(HOLD_CYCLES)) begin
                            acknowledge    <= 1'b0;
                            band_steps     <= '0;
                            timer          <= '0;
                            measure        <= SETTLE;
                            measure_timer  <= '0;
                            measure_length <= 8'(SHORT_WINDOW);
                            if (band_valid) begin
                                // A code that has held lock needs only the short
                                // count, and one that FREQ has moved once only the
                                // long count.
                                state          <= FREQ;
                                freq_second    <= !code_good && coarse_done;
                                returning      <= code_good;
                                measure_length <= !code_good && coarse_done ? 8'(LONG_WINDOW) : 8'(SHORT_WINDOW);
                            end else begin
                                state           <= BAND;
                                band            <= 5'd16;
                                bit_index       <= 3'd4;
                                band_zero_check <= 1'b0;
                                search_done     <= 1'b0;
                                hold_code       <= 10'd512;
                                coarse_done     <= 1'b0;
                                monitor_window  <= 1'b1;
                                monitor_timer   <= '0;
                                monitor_pending <= 1'b1;
                            end
                        end
                    end

                    // ------------------------------------------------ ERROR
                    default: begin
                        measure     <= IDLE;
                        hold_load   <= 1'b1;
                        acknowledge <= lost;
                    end
                endcase
            end
        end
    end

    // ------------------------------------------------------------ band step on a rail
    // A rail moves the band one step toward it and measures again in FREQ.
    // The fourth step, or a rail at the band's own end, is a calibration error.
    task automatic step_band(input logic up, input logic down);
        measure   <= IDLE;
        hold_load <= 1'b1;
        if (band_steps == 2'(BAND_STEPS) || (up && band == 5'd31) || (down && band == 5'd0)) begin
            cal_error <= 1'b1;
            state     <= ERROR;
            hold_code <= fine;
        end else begin
            code_good      <= 1'b0;
            coarse_done    <= 1'b0;
            band_steps     <= band_steps + 2'd1;
            state          <= FREQ;
            freq_second    <= 1'b0;
            timer          <= '0;
            hold_code      <= 10'd512;
            measure        <= SETTLE;
            measure_timer  <= '0;
            measure_length <= 8'(SHORT_WINDOW);
            if (up)        band <= band + 5'd1;
            else if (down) band <= band - 5'd1;
        end
    endtask

endmodule
