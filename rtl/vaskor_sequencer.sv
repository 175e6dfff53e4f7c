// =============================================================================
// vaskor_sequencer.sv   Band search, DAC trim, lock and wake sequencer
// =============================================================================
module vaskor_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ref_tick,
    input  logic        ref_lost,
    input  logic        window_done,
    input  logic [13:0] window_count,
    input  logic        restart_request,
    input  logic        idle_request,
    input  logic [7:0]  dac,
    input  logic        dac_full,
    input  logic        dac_empty,
    output logic [2:0]  state,
    output logic [2:0]  band,
    output logic        lock,
    output logic        cal_fail,
    output logic        rx_en,
    output logic        prop_en,
    output logic        integrate,
    output logic        code_load,
    output logic [7:0]  load_code,
    output logic        window_restart
);

    // -------------------------------------------------------------------------
    // Bounds
    // -------------------------------------------------------------------------
    // Frequency detector counts
    localparam logic [13:0] TARGET_COUNT        = 14'd5120;
    localparam logic [13:0] FREQ_EXIT_COUNTS    = 14'd2;
    localparam logic [13:0] LOCK_COUNTS         = 14'd5;
    localparam logic [13:0] UNLOCK_COUNTS       = 14'd6;
    localparam logic [13:0] SEARCH_TWICE_COUNTS = 14'd6;
    localparam logic [13:0] SEARCH_ONCE_COUNTS  = 14'd8;

    // Windows and timers
    localparam logic [2:0]  FREQ_WINDOWS        = 3'd6;
    localparam logic [6:0]  STARTUP_REF_CYCLES  = 7'd107;
    localparam logic [6:0]  WAKE_REF_CYCLES     = 7'd53;

    // DAC codes a count, in units of 1/256 (167/256 is 1/1.533)
    localparam logic [7:0]  FREQ_GAIN           = 8'd167;
    localparam logic [8:0]  STEP_ERROR_LIMIT    = 9'd511;

    // Parked codes
    localparam logic [2:0]  START_BAND          = 3'd4;
    localparam logic [7:0]  START_CODE          = 8'd128;

    // Band step in TRACK, re-armed by a window ending inside these codes
    localparam logic [7:0]  REARM_LOW_CODE      = 8'd64;
    localparam logic [7:0]  REARM_HIGH_CODE     = 8'd191;

    // State codes
    localparam logic [2:0]  RESET               = 3'd0;
    localparam logic [2:0]  SEARCH              = 3'd1;
    localparam logic [2:0]  FREQ                = 3'd2;
    localparam logic [2:0]  TRACK               = 3'd3;
    localparam logic [2:0]  IDLE                = 3'd4;
    localparam logic [2:0]  WAKE                = 3'd5;
    localparam logic [2:0]  FAIL                = 3'd6;

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------
    logic        ref_lost_last;
    logic [6:0]  timer;
    logic        startup;
    logic [2:0]  search_mask;
    logic [2:0]  freq_windows;
    logic        drift_strike;
    logic        band_stepped;

    // Code held at an end of the DAC through the open window, and the result
    // of the last complete window
    logic        top_run;
    logic        top_limit;
    logic        bottom_run;
    logic        bottom_limit;
    logic        pinned_top;
    logic        pinned_bottom;

    // Tightest fast and slow points measured, bands in SEARCH and codes in FREQ
    logic        fast_seen;
    logic [7:0]  fast_point;
    logic [13:0] fast_magnitude;
    logic        slow_seen;
    logic [7:0]  slow_point;
    logic [13:0] slow_magnitude;
    logic        above_slow;
    logic        below_fast;

    // Window result and FREQ step pipeline
    logic        measured;
    logic        error_fast;
    logic [13:0] error_magnitude;
    logic [8:0]  step_error;
    logic [12:0] step_high;
    logic [12:0] step_low;
    logic [7:0]  freq_step;
    logic [8:0]  room_down;
    logic [8:0]  room_up;
    logic [7:0]  freq_code;
    logic        freq_seed;
    logic        freq_scaled;
    logic        freq_stepped;
    logic        freq_apply;

    // Next values
    logic [2:0]  state_next;
    logic [2:0]  band_next;
    logic        lock_next;
    logic [6:0]  timer_next;
    logic        startup_next;
    logic [2:0]  search_mask_next;
    logic [2:0]  freq_windows_next;
    logic        drift_strike_next;
    logic        band_stepped_next;
    logic        fast_seen_next;
    logic [7:0]  fast_point_next;
    logic [13:0] fast_magnitude_next;
    logic        slow_seen_next;
    logic [7:0]  slow_point_next;
    logic [13:0] slow_magnitude_next;
    logic        freq_seed_next;
    logic        freq_start_next;
    logic        code_load_next;
    logic [7:0]  load_code_next;
    logic        restart_next;
    logic        enter_search;

    // -------------------------------------------------------------------------
    // Window result
    // -------------------------------------------------------------------------
    logic        count_fast;
    logic [13:0] count_magnitude;

    assign count_fast      = window_count > TARGET_COUNT;
    assign count_magnitude = count_fast ? window_count - TARGET_COUNT
                                        : TARGET_COUNT - window_count;

    // -------------------------------------------------------------------------
    // FREQ step
    // -------------------------------------------------------------------------
    // The step is error * FREQ_GAIN / 256, rounded, kept within 1 to 255. The
    // product is split by gain nibble, with the rounding half in the low part,
    // and summed in the next cycle, so no cycle holds a whole multiplier.
    logic [16:0] step_product;
    logic [8:0]  step_rounded;
    logic [7:0]  step_limited;

    assign step_product = {step_high, 4'd0} + {4'd0, step_low};
    assign step_rounded = step_product[16:8];
    assign step_limited = (step_rounded == 9'd0)   ? 8'd1
                        : (step_rounded > 9'd255) ? 8'd255
                        : step_rounded[7:0];

    // -------------------------------------------------------------------------
    // FREQ target code
    // -------------------------------------------------------------------------
    // The step is held inside the codes already bracketed, so a step that
    // overshoots across a large DAC step closes onto adjacent codes instead of
    // swinging around them. The room to each bracket is registered a cycle
    // ahead, so the bound is a compare beside the add and not after it.
    logic [8:0] code_down;
    logic [8:0] code_up;
    logic [7:0] target_down;
    logic [7:0] target_up;
    logic       past_slow;
    logic       past_fast;
    logic [7:0] freq_target;

    assign code_down   = {1'b0, dac} - {1'b0, freq_step};
    assign code_up     = {1'b0, dac} + {1'b0, freq_step};
    assign target_down = code_down[8] ? 8'd0 : code_down[7:0];
    assign target_up   = code_up[8] ? 8'd255 : code_up[7:0];
    assign past_slow   = $signed({1'b0, freq_step}) >= $signed(room_down);
    assign past_fast   = $signed({1'b0, freq_step}) >= $signed(room_up);
    assign freq_target = error_fast
        ? ((slow_seen && past_slow) ? slow_point + 8'd1 : target_down)
        : ((fast_seen && past_fast) ? fast_point - 8'd1 : target_up);

    // -------------------------------------------------------------------------
    // Adjacent codes of opposite sign
    // -------------------------------------------------------------------------
    logic       adjacent;
    logic [7:0] kept_code;

    always_comb begin
        if (error_fast) begin
            adjacent  = slow_seen && above_slow;
            kept_code = (error_magnitude <= slow_magnitude) ? dac : slow_point;
        end else begin
            adjacent  = fast_seen && below_fast;
            kept_code = (error_magnitude <= fast_magnitude) ? dac : fast_point;
        end
    end

    // -------------------------------------------------------------------------
    // Band search step
    // -------------------------------------------------------------------------
    logic        search_fast_seen;
    logic [7:0]  search_fast_point;
    logic [13:0] search_fast_magnitude;
    logic        search_slow_seen;
    logic [7:0]  search_slow_point;
    logic [13:0] search_slow_magnitude;
    logic [2:0]  search_band;
    logic        chosen_fast;
    logic [7:0]  chosen_point;
    logic [13:0] chosen_magnitude;
    logic [2:0]  chosen_band;

    always_comb begin
        search_fast_seen      = fast_seen || error_fast;
        search_fast_point     = error_fast ? {5'd0, band} : fast_point;
        search_fast_magnitude = error_fast ? error_magnitude : fast_magnitude;
        search_slow_seen      = slow_seen || !error_fast;
        search_slow_point     = error_fast ? slow_point : {5'd0, band};
        search_slow_magnitude = error_fast ? slow_magnitude : error_magnitude;

        // A fast ring keeps the band bit under test and a slow one clears it
        if (error_fast)
            search_band = band | (search_mask >> 1);
        else
            search_band = (band & ~search_mask) | (search_mask >> 1);

        if (!search_slow_seen)
            chosen_fast = 1'b1;
        else if (!search_fast_seen)
            chosen_fast = 1'b0;
        else
            chosen_fast = search_fast_magnitude < search_slow_magnitude;

        chosen_point     = chosen_fast ? search_fast_point : search_slow_point;
        chosen_magnitude = chosen_fast ? search_fast_magnitude : search_slow_magnitude;
    end

    assign chosen_band = chosen_point[2:0];

    // -------------------------------------------------------------------------
    // Parked integral
    // -------------------------------------------------------------------------
    // A window is pinned at the top when the code stayed at 255 for all of it
    // and the accumulator reached its limit at least once. The limit is not
    // required on every word, because a single vote against the push takes
    // the accumulator off it without moving the code.
    logic at_top;
    logic at_bottom;
    logic top_run_now;
    logic top_limit_now;
    logic bottom_run_now;
    logic bottom_limit_now;
    logic step_faster;
    logic step_slower;
    logic rearm;

    assign at_top           = dac == 8'hFF;
    assign at_bottom        = dac == 8'h00;
    assign top_run_now      = top_run && at_top;
    assign top_limit_now    = top_limit || dac_full;
    assign bottom_run_now   = bottom_run && at_bottom;
    assign bottom_limit_now = bottom_limit || dac_empty;
    assign step_faster      = pinned_top && band != 3'd0 && !band_stepped;
    assign step_slower      = pinned_bottom && band != 3'd7 && !band_stepped;
    assign rearm            = dac >= REARM_LOW_CODE && dac <= REARM_HIGH_CODE;

    // -------------------------------------------------------------------------
    // Next state
    // -------------------------------------------------------------------------
    always_comb begin
        state_next          = state;
        band_next           = band;
        lock_next           = lock;
        timer_next          = timer;
        startup_next        = startup;
        search_mask_next    = search_mask;
        freq_windows_next   = freq_windows;
        drift_strike_next   = drift_strike;
        band_stepped_next   = band_stepped;
        fast_seen_next      = fast_seen;
        fast_point_next     = fast_point;
        fast_magnitude_next = fast_magnitude;
        slow_seen_next      = slow_seen;
        slow_point_next     = slow_point;
        slow_magnitude_next = slow_magnitude;
        freq_seed_next      = 1'b0;
        freq_start_next     = 1'b0;
        code_load_next      = 1'b0;
        load_code_next      = dac;
        restart_next        = 1'b0;
        enter_search        = 1'b0;

        case (state)
            RESET: begin
                enter_search = 1'b1;
            end

            SEARCH: begin
                if (ref_lost_last && !ref_lost) begin
                    enter_search = 1'b1;
                end else if (startup) begin
                    if (ref_tick) begin
                        if (timer == STARTUP_REF_CYCLES - 7'd1) begin
                            startup_next = 1'b0;
                            restart_next = 1'b1;
                        end else begin
                            timer_next = timer + 7'd1;
                        end
                    end
                end else if (measured) begin
                    fast_seen_next      = search_fast_seen;
                    fast_point_next     = search_fast_point;
                    fast_magnitude_next = search_fast_magnitude;
                    slow_seen_next      = search_slow_seen;
                    slow_point_next     = search_slow_point;
                    slow_magnitude_next = search_slow_magnitude;
                    restart_next        = 1'b1;

                    if (search_mask > 3'b001) begin
                        band_next        = search_band;
                        search_mask_next = search_mask >> 1;
                    end else if (search_mask == 3'b001 && !search_fast_seen) begin
                        // Bands 4, 2 and 1 all read slow, so band 0 gets its own window
                        band_next        = 3'd0;
                        search_mask_next = 3'b000;
                    end else begin
                        // FREQ opens on the search window of the chosen band,
                        // which was measured at the start code.
                        state_next        = FREQ;
                        band_next         = chosen_band;
                        code_load_next    = 1'b1;
                        load_code_next    = START_CODE;
                        freq_windows_next = 3'd0;
                        freq_seed_next    = 1'b1;
                        fast_seen_next    = 1'b0;
                        slow_seen_next    = 1'b0;
                    end
                end
            end

            FREQ: begin
                if (ref_lost_last && !ref_lost) begin
                    enter_search = 1'b1;
                end else if (measured || freq_seed) begin
                    if (measured)
                        freq_windows_next = freq_windows + 3'd1;
                    if (error_fast) begin
                        fast_seen_next      = 1'b1;
                        fast_point_next     = dac;
                        fast_magnitude_next = error_magnitude;
                    end else begin
                        slow_seen_next      = 1'b1;
                        slow_point_next     = dac;
                        slow_magnitude_next = error_magnitude;
                    end

                    if (error_magnitude <= FREQ_EXIT_COUNTS) begin
                        state_next     = TRACK;
                        code_load_next = 1'b1;
                        load_code_next = dac;
                        restart_next   = 1'b1;
                    end else if (adjacent) begin
                        state_next     = TRACK;
                        code_load_next = 1'b1;
                        load_code_next = kept_code;
                        restart_next   = 1'b1;
                    end else if (measured && freq_windows + 3'd1 == FREQ_WINDOWS) begin
                        state_next     = FAIL;
                        band_next      = START_BAND;
                        code_load_next = 1'b1;
                        load_code_next = START_CODE;
                    end else begin
                        freq_start_next = 1'b1;
                    end
                end else if (freq_apply) begin
                    code_load_next = 1'b1;
                    load_code_next = freq_code;
                    restart_next   = 1'b1;
                end
            end

            TRACK: begin
                if (idle_request) begin
                    state_next = IDLE;
                end else if (ref_lost) begin
                    drift_strike_next = 1'b0;
                end else if (measured) begin
                    if (error_magnitude >= SEARCH_ONCE_COUNTS
                        || (error_magnitude >= SEARCH_TWICE_COUNTS && drift_strike)) begin
                        enter_search = 1'b1;
                    end else if (step_faster || step_slower) begin
                        // Re-centred on the adjacent band, with FREQ measuring
                        // its own first window because no search window exists
                        // for that band at the start code
                        state_next        = FREQ;
                        band_next         = step_faster ? band - 3'd1 : band + 3'd1;
                        code_load_next    = 1'b1;
                        load_code_next    = START_CODE;
                        restart_next      = 1'b1;
                        freq_windows_next = 3'd0;
                        fast_seen_next    = 1'b0;
                        slow_seen_next    = 1'b0;
                        band_stepped_next = 1'b1;
                    end else begin
                        drift_strike_next = error_magnitude >= SEARCH_TWICE_COUNTS;
                        if (error_magnitude <= LOCK_COUNTS)
                            lock_next = 1'b1;
                        else if (error_magnitude >= UNLOCK_COUNTS)
                            lock_next = 1'b0;
                        // After a band step no second step is taken until the
                        // code has come well inside the range, so a target in
                        // a thin overlap or a gap between bands cannot bounce
                        // the loop from one band to the other.
                        if (rearm)
                            band_stepped_next = 1'b0;
                    end
                end
            end

            IDLE: begin
                if (!idle_request) begin
                    state_next = WAKE;
                    timer_next = 7'd0;
                end
            end

            WAKE: begin
                if (ref_tick) begin
                    if (timer == WAKE_REF_CYCLES - 7'd1) begin
                        state_next     = TRACK;
                        code_load_next = 1'b1;
                        load_code_next = dac;
                        restart_next   = 1'b1;
                    end else begin
                        timer_next = timer + 7'd1;
                    end
                end
            end

            FAIL: begin
            end

            default: begin
                enter_search = 1'b1;
            end
        endcase

        if (restart_request)
            enter_search = 1'b1;

        if (enter_search) begin
            state_next        = SEARCH;
            band_next         = START_BAND;
            code_load_next    = 1'b1;
            load_code_next    = START_CODE;
            timer_next        = 7'd0;
            startup_next      = 1'b1;
            search_mask_next  = 3'b100;
            fast_seen_next    = 1'b0;
            slow_seen_next    = 1'b0;
            freq_seed_next    = 1'b0;
            freq_start_next   = 1'b0;
            restart_next      = 1'b1;
            band_stepped_next = 1'b0;
        end

        if (state_next != TRACK)
            drift_strike_next = 1'b0;

        if (state_next != TRACK || ref_lost)
            lock_next = 1'b0;
    end

    assign integrate = state == TRACK;

    // -------------------------------------------------------------------------
    // State and output registers
    // -------------------------------------------------------------------------
    // Code loads and window restarts leave one cycle after the decision, so a
    // window result that lands in either cycle belongs to the old codes and is
    // dropped. A FREQ step passes three registers after the decision (partial
    // products, step, target code) before its load.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= RESET;
            band           <= START_BAND;
            lock           <= 1'b0;
            cal_fail       <= 1'b0;
            rx_en          <= 1'b0;
            prop_en        <= 1'b0;
            code_load      <= 1'b0;
            load_code      <= START_CODE;
            window_restart <= 1'b0;
            ref_lost_last  <= 1'b0;
            timer          <= '0;
            startup        <= 1'b0;
            search_mask    <= '0;
            freq_windows   <= '0;
            drift_strike   <= 1'b0;
            band_stepped   <= 1'b0;
            fast_seen      <= 1'b0;
            fast_point     <= '0;
            fast_magnitude <= '0;
            slow_seen      <= 1'b0;
            slow_point     <= '0;
            slow_magnitude <= '0;
            above_slow     <= 1'b0;
            below_fast     <= 1'b0;
            measured       <= 1'b0;
            freq_seed      <= 1'b0;
            freq_scaled    <= 1'b0;
            freq_stepped   <= 1'b0;
            freq_apply     <= 1'b0;
        end else begin
            state          <= state_next;
            band           <= band_next;
            lock           <= lock_next;
            cal_fail       <= state_next == FAIL;
            rx_en          <= state_next == SEARCH || state_next == FREQ
                              || state_next == TRACK || state_next == WAKE;
            prop_en        <= state_next == TRACK;
            code_load      <= code_load_next;
            load_code      <= load_code_next;
            window_restart <= restart_next;
            ref_lost_last  <= ref_lost;
            timer          <= timer_next;
            startup        <= startup_next;
            search_mask    <= search_mask_next;
            freq_windows   <= freq_windows_next;
            drift_strike   <= drift_strike_next;
            band_stepped   <= band_stepped_next;
            fast_seen      <= fast_seen_next;
            fast_point     <= fast_point_next;
            fast_magnitude <= fast_magnitude_next;
            slow_seen      <= slow_seen_next;
            slow_point     <= slow_point_next;
            slow_magnitude <= slow_magnitude_next;
            above_slow     <= {1'b0, dac} == {1'b0, slow_point} + 9'd1;
            below_fast     <= {1'b0, dac} + 9'd1 == {1'b0, fast_point};
            measured       <= window_done && !restart_next && !window_restart;
            freq_seed      <= freq_seed_next;
            freq_scaled    <= freq_start_next;
            freq_stepped   <= freq_scaled;
            freq_apply     <= freq_stepped;
        end
    end

    // -------------------------------------------------------------------------
    // Pinned windows
    // -------------------------------------------------------------------------
    // window_done is the first word of the next window, so the result is taken
    // and the run starts again on that edge, and the sequencer reads it with
    // the window's count one edge later.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            top_run       <= 1'b0;
            top_limit     <= 1'b0;
            bottom_run    <= 1'b0;
            bottom_limit  <= 1'b0;
            pinned_top    <= 1'b0;
            pinned_bottom <= 1'b0;
        end else if (window_done || window_restart) begin
            pinned_top    <= top_run_now && top_limit_now;
            pinned_bottom <= bottom_run_now && bottom_limit_now;
            top_run       <= 1'b1;
            top_limit     <= 1'b0;
            bottom_run    <= 1'b1;
            bottom_limit  <= 1'b0;
        end else begin
            top_run       <= top_run_now;
            top_limit     <= top_limit_now;
            bottom_run    <= bottom_run_now;
            bottom_limit  <= bottom_limit_now;
        end
    end

    // -------------------------------------------------------------------------
    // Window result registers
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            error_fast      <= 1'b0;
            error_magnitude <= '0;
            step_error      <= '0;
            step_high       <= '0;
            step_low        <= '0;
            freq_step       <= '0;
            room_down       <= '0;
            room_up         <= '0;
            freq_code       <= '0;
        end else begin
            if (freq_seed_next) begin
                error_fast      <= chosen_fast;
                error_magnitude <= chosen_magnitude;
                step_error      <= (chosen_magnitude > 14'(STEP_ERROR_LIMIT))
                                   ? STEP_ERROR_LIMIT : chosen_magnitude[8:0];
            end else if (window_done) begin
                error_fast      <= count_fast;
                error_magnitude <= count_magnitude;
                step_error      <= (count_magnitude > 14'(STEP_ERROR_LIMIT))
                                   ? STEP_ERROR_LIMIT : count_magnitude[8:0];
            end
            step_high <= step_error * FREQ_GAIN[7:4];
            step_low  <= step_error * FREQ_GAIN[3:0] + 13'd128;
            freq_step <= step_limited;
            room_down <= {1'b0, dac} - {1'b0, slow_point};
            room_up   <= {1'b0, fast_point} - {1'b0, dac};
            freq_code <= freq_target;
        end
    end

endmodule
