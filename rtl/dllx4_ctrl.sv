// ============================================================================
// dllx4_ctrl.sv   start-up, calibration, lock and self-test control
// ============================================================================

module dllx4_ctrl (
    input  logic        CLKDIV4,
    input  logic        RESETN,

    input  logic        EARLY,
    input  logic        HALFEARLY,
    input  logic        INWIN,
    input  logic        FBDIV,
    input  logic        DUTYHI,
    input  logic        DUTYLO,

    output logic        CALSEL,
    output logic        STEP,
    output logic        ARM,
    output logic        PRESET,
    output logic        EN,
    output logic [3:0]  BAND,
    output logic [1:0]  TEST,

    input  logic [3:0]  REGADDR,
    input  logic        REGWRITE,
    input  logic        REGREAD,
    input  logic [15:0] REGWDATA,
    output logic [15:0] REGRDATA
);

    // ------------------------------------------------------------------------
    // Sequence timing in logic cycles (4 T each)
    // ------------------------------------------------------------------------

    // PRESET holds for seven cycles, so that the first band trial, 32 ns
    // later at 1 GHz, finds VCTRL within 0.5 mV of VPRE from either end of
    // its window at every corner. Six cycles leave 1.1 mV at ss.
    localparam logic [6:0] PRESET_CYCLES  = 7'd7;
    localparam logic [6:0] FLUSH_CYCLES   = 7'd1;
    localparam logic [6:0] SAMPLE_CYCLES  = 7'd4;
    localparam logic [6:0] FILL_CYCLES    = 7'd2;
    localparam logic [6:0] REFILL_CYCLES  = 7'd3;
    localparam logic [6:0] CLOSE_TIMEOUT  = 7'd64;
    localparam logic [6:0] WAKE_CYCLES    = 7'd1;
    localparam logic [5:0] RELOCK_COUNT   = 6'd2;
    localparam logic [6:0] RELOCK_TIMEOUT = 7'd16;
    localparam logic [6:0] GUARD_WINDOW   = 7'd64;
    localparam logic [6:0] GUARD_LOW      = 7'd15;
    localparam logic [6:0] GUARD_HIGH     = 7'd17;
    localparam logic [1:0] MAX_ATTEMPTS   = 2'd3;
    localparam logic [5:0] MONITOR_SETTLE = 6'd32;

    // A relock skips the half-line test only after a standby shorter than
    // 1024 logic cycles (4.1 us at 1 GHz, 5.5 us at 0.75 GHz). At the worst
    // measured leakage of 0.93 mV/us VCTRL then moves 5 mV, against the
    // 108 mV that would stretch the line to 1.5 T.
    localparam logic [9:0] STANDBY_LIMIT  = 10'd1023;

    // ------------------------------------------------------------------------
    // Registers and reset values
    // ------------------------------------------------------------------------

    localparam logic [3:0] ADDR_CTRL    = 4'd0;
    localparam logic [3:0] ADDR_BAND    = 4'd1;
    localparam logic [3:0] ADDR_STATUS  = 4'd2;
    localparam logic [3:0] ADDR_LOCKCFG = 4'd3;

    localparam logic [3:0] BAND_RESET       = 4'd8;
    localparam logic [5:0] LOCK_COUNT_RESET = 6'd8;
    localparam logic [5:0] LOSS_COUNT_RESET = 6'd4;

    localparam logic [1:0] INJECT_NONE = 2'b00;
    localparam logic [1:0] INJECT_HIGH = 2'b01;
    localparam logic [1:0] INJECT_LOW  = 2'b10;

    typedef enum logic [3:0] {
        IDLE,
        PRESET_HOLD,
        SEARCH_FLUSH,
        SEARCH_LAUNCH,
        CLOSE_FILL,
        ACQUIRE,
        HALF_FLUSH,
        HALF_LAUNCH,
        REFILL,
        LOCK,
        STANDBY,
        WAKE_FILL,
        RELOCK,
        FAIL
    } sequence_state;

    typedef enum logic [1:0] {
        TEST_IDLE,
        TEST_HIGH,
        TEST_LOW,
        TEST_RECOVER
    } test_state;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    // RESETN clears every flop at once, but its release is retimed to
    // CLKDIV4 so that no flop leaves reset a cycle before another.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge CLKDIV4 or negedge RESETN)
        if (!RESETN) reset_sync <= 2'b00;
        else         reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------------------
    // Analog input synchronisers
    // ------------------------------------------------------------------------

    logic [5:0] analog_meta;
    logic [5:0] analog_sync;
    logic       early_sync, halfearly_sync, inwin_sync, fbdiv_sync;
    logic       dutyhi_sync, dutylo_sync;
    logic       fbdiv_last;
    logic       fbdiv_rise;

    always_ff @(posedge CLKDIV4 or negedge reset_n)
        if (!reset_n) begin
            analog_meta <= '0;
            analog_sync <= '0;
            fbdiv_last  <= 1'b0;
        end else begin
            analog_meta <= {DUTYLO, DUTYHI, FBDIV, INWIN, HALFEARLY, EARLY};
            analog_sync <= analog_meta;
            fbdiv_last  <= fbdiv_sync;
        end

    assign {dutylo_sync, dutyhi_sync, fbdiv_sync,
            inwin_sync, halfearly_sync, early_sync} = analog_sync;

    assign fbdiv_rise = fbdiv_sync && !fbdiv_last;

    // ------------------------------------------------------------------------
    // Register writes
    // ------------------------------------------------------------------------

    logic       enable;
    logic       band_override;
    logic       standby_request;
    logic [5:0] lock_count;
    logic [5:0] loss_count;

    logic write_ctrl, write_band, write_status, write_config;
    logic enable_next, override_next, standby_next, restart, selftest_command;

    assign write_ctrl   = REGWRITE && REGADDR == ADDR_CTRL;
    assign write_band   = REGWRITE && REGADDR == ADDR_BAND && band_override;
    assign write_status = REGWRITE && REGADDR == ADDR_STATUS;
    assign write_config = REGWRITE && REGADDR == ADDR_LOCKCFG;

    assign enable_next      = write_ctrl ? REGWDATA[0] : enable;
    assign override_next    = write_ctrl ? REGWDATA[3] : band_override;
    assign standby_next     = write_ctrl ? REGWDATA[4] : standby_request;
    assign selftest_command = write_ctrl && REGWDATA[2];

    // A band written under override takes effect through a fresh preset, so
    // the loop never slews from one band's lock point into another's.
    assign restart = (write_ctrl && REGWDATA[1])
                  || (write_ctrl && REGWDATA[0] && !enable)
                  || write_band;

    always_ff @(posedge CLKDIV4 or negedge reset_n)
        if (!reset_n) begin
            enable          <= 1'b1;
            band_override   <= 1'b0;
            standby_request <= 1'b0;
            lock_count      <= LOCK_COUNT_RESET;
            loss_count      <= LOSS_COUNT_RESET;
        end else begin
            if (write_ctrl) begin
                enable          <= REGWDATA[0];
                band_override   <= REGWDATA[3];
                standby_request <= REGWDATA[4];
            end
            if (write_config) begin
                lock_count <= REGWDATA[5:0];
                loss_count <= REGWDATA[13:8];
            end
        end

    // ------------------------------------------------------------------------
    // Sequencer state
    // ------------------------------------------------------------------------

    sequence_state state, state_next;

    logic [6:0] phase_count,   phase_next;
    logic [6:0] closing_count, closing_next;
    logic [5:0] inwin_run,     inwin_run_next;
    logic [5:0] outwin_run,    outwin_run_next;
    logic [5:0] window_count,  window_next;
    logic [5:0] edge_count,    edge_next;
    logic [1:0] attempts,      attempts_next;
    logic [1:0] search_bit,    search_bit_next;
    logic [3:0] trial_band,    trial_next;
    logic [3:0] band_code,     band_next;
    logic       zero_trial,    zero_next;
    logic       out_of_range,  range_next;
    logic       cal_done,      done_next;
    logic       cal_fail,      fail_next;
    logic [9:0] standby_count, standby_count_next;
    logic       long_standby;

    logic [3:0] kept_band;
    logic [6:0] window_edges;
    logic [3:0] band_written;
    logic       failed_attempt, false_lock_event, lost_lock_event;

    assign kept_band    = early_sync ? trial_band : band_code;
    assign window_edges = {1'b0, edge_count} + {6'd0, fbdiv_rise};
    assign band_written = REGWDATA[3:0];
    assign long_standby = (standby_count == STANDBY_LIMIT);

    // ------------------------------------------------------------------------
    // Sequencer transitions
    // ------------------------------------------------------------------------

    always_comb begin
        state_next       = state;
        phase_next       = phase_count + 7'd1;
        closing_next     = (closing_count == 7'h7f) ? closing_count : closing_count + 7'd1;
        trial_next       = trial_band;
        search_bit_next  = search_bit;
        band_next        = band_code;
        zero_next        = zero_trial;
        range_next       = out_of_range;
        done_next        = cal_done;
        fail_next        = cal_fail;
        attempts_next    = attempts;
        failed_attempt   = 1'b0;
        false_lock_event = 1'b0;
        lost_lock_event  = 1'b0;

        if ((state != ACQUIRE && state != RELOCK) || !inwin_sync)
                                             inwin_run_next = '0;
        else if (inwin_run == 6'h3f)         inwin_run_next = inwin_run;
        else                                 inwin_run_next = inwin_run + 6'd1;

        if (state != LOCK || inwin_sync)     outwin_run_next = '0;
        else if (outwin_run == 6'h3f)        outwin_run_next = outwin_run;
        else                                 outwin_run_next = outwin_run + 6'd1;

        // standby length, kept until the relock has chosen its path
        if (state == LOCK)                   standby_count_next = '0;
        else if (state != STANDBY || long_standby)
                                             standby_count_next = standby_count;
        else                                 standby_count_next = standby_count + 10'd1;

        if (state != LOCK) begin
            window_next = '0;
            edge_next   = '0;
        end else begin
            window_next = window_count + 6'd1;
            edge_next   = ({1'b0, window_count} == GUARD_WINDOW - 7'd1) ? 6'd0 : edge_count + {5'd0, fbdiv_rise};
        end

        case (state)

            // preset, then search or take the override band
            PRESET_HOLD:
                if (phase_count == PRESET_CYCLES - 7'd1) begin
                    phase_next = '0;
                    if (band_override) begin
                        state_next   = CLOSE_FILL;
                        closing_next = '0;
                        done_next    = 1'b1;
                        range_next   = 1'b0;
                    end else begin
                        state_next      = SEARCH_FLUSH;
                        trial_next      = 4'b1000;
                        search_bit_next = 2'd3;
                        band_next       = 4'd0;
                        zero_next       = 1'b0;
                        done_next       = 1'b0;
                    end
                end

            // band search trials
            SEARCH_FLUSH:
                if (phase_count == FLUSH_CYCLES - 7'd1) begin
                    state_next = SEARCH_LAUNCH;
                    phase_next = '0;
                end

            SEARCH_LAUNCH:
                if (phase_count == SAMPLE_CYCLES - 7'd1) begin
                    phase_next = '0;
                    if (zero_trial) begin
                        range_next   = !early_sync;
                        state_next   = CLOSE_FILL;
                        closing_next = '0;
                        done_next    = 1'b1;
                    end else begin
                        band_next = kept_band;
                        if (search_bit != 2'd0) begin
                            search_bit_next = search_bit - 2'd1;
                            trial_next      = kept_band | (4'd1 << (search_bit - 2'd1));
                            state_next      = SEARCH_FLUSH;
                        end else if (kept_band == 4'd0) begin
                            zero_next  = 1'b1;
                            trial_next = 4'd0;
                            state_next = SEARCH_FLUSH;
                        end else begin
                            range_next   = (kept_band == 4'hf);
                            state_next   = CLOSE_FILL;
                            closing_next = '0;
                            done_next    = 1'b1;
                        end
                    end
                end

            // close the loop and qualify the lock
            CLOSE_FILL:
                if (phase_count == FILL_CYCLES - 7'd1) begin
                    state_next = ACQUIRE;
                    phase_next = '0;
                end

            ACQUIRE:
                if (inwin_sync && {1'b0, inwin_run} + 7'd1 >= {1'b0, lock_count}) begin
                    state_next = HALF_FLUSH;
                    phase_next = '0;
                end

            HALF_FLUSH:
                if (phase_count == FLUSH_CYCLES - 7'd1) begin
                    state_next = HALF_LAUNCH;
                    phase_next = '0;
                end

            HALF_LAUNCH:
                if (phase_count == SAMPLE_CYCLES - 7'd1) begin
                    phase_next = '0;
                    if (!halfearly_sync) begin
                        false_lock_event = 1'b1;
                        failed_attempt   = 1'b1;
                    end else if (out_of_range) begin
                        // After a search that ended out of range no band
                        // spans T at VPRE, so a lock on an end band's slope
                        // counts as a failed attempt and never sets LOCKED.
                        failed_attempt   = 1'b1;
                    end else begin
                        state_next = REFILL;
                    end
                end

            REFILL:
                if (phase_count == REFILL_CYCLES - 7'd1) begin
                    state_next = LOCK;
                    phase_next = '0;
                end

            // loss of lock and false-lock guard
            LOCK: begin
                if ({1'b0, window_count} == GUARD_WINDOW - 7'd1) begin
                    if (window_edges < GUARD_LOW || window_edges > GUARD_HIGH) begin
                        false_lock_event = 1'b1;
                        failed_attempt   = 1'b1;
                    end else begin
                        attempts_next = '0;
                    end
                end
                if (!failed_attempt && !inwin_sync
                        && {1'b0, outwin_run} + 7'd1 >= {1'b0, loss_count}) begin
                    lost_lock_event = 1'b1;
                    state_next      = PRESET_HOLD;
                    phase_next      = '0;
                end else if (!failed_attempt && standby_next) begin
                    // a request made outside lock waits here, so standby
                    // always holds the band and VCTRL of a qualified lock
                    state_next = STANDBY;
                    phase_next = '0;
                end
            end

            // standby: line and pump stopped, band and VCTRL held
            STANDBY:
                if (!standby_next) begin
                    state_next   = WAKE_FILL;
                    phase_next   = '0;
                    closing_next = '0;
                end

            WAKE_FILL:
                if (phase_count == WAKE_CYCLES - 7'd1) begin
                    state_next = RELOCK;
                    phase_next = '0;
                end

            // A relock from a short standby skips the half-line test, since
            // VCTRL held from a qualified lock cannot have leaked to a harmonic.
            RELOCK:
                if (inwin_sync && {1'b0, inwin_run} + 7'd1 >= {1'b0, RELOCK_COUNT}) begin
                    phase_next = '0;
                    if (long_standby) state_next = HALF_FLUSH;
                    else              state_next = LOCK;
                end

            default: ;

        endcase

        // closing and relock timeouts
        if (!failed_attempt && closing_count == CLOSE_TIMEOUT - 7'd1 && state_next != LOCK
                && (state == CLOSE_FILL || state == ACQUIRE || state == HALF_FLUSH
                 || state == HALF_LAUNCH || state == REFILL))
            failed_attempt = 1'b1;
        if (!failed_attempt && closing_count == RELOCK_TIMEOUT - 7'd1
                && (state == WAKE_FILL || state == RELOCK) && state_next == state)
            failed_attempt = 1'b1;

        // failed attempts
        if (failed_attempt) begin
            phase_next = '0;
            if (attempts == MAX_ATTEMPTS - 2'd1) begin
                state_next = FAIL;
                fail_next  = 1'b1;
            end else begin
                state_next    = PRESET_HOLD;
                attempts_next = attempts + 2'd1;
            end
        end

        // register commands
        if (!enable_next) begin
            state_next = IDLE;
            phase_next = '0;
        end else if (restart) begin
            state_next    = PRESET_HOLD;
            phase_next    = '0;
            attempts_next = '0;
            fail_next     = 1'b0;
        end

        // every start but an override one begins from the reset band
        if (write_band)
            band_next = band_written;
        else if (state_next == PRESET_HOLD && state != PRESET_HOLD && !override_next)
            band_next = BAND_RESET;
    end

    always_ff @(posedge CLKDIV4 or negedge reset_n)
        if (!reset_n) begin
            state         <= PRESET_HOLD;
            phase_count   <= '0;
            closing_count <= '0;
            inwin_run     <= '0;
            outwin_run    <= '0;
            window_count  <= '0;
            edge_count    <= '0;
            attempts      <= '0;
            search_bit    <= '0;
            trial_band    <= BAND_RESET;
            band_code     <= BAND_RESET;
            zero_trial    <= 1'b0;
            out_of_range  <= 1'b0;
            cal_done      <= 1'b0;
            cal_fail      <= 1'b0;
            standby_count <= '0;
        end else begin
            state         <= state_next;
            phase_count   <= phase_next;
            closing_count <= closing_next;
            inwin_run     <= inwin_run_next;
            outwin_run    <= outwin_run_next;
            window_count  <= window_next;
            edge_count    <= edge_next;
            attempts      <= attempts_next;
            search_bit    <= search_bit_next;
            trial_band    <= trial_next;
            band_code     <= band_next;
            zero_trial    <= zero_next;
            out_of_range  <= range_next;
            cal_done      <= done_next;
            cal_fail      <= fail_next;
            standby_count <= standby_count_next;
        end

    // ------------------------------------------------------------------------
    // Sticky flags
    // ------------------------------------------------------------------------

    logic lost_lock, false_lock;

    always_ff @(posedge CLKDIV4 or negedge reset_n)
        if (!reset_n) begin
            lost_lock  <= 1'b0;
            false_lock <= 1'b0;
        end else begin
            if (lost_lock_event)                      lost_lock  <= 1'b1;
            else if (write_status && REGWDATA[1])     lost_lock  <= 1'b0;
            if (false_lock_event)                     false_lock <= 1'b1;
            else if (write_status && REGWDATA[4])     false_lock <= 1'b0;
        end

    // ------------------------------------------------------------------------
    // Analog controls
    // ------------------------------------------------------------------------

    logic       calsel_next, step_next, arm_next, preset_next, en_next;
    logic [3:0] band_out_next;

    always_comb begin
        case (state_next)
            SEARCH_LAUNCH: {calsel_next, step_next, arm_next, preset_next, en_next} = 5'b11010;
            CLOSE_FILL:    {calsel_next, step_next, arm_next, preset_next, en_next} = 5'b00010;
            ACQUIRE:       {calsel_next, step_next, arm_next, preset_next, en_next} = 5'b00101;
            HALF_FLUSH:    {calsel_next, step_next, arm_next, preset_next, en_next} = 5'b10000;
            HALF_LAUNCH:   {calsel_next, step_next, arm_next, preset_next, en_next} = 5'b11000;
            REFILL:        {calsel_next, step_next, arm_next, preset_next, en_next} = 5'b00000;
            LOCK:          {calsel_next, step_next, arm_next, preset_next, en_next} = 5'b00101;
            STANDBY:       {calsel_next, step_next, arm_next, preset_next, en_next} = 5'b10000;
            WAKE_FILL:     {calsel_next, step_next, arm_next, preset_next, en_next} = 5'b00000;
            RELOCK:        {calsel_next, step_next, arm_next, preset_next, en_next} = 5'b00101;
            default:       {calsel_next, step_next, arm_next, preset_next, en_next} = 5'b10010;
        endcase

        band_out_next = (state_next == SEARCH_FLUSH || state_next == SEARCH_LAUNCH)
                      ? trial_next : band_next;
    end

    always_ff @(posedge CLKDIV4 or negedge reset_n)
        if (!reset_n) begin
            CALSEL <= 1'b1;
            STEP   <= 1'b0;
            ARM    <= 1'b0;
            PRESET <= 1'b1;
            EN     <= 1'b0;
            BAND   <= BAND_RESET;
        end else begin
            CALSEL <= calsel_next;
            STEP   <= step_next;
            ARM    <= arm_next;
            PRESET <= preset_next;
            EN     <= en_next;
            BAND   <= band_out_next;
        end

    // ------------------------------------------------------------------------
    // Self-test sequencer
    // ------------------------------------------------------------------------

    test_state  test_phase;
    logic [5:0] test_count;
    logic [5:0] quiet_count;
    logic       selftest_request;
    logic       high_seen, low_seen;
    logic       st_done, st_pass;
    logic       duty_high, duty_low;
    logic       locked;
    logic       standing_by;

    assign locked      = (state == LOCK);
    assign standing_by = (state == STANDBY);

    // TEST returns to no injection whenever lock is lost, and the request
    // stays pending so that the test runs again after the next lock.
    always_ff @(posedge CLKDIV4 or negedge reset_n)
        if (!reset_n) begin
            test_phase       <= TEST_IDLE;
            test_count       <= '0;
            TEST             <= INJECT_NONE;
            selftest_request <= 1'b0;
            high_seen        <= 1'b0;
            low_seen         <= 1'b0;
            st_done          <= 1'b0;
            st_pass          <= 1'b0;
        end else begin
            if (selftest_command) begin
                selftest_request <= 1'b1;
                st_done          <= 1'b0;
                st_pass          <= 1'b0;
            end

            if (!locked) begin
                test_phase <= TEST_IDLE;
                TEST       <= INJECT_NONE;
            end else begin
                case (test_phase)
                    TEST_IDLE:
                        if (selftest_request) begin
                            test_phase <= TEST_HIGH;
                            test_count <= '0;
                            TEST       <= INJECT_HIGH;
                        end
                    TEST_HIGH:
                        if (test_count == MONITOR_SETTLE - 6'd1) begin
                            high_seen  <= dutyhi_sync;
                            test_phase <= TEST_LOW;
                            test_count <= '0;
                            TEST       <= INJECT_LOW;
                        end else begin
                            test_count <= test_count + 6'd1;
                        end
                    TEST_LOW:
                        if (test_count == MONITOR_SETTLE - 6'd1) begin
                            low_seen   <= dutylo_sync;
                            test_phase <= TEST_RECOVER;
                            test_count <= '0;
                            TEST       <= INJECT_NONE;
                        end else begin
                            test_count <= test_count + 6'd1;
                        end
                    TEST_RECOVER:
                        if (test_count == MONITOR_SETTLE - 6'd1) begin
                            test_phase <= TEST_IDLE;
                            if (!selftest_command) begin
                                selftest_request <= 1'b0;
                                st_done          <= 1'b1;
                                st_pass          <= high_seen && low_seen;
                            end
                        end else begin
                            test_count <= test_count + 6'd1;
                        end
                endcase
            end
        end

    // ------------------------------------------------------------------------
    // Uninjected duty reading
    // ------------------------------------------------------------------------

    // The monitor needs about 100 ns after EN or TEST changes, so its flags
    // are taken only after 32 cycles in lock with no injection.
    always_ff @(posedge CLKDIV4 or negedge reset_n)
        if (!reset_n) begin
            quiet_count <= '0;
            duty_high   <= 1'b0;
            duty_low    <= 1'b0;
        end else if (!locked || TEST != INJECT_NONE) begin
            quiet_count <= '0;
        end else if (quiet_count != MONITOR_SETTLE) begin
            quiet_count <= quiet_count + 6'd1;
        end else begin
            duty_high <= dutyhi_sync;
            duty_low  <= dutylo_sync;
        end

    // ------------------------------------------------------------------------
    // Register reads
    // ------------------------------------------------------------------------

    logic [15:0] read_value;

    always_comb
        case (REGADDR)
            ADDR_CTRL:    read_value = {11'd0, standby_request, band_override, selftest_request, 1'b0, enable};
            ADDR_BAND:    read_value = {12'd0, band_code};
            ADDR_STATUS:  read_value = {5'd0, standing_by, out_of_range, duty_low, duty_high, st_pass, st_done,
                                        false_lock, cal_fail, cal_done, lost_lock, locked};
            ADDR_LOCKCFG: read_value = {2'd0, loss_count, 2'd0, lock_count};
            default:      read_value = 16'd0;
        endcase

    always_ff @(posedge CLKDIV4 or negedge reset_n)
        if (!reset_n)     REGRDATA <= 16'd0;
        else if (REGREAD) REGRDATA <= read_value;

endmodule
