// Recoda loop controller

`timescale 1ns / 1ps

module recoda_controller (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        fb,
    input  logic        early,
    input  logic        flag,
    input  logic        reg_write,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic        bias_enable,
    output logic        settle,
    output logic        pump_enable,
    output logic        ring_enable,
    output logic        counter_reset,
    output logic        force_up,
    output logic        force_dn,
    output logic [2:0]  s,
    output logic [4:0]  band,
    output logic [3:0]  kv,
    output logic [11:0] dac,
    output logic        lock,
    output logic        cal_fail
);

    typedef enum logic [2:0] {
        RESET   = 3'd0,
        SETTLE  = 3'd1,
        SEARCH  = 3'd2,
        GAIN    = 3'd3,
        ACQUIRE = 3'd4,
        TRACK   = 3'd5,
        FAILURE = 3'd6,
        FINE    = 3'd7
    } state_t;

    // Kv law of the ring, Kv(k) = Kv(0) x RATIO^k, and the code that the chord is counted at
    localparam real KV_RATIO = 1.113;
    localparam int  K_MEASURE = 7;

    localparam logic [19:0] MID = 20'd524288;  // code 2048
    localparam logic [3:0] FINEST_GEAR = 4'd8;
    localparam logic [1:0] START_ACQUIRE = 2'd1;
    localparam logic [1:0] START_TRACK = 2'd2;
    localparam logic [2:0] DEFAULT_SWALLOW = 3'd2;  // N = 16, 1 GHz
    localparam logic [7:0] DEFAULT_KV_TARGET = 8'd52;
    localparam logic [12:0] SETTLE_LAST = 13'd63;
    localparam logic [12:0] OPEN_AT = 13'd7;
    localparam logic [12:0] ACQUIRE_LAST = 13'd4095;
    localparam logic [6:0] QUIET_LENGTH = 7'd64;
    localparam logic [7:0] FLAG_RUN_LENGTH = 8'd128;
    localparam logic [12:0] HOLD_LAST = 13'd31;
    localparam logic [9:0] DEFAULT_DAC_GAIN = 10'd150;  // ppm a code, the band bench's DAC step at tt
    localparam logic [8:0] CHECK_LOW = 9'd62;
    localparam logic [8:0] CHECK_HIGH = 9'd66;

    // Register addresses
    localparam logic [3:0] ADDR_CONTROL = 4'd0;
    localparam logic [3:0] ADDR_BAND = 4'd1;
    localparam logic [3:0] ADDR_KV = 4'd2;
    localparam logic [3:0] ADDR_PRESET_LOW = 4'd3;
    localparam logic [3:0] ADDR_PRESET_HIGH = 4'd4;
    localparam logic [3:0] ADDR_GEAR = 4'd5;
    localparam logic [3:0] ADDR_KV_TARGET = 4'd6;
    localparam logic [3:0] ADDR_DAC_GAIN = 4'd7;
    localparam logic [3:0] ADDR_STATUS = 4'd8;
    localparam logic [3:0] ADDR_DAC = 4'd9;
    localparam logic [3:0] ADDR_CODES = 4'd10;
    localparam logic [3:0] ADDR_CHORD = 4'd11;
    localparam logic [3:0] ADDR_FINE_COUNTS = 4'd12;

    state_t      state;
    state_t      state_next;
    logic        reset_n;
    logic        enable_synced;
    logic        early_sampled;
    logic        flag_sampled;

    // Register block
    logic [2:0]  swallow_setting;
    logic [1:0]  start_state;
    logic        band_override;
    logic        kv_override;
    logic [4:0]  override_band;
    logic [3:0]  override_kv;
    logic [15:0] preset_low;
    logic [3:0]  preset_high;
    logic [3:0]  start_gear;
    logic [7:0]  kv_target;
    logic [9:0]  dac_gain;
    logic [2:0]  swallow_next;
    logic        swallow_change;
    logic        swallow_apply;
    logic        preset_start;

    // Sequencer
    logic [12:0] timer;
    logic [12:0] timer_next;
    logic [2:0]  comparison;
    logic [2:0]  comparison_next;
    logic [6:0]  quiet;
    logic [6:0]  quiet_next;
    logic        retry_used;
    logic        retry_next;
    logic        refine_used;
    logic        refine_next;
    logic        recheck_used;
    logic        recheck_next;
    logic [7:0]  flag_run;
    logic [7:0]  flag_run_next;
    logic [12:0] untracked;
    logic [12:0] untracked_next;
    logic        dropout;
    logic        dropout_synced;
    logic        lock_held;
    logic        stalled;
    logic [8:0]  close_at;
    logic        counting;
    logic        window_open;
    logic        window_close;
    logic        force_up_next;
    logic        force_dn_next;

    // Counts
    logic [8:0]  fb_count;
    logic [8:0]  count_start;
    logic [8:0]  measured;
    logic [8:0]  up_count;
    logic [8:0]  chord;
    logic [9:0]  chord_difference;
    logic [8:0]  chord_next;
    logic        kv_done;
    logic [3:0]  kv_chosen;
    logic [3:0]  kv_next;
    logic [8:0]  search_count;
    logic        search_counted;
    logic        search_counted_next;
    logic        preset_started;
    logic        preset_started_next;
    logic [7:0]  fine_first;
    logic [7:0]  fine_second;

    // Fine correction
    logic        correction_start;
    logic [8:0]  correction_count;
    logic [11:0] correction_code;
    logic        correction_busy;
    logic [11:0] corrected_code;

    // Reference-domain count check
    logic [5:0]  check_timer;
    logic [8:0]  check_start;
    logic [8:0]  check_count;
    logic        check_armed;
    logic        check_due;
    logic        check_failed;

    // Band and integrator control
    logic        search_start;
    logic        band_load;
    logic [4:0]  band_load_value;
    logic        integrator_load;
    logic [19:0] integrator_load_value;
    logic [3:0]  integrator_load_gear;
    logic        integrator_run;
    logic [3:0]  gear;
    logic        rail_timeout;
    logic        rail_high;
    logic        at_rail;
    logic        window_lost;

    // Synchronise reset release and enable
    recoda_synchronizer reset_synchronizer (
        .clock   (ref_clk),
        .reset_n (rst_n),
        .data_in (1'b1),
        .data_out(reset_n)
    );

    recoda_synchronizer enable_synchronizer (
        .clock   (ref_clk),
        .reset_n (reset_n),
        .data_in (enable),
        .data_out(enable_synced)
    );

    // The sampler and the window settle 1 to 2 ns after the rising edge and
    // hold until the next one, so their outputs are captured at the falling edge.
    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            early_sampled <= 1'b0;
            flag_sampled  <= 1'b0;
        end else begin
            early_sampled <= early;
            flag_sampled  <= flag;
        end
    end

    // Write registers on the reference clock
    // A gated write clock never resets under Verilator when reset is held from
    // time zero, so every register here runs on ref_clk with a write enable.
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            swallow_setting <= DEFAULT_SWALLOW;
            start_state     <= '0;
            band_override   <= 1'b0;
            kv_override     <= 1'b0;
            override_band   <= 5'd16;
            override_kv     <= 4'(K_MEASURE);
            preset_low      <= MID[15:0];
            preset_high     <= MID[19:16];
            start_gear      <= '0;
            kv_target       <= DEFAULT_KV_TARGET;
            dac_gain        <= DEFAULT_DAC_GAIN;
        end else if (reg_write) begin
            case (reg_addr)
                ADDR_CONTROL: begin
                    swallow_setting <= reg_wdata[2:0];
                    start_state     <= reg_wdata[5:4];
                    band_override   <= reg_wdata[8];
                    kv_override     <= reg_wdata[9];
                end
                ADDR_BAND:        override_band <= reg_wdata[4:0];
                ADDR_KV:          override_kv <= reg_wdata[3:0];
                ADDR_PRESET_LOW:  preset_low <= reg_wdata;
                ADDR_PRESET_HIGH: preset_high <= reg_wdata[3:0];
                ADDR_GEAR:        start_gear <= reg_wdata[3:0];
                ADDR_KV_TARGET:   kv_target <= reg_wdata[7:0];
                ADDR_DAC_GAIN:    dac_gain <= reg_wdata[9:0];
                default: ;
            endcase
        end
    end

    assign preset_start   = start_state == START_ACQUIRE || start_state == START_TRACK;
    assign swallow_next   = (reg_write && reg_addr == ADDR_CONTROL) ? reg_wdata[2:0] : swallow_setting;
    // A write of S in failure restarts the search even with the same S, so
    // that a part can recover without a reset.
    assign swallow_change = reg_write && reg_addr == ADDR_CONTROL && (reg_wdata[2:0] != s || state == FAILURE);

    // S reaches the counter when settle ends and when a change restarts the search
    assign swallow_apply = (state == SETTLE && state_next != SETTLE)
                         || (swallow_change && state != RESET && state != SETTLE);

    // Read registers
    always_comb begin
        case (reg_addr)
            ADDR_CONTROL:     reg_rdata = {6'd0, kv_override, band_override, 2'd0, start_state, 1'b0, swallow_setting};
            ADDR_BAND:        reg_rdata = {11'd0, override_band};
            ADDR_KV:          reg_rdata = {12'd0, override_kv};
            ADDR_PRESET_LOW:  reg_rdata = preset_low;
            ADDR_PRESET_HIGH: reg_rdata = {12'd0, preset_high};
            ADDR_GEAR:        reg_rdata = {12'd0, start_gear};
            ADDR_KV_TARGET:   reg_rdata = {8'd0, kv_target};
            ADDR_DAC_GAIN:    reg_rdata = {6'd0, dac_gain};
            ADDR_STATUS:      reg_rdata = {3'd0, refine_used, gear, 1'b0, state, recheck_used, retry_used, cal_fail, lock};
            ADDR_DAC:         reg_rdata = {4'd0, dac};
            ADDR_CODES:       reg_rdata = {4'd0, kv, 3'd0, band};
            ADDR_CHORD:       reg_rdata = {7'd0, chord};
            ADDR_FINE_COUNTS: reg_rdata = {fine_second, fine_first};
            default:          reg_rdata = '0;
        endcase
    end

    // Time the count windows
    // Search counts 32 cycles in its first three comparisons and 64 in the last
    // three, gain counts 128 each way and fine 64, every window after 8 to settle.
    always_comb begin
        if (state == GAIN) close_at = 9'd135;
        else if (state == SEARCH && comparison < 3'd3) close_at = 9'd39;
        else close_at = 9'd71;
    end

    assign counting     = state == SEARCH || state == GAIN
                       || (state == FINE && (comparison == 3'd0 || comparison == 3'd2));
    assign window_open  = counting && timer == OPEN_AT;
    assign window_close = counting && timer == {4'd0, close_at};
    assign measured     = fb_count - count_start;

    // Check the fb count every 64 cycles in acquire and track
    // A ring that stops with fb high stops the fb-domain watchdog as well and
    // leaves the window quiet, so only the reference domain sees it.
    assign check_count  = fb_count - check_start;
    assign check_due    = (state == ACQUIRE || state == TRACK) && check_armed && check_timer == 6'd63;
    assign check_failed = check_due && (check_count < CHECK_LOW || check_count > CHECK_HIGH);

    // Open the first window 8 cycles into the state, because the divider has
    // only just been released after a preset start and would count short.
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            check_timer <= '0;
            check_start <= '0;
            check_armed <= 1'b0;
        end else if (state_next != state || !(state == ACQUIRE || state == TRACK)) begin
            check_timer <= '0;
            check_armed <= 1'b0;
        end else if (!check_armed) begin
            check_timer <= check_timer + 6'd1;
            if (check_timer == 6'd7) begin
                check_timer <= '0;
                check_start <= fb_count;
                check_armed <= 1'b1;
            end
        end else begin
            check_timer <= check_timer + 6'd1;
            if (check_due) check_start <= fb_count;
        end
    end

    function automatic logic [7:0] saturated(input logic [8:0] value);
        return value[8] ? 8'd255 : value[7:0];
    endfunction

    // Choose the next state
    always_comb begin
        state_next            = state;
        timer_next            = timer + 13'd1;
        comparison_next       = comparison;
        quiet_next            = '0;
        flag_run_next         = '0;
        untracked_next        = (state == FINE || state == ACQUIRE) ? untracked + 13'd1 : untracked;
        retry_next            = retry_used;
        refine_next           = refine_used;
        recheck_next          = recheck_used;
        search_counted_next   = search_counted;
        preset_started_next   = preset_started;
        search_start          = 1'b0;
        band_load             = 1'b0;
        band_load_value       = band;
        integrator_load       = 1'b0;
        integrator_load_value = MID;
        integrator_load_gear  = start_gear;
        correction_start      = 1'b0;
        correction_count      = measured;
        correction_code       = dac;
        kv_next               = kv;

        case (state)
            RESET: begin
                timer_next = '0;
                retry_next = 1'b0;
                refine_next = 1'b0;
                recheck_next = 1'b0;
                if (enable_synced) begin
                    state_next = SETTLE;
                    if (preset_start) begin
                        band_load             = 1'b1;
                        band_load_value       = override_band;
                        kv_next               = override_kv;
                        integrator_load       = 1'b1;
                        integrator_load_value = {preset_high, preset_low};
                        if (start_state == START_TRACK) integrator_load_gear = FINEST_GEAR;
                    end
                end
            end

            // A preset start holds its codes through settle, so that the slow
            // node has settled on them when the loop starts
            SETTLE: begin
                if (timer == SETTLE_LAST) begin
                    timer_next = '0;
                    if (start_state == START_TRACK) begin
                        state_next = TRACK;
                    end else if (start_state == START_ACQUIRE) begin
                        state_next = ACQUIRE;
                    end else begin
                        state_next   = SEARCH;
                        search_start = 1'b1;
                    end
                end
            end

            SEARCH: begin
                if (band_override) begin
                    state_next      = GAIN;
                    band_load       = 1'b1;
                    band_load_value = override_band;
                end else if (window_close) begin
                    timer_next      = '0;
                    comparison_next = comparison + 3'd1;
                    if (comparison == 3'd5) begin
                        state_next          = GAIN;
                        search_counted_next = 1'b1;
                    end
                end
            end

            // The preset from the search's count is worked out while gain counts
            GAIN: begin
                kv_next = 4'(K_MEASURE);
                if (search_counted && !correction_busy) begin
                    correction_start    = 1'b1;
                    correction_count    = search_count;
                    correction_code     = 12'd2048;
                    search_counted_next = 1'b0;
                    preset_started_next = 1'b1;
                end
                if (kv_override) begin
                    state_next = FINE;
                    kv_next    = override_kv;
                end else if (comparison == 3'd2) begin
                    if (kv_done) begin
                        state_next = FINE;
                        kv_next    = kv_chosen;
                    end
                end else if (window_close) begin
                    timer_next      = '0;
                    comparison_next = comparison + 3'd1;
                end
            end

            // Count at the present code unless the search has, correct the code,
            // count again at the new code and correct once more with the same gain
            FINE: begin
                case (comparison)
                    3'd0: begin
                        if (preset_started && !correction_busy) begin
                            integrator_load       = 1'b1;
                            integrator_load_value = {corrected_code, 8'd0};
                            preset_started_next   = 1'b0;
                            comparison_next       = 3'd2;
                            timer_next            = '0;
                        end else if (preset_started) begin
                            comparison_next = 3'd1;
                        end else if (window_close) begin
                            correction_start = 1'b1;
                            comparison_next  = 3'd1;
                        end
                    end
                    3'd1: begin
                        if (!correction_busy) begin
                            integrator_load       = 1'b1;
                            integrator_load_value = {corrected_code, 8'd0};
                            preset_started_next   = 1'b0;
                            comparison_next       = 3'd2;
                            timer_next            = '0;
                        end
                    end
                    3'd2: begin
                        if (window_close) begin
                            correction_start = 1'b1;
                            comparison_next  = 3'd3;
                        end
                    end
                    default: begin
                        if (!correction_busy) begin
                            integrator_load       = 1'b1;
                            integrator_load_value = {corrected_code, 8'd0};
                            state_next            = ACQUIRE;
                        end
                    end
                endcase
            end

            // Go back to fine once after a run of flags and once after a rail
            // Flags are not counted at a rail, because a ring held short of the
            // target by the rail flags every cycle and only a band move helps.
            // A band move keeps the code at the rail, because fine counts there
            // first and the next band at the old rail is nearer the target.
            ACQUIRE: begin
                if (!flag_sampled && gear == FINEST_GEAR) quiet_next = quiet + 7'd1;
                if (flag_sampled && !at_rail) flag_run_next = flag_run + 8'd1;
                if (check_failed) begin
                    if (recheck_used) begin
                        state_next = FAILURE;
                    end else begin
                        state_next   = SEARCH;
                        search_start = 1'b1;
                        recheck_next = 1'b1;
                    end
                end else if (rail_timeout) begin
                    if (!retry_used && band != (rail_high ? 5'd31 : 5'd0)) begin
                        state_next      = FINE;
                        retry_next      = 1'b1;
                        band_load       = 1'b1;
                        band_load_value = rail_high ? band + 5'd1 : band - 5'd1;
                    end else begin
                        state_next = FAILURE;
                    end
                end else if (flag_run_next == FLAG_RUN_LENGTH) begin
                    if (!refine_used) begin
                        state_next  = FINE;
                        refine_next = 1'b1;
                    end else begin
                        state_next = FAILURE;
                    end
                end else if (quiet_next == QUIET_LENGTH) begin
                    state_next = TRACK;
                end else if (untracked >= ACQUIRE_LAST) begin
                    state_next = FAILURE;
                end
            end

            TRACK: begin
                if (window_lost || rail_timeout || dropout_synced || check_failed) begin
                    state_next   = SEARCH;
                    search_start = 1'b1;
                end
            end

            default: ;
        endcase

        // Restart the search on a new divide ratio, but finish settling first
        if (swallow_change && state != RESET && state != SETTLE) begin
            state_next       = SEARCH;
            search_start     = 1'b1;
            band_load        = 1'b0;
            recheck_next     = 1'b0;
            correction_start = 1'b0;
        end

        // Fall back to reset while disabled
        if (!enable_synced) begin
            state_next       = RESET;
            search_start     = 1'b0;
            band_load        = 1'b1;
            band_load_value  = 5'd16;
            retry_next       = 1'b0;
            refine_next      = 1'b0;
            recheck_next     = 1'b0;
            correction_start = 1'b0;
        end

        // Start each state's counts afresh, and hold mid code until fine
        if (state_next != state || search_start) begin
            timer_next      = '0;
            comparison_next = '0;
        end
        if (search_start || state_next == RESET) begin
            retry_next          = 1'b0;
            refine_next         = 1'b0;
            search_counted_next = 1'b0;
            preset_started_next = 1'b0;
        end
        if (state_next == TRACK) recheck_next = 1'b0;

        // Count fine and acquire together from the search, so that the returns to fine share one limit
        if (search_start || state_next == RESET || state_next == TRACK) untracked_next = '0;
        if (state_next == RESET || state_next == SEARCH || state_next == GAIN
                || (state_next == SETTLE && !preset_start)) begin
            integrator_load       = 1'b1;
            integrator_load_value = MID;
            integrator_load_gear  = start_gear;
        end
        if (state_next == RESET) kv_next = 4'(K_MEASURE);
        force_up_next = state_next == GAIN && comparison_next == 3'd0 && !kv_override;
        force_dn_next = state_next == GAIN && comparison_next == 3'd1;
    end

    // Hold the code for 32 cycles at the start of acquire and after a rail exit
    // The proportional path pulls the phase inside fb's high time first, so that
    // the first decisions do not run the 4-step integrator the wrong way.
    assign integrator_run = ((state == ACQUIRE && timer > HOLD_LAST) || state == TRACK || state == FAILURE)
                          && !integrator_load;

    // Register the sequencer and the outputs
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            state         <= RESET;
            timer         <= '0;
            comparison    <= '0;
            quiet         <= '0;
            flag_run      <= '0;
            untracked     <= '0;
            retry_used    <= 1'b0;
            refine_used   <= 1'b0;
            recheck_used  <= 1'b0;
            search_counted <= 1'b0;
            preset_started <= 1'b0;
            fine_first    <= '0;
            fine_second   <= '0;
            count_start   <= '0;
            up_count      <= '0;
            chord         <= '0;
            s             <= DEFAULT_SWALLOW;
            kv            <= 4'(K_MEASURE);
            bias_enable   <= 1'b0;
            ring_enable   <= 1'b0;
            settle        <= 1'b1;
            counter_reset <= 1'b1;
            pump_enable   <= 1'b0;
            force_up      <= 1'b0;
            force_dn      <= 1'b0;
            lock_held     <= 1'b0;
            cal_fail      <= 1'b0;
        end else begin
            state         <= state_next;
            timer         <= timer_next;
            comparison    <= comparison_next;
            quiet         <= quiet_next;
            flag_run      <= flag_run_next;
            untracked     <= untracked_next;
            retry_used    <= retry_next;
            refine_used   <= refine_next;
            recheck_used  <= recheck_next;
            search_counted <= search_counted_next;
            preset_started <= preset_started_next;
            if (correction_start && state == FINE && comparison == 3'd2) fine_second <= saturated(correction_count);
            else if (correction_start) fine_first <= saturated(correction_count);
            kv            <= kv_next;
            if (window_open) count_start <= fb_count;
            if (window_close && state == GAIN && comparison == 3'd0) up_count <= measured;
            if (window_close && state == GAIN && comparison == 3'd1) chord <= chord_next;
            if (swallow_apply) s <= swallow_next;
            bias_enable   <= enable_synced;
            ring_enable   <= enable_synced;
            settle        <= state_next == RESET || state_next == SETTLE;
            counter_reset <= state_next == RESET || state_next == SETTLE;
            pump_enable   <= state_next == GAIN || state_next == ACQUIRE || state_next == TRACK
                             || state_next == FAILURE;
            force_up      <= force_up_next;
            force_dn      <= force_dn_next;
            lock_held     <= state_next == TRACK;
            cal_fail      <= state_next == FAILURE;
        end
    end

    // Clear lock at once when the watchdog sees the reference stop
    // The sequencer reads the dropout through a synchroniser, because it is
    // set from the fb domain at any time.
    always_ff @(posedge ref_clk or posedge stalled) begin
        if (stalled) dropout <= 1'b1;
        else dropout <= 1'b0;
    end

    recoda_synchronizer dropout_synchronizer (
        .clock   (ref_clk),
        .reset_n (reset_n),
        .data_in (dropout),
        .data_out(dropout_synced)
    );

    assign lock = lock_held && !dropout;

    // Count fb and choose the band
    recoda_fb_counter fb_counter (
        .fb     (fb),
        .ref_clk(ref_clk),
        .reset_n(reset_n),
        .count  (fb_count)
    );

    recoda_band_select band_select (
        .clock     (ref_clk),
        .reset_n   (reset_n),
        .start     (search_start),
        .close     (window_close && state == SEARCH),
        .comparison(comparison),
        .measured  (measured),
        .load      (band_load),
        .load_band (band_load_value),
        .band      (band),
        .band_count(search_count)
    );

    // Work out the fine corrections
    recoda_fine_correction fine_correction (
        .clock    (ref_clk),
        .reset_n  (reset_n),
        .start    (correction_start),
        .count    (correction_count),
        .gain     (dac_gain),
        .code     (correction_code),
        .busy     (correction_busy),
        .corrected(corrected_code)
    );

    // Pick the Kv code from the chord
    assign chord_difference = {1'b0, up_count} - {1'b0, measured};
    assign chord_next       = chord_difference[9] ? 9'd0 : chord_difference[8:0];

    recoda_kv_select #(
        .RATIO    (KV_RATIO),
        .K_MEASURE(K_MEASURE)
    ) kv_select (
        .clock  (ref_clk),
        .reset_n(reset_n),
        .start  (window_close && state == GAIN && comparison == 3'd1),
        .chord  (chord_next),
        .target (kv_target),
        .done   (kv_done),
        .code   (kv_chosen)
    );

    // Integrate the decisions
    recoda_integrator integrator (
        .clock       (ref_clk),
        .reset_n     (reset_n),
        .early       (early_sampled),
        .flag        (flag_sampled),
        .run         (integrator_run),
        .tracking    (state == TRACK),
        .load        (integrator_load),
        .load_value  (integrator_load_value),
        .load_gear   (integrator_load_gear),
        .code        (dac),
        .gear        (gear),
        .at_rail     (at_rail),
        .rail_timeout(rail_timeout),
        .rail_high   (rail_high)
    );

    // Watch the window flags and the reference
    recoda_flag_window flag_window (
        .clock  (ref_clk),
        .reset_n(reset_n),
        .clear  (state != TRACK),
        .flag   (flag_sampled),
        .lost   (window_lost)
    );

    recoda_watchdog watchdog (
        .ref_clk(ref_clk),
        .fb     (fb),
        .reset_n(reset_n),
        .stalled(stalled)
    );

endmodule
