// Controller testbench around a reference-rate loop

`timescale 1ns / 1ps

module recoda_controller_tb;

    // Loop constants
    localparam real REF_PERIOD = 16.0;          // ns
    localparam real REF_FREQUENCY = 0.0625;     // GHz
    localparam real PROPORTIONAL_GAIN = 0.201;  // Kv Icp R / f at the nominal kv code, the share of phase error corrected each cycle
    localparam real DAC_STEP = 100.0e-6;        // relative frequency per code
    localparam real DAC_POLE = 0.26;            // 3 MHz slow pole seen at 62.5 MHz
    localparam real WINDOW = 0.075;             // ns
    localparam real DECISION_DELAY = 1.5;       // ns after the reference edge
    localparam real MODEL_DELAY = 0.1;          // ns after the edge, once the outputs have changed
    localparam real BENCH_DELAY = 0.3;          // ns after the edge, once the model has stepped
    localparam int LOCK_LIMIT = 1250;           // cycles, 20 us from enable
    localparam real KV_RATIO = 1.113;           // Kv ratio between adjacent kv codes
    localparam int KV_NOMINAL = 9;              // code that gives PROPORTIONAL_GAIN
    localparam real SWING_40 = 40.0 / 256.0;    // forced swing that gives a chord of 40 counts at kv 7

    // Controller states
    localparam int RESET = 0;
    localparam int SETTLE = 1;
    localparam int SEARCH = 2;
    localparam int GAIN = 3;
    localparam int ACQUIRE = 4;
    localparam int TRACK = 5;
    localparam int FAILURE = 6;
    localparam int FINE = 7;
    localparam int DAC_GAIN_DEFAULT = 150;       // ppm a code, reset value of the DAC gain register

    localparam int TOP = 4095 * 256;
    localparam int MID_CODE = 2048;
    localparam int SEARCH_LENGTH = 3 * 40 + 3 * 72;
    localparam int GAIN_LENGTH = 2 * 136 + 4;
    localparam int FINE_LENGTH = 1 + 72 + 15;         // preset from the search, second count, correction
    localparam int FINE_RECOUNT_LENGTH = 2 * (72 + 15); // first count at the present code as well

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        enable = 1'b0;
    logic        fb = 1'b0;
    logic        early = 1'b0;
    logic        flag = 1'b0;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    wire  [15:0] reg_rdata;
    wire         bias_enable;
    wire         settle;
    wire         pump_enable;
    wire         ring_enable;
    wire         counter_reset;
    wire         force_up;
    wire         force_dn;
    wire  [2:0]  s;
    wire  [4:0]  band;
    wire  [3:0]  kv;
    wire  [11:0] dac;
    wire         lock;
    wire         cal_fail;

    recoda_controller dut (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .enable       (enable),
        .fb           (fb),
        .early        (early),
        .flag         (flag),
        .reg_write    (reg_write),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_rdata    (reg_rdata),
        .bias_enable  (bias_enable),
        .settle       (settle),
        .pump_enable  (pump_enable),
        .ring_enable  (ring_enable),
        .counter_reset(counter_reset),
        .force_up     (force_up),
        .force_dn     (force_dn),
        .s            (s),
        .band         (band),
        .kv           (kv),
        .dac          (dac),
        .lock         (lock),
        .cal_fail     (cal_fail)
    );

    // Kv law on its own, for an exhaustive check of the code choice
    logic       law_start = 1'b0;
    logic [8:0] law_chord = '0;
    logic [7:0] law_target = 8'd52;
    wire        law_done;
    wire  [3:0] law_code;

    recoda_kv_select #(
        .RATIO    (KV_RATIO),
        .K_MEASURE(7)
    ) kv_law (
        .clock  (ref_clk),
        .reset_n(rst_n),
        .start  (law_start),
        .chord  (law_chord),
        .target (law_target),
        .done   (law_done),
        .code   (law_code)
    );

    // Run the reference until it is stopped, always stopping low
    bit ref_stopped = 1'b0;
    always begin
        #(REF_PERIOD / 2.0);
        if (!ref_stopped || ref_clk) ref_clk = ~ref_clk;
    end

    // Loop model state
    real    band_frequency[0:31];  // GHz at mid code
    real    dac_filtered = 2048.0;
    real    fb_phase = 0.0;        // fb cycles at the last reference edge
    real    disturbance = 0.0;     // GHz added to the ring
    real    phase_step = 0.0;      // ns of fb delay applied at the next edge
    real    phase_error = 0.0;     // ns, fb edge minus reference edge
    real    force_swing = SWING_40;
    logic   model_early = 1'b0;
    logic   model_flag = 1'b0;
    bit     force_early = 1'b0;
    bit     force_flag = 1'b0;
    logic   forced_early = 1'b0;
    logic   forced_flag = 1'b0;
    bit     alternate_early = 1'b0;
    integer flag_pattern = 0;      // flags in every 32 cycles while forcing by pattern
    integer pattern_cycle = 0;
    integer preset_code = -1;      // slow node held at this code until the loop starts

    // Bench bookkeeping
    integer checks = 0;
    integer failures = 0;
    integer unknown_outputs = 0;
    integer unknown_cycles = 0;
    integer invariant_errors = 0;
    integer wrap_errors = 0;
    integer lock_drops = 0;
    integer flagged_cycles = 0;
    integer rail_run = 0;
    integer longest_rail_run = 0;
    integer states_seen = 0;
    integer cycle = 0;
    real    largest_error = 0.0;
    bit     monitor_on = 1'b0;
    bit     lock_before = 1'b0;
    string  misses[$];

    // Step the loop at every reference edge
    always @(posedge ref_clk) begin
        #(MODEL_DELAY);
        step_loop();
    end

    task automatic step_loop();
        real    frequency;
        real    fb_rate;
        real    wrapped;
        real    kick;
        real    advance;
        real    crossing;
        real    delay;
        real    half_period;
        real    forced;
        logic   decision;
        logic   window_flag;

        cycle++;
        if (preset_code >= 0 && counter_reset) dac_filtered = real'(preset_code);
        else dac_filtered = dac_filtered + DAC_POLE * (real'(dac) - dac_filtered);
        forced = (real'(force_up) - real'(force_dn)) * force_swing * $pow(KV_RATIO, real'(kv) - 7.0);
        frequency = band_frequency[band] * (1.0 + DAC_STEP * (dac_filtered - 2048.0)) * (1.0 + forced) + disturbance;
        fb_rate = (ring_enable && !counter_reset) ? frequency / real'(14 + s) : 0.0;

        // Judge this edge
        if (fb_rate > 0.0) begin
            fb_phase    = fb_phase - phase_step * fb_rate;
            phase_step  = 0.0;
            wrapped     = fb_phase - $floor(fb_phase + 0.5);
            phase_error = -wrapped / fb_rate;
            model_early = (fb_phase - $floor(fb_phase)) < 0.5;
            model_flag  = (phase_error > WINDOW) || (phase_error < -WINDOW);
        end else begin
            phase_error = 0.0;
            model_early = 1'b0;
            model_flag  = 1'b0;
        end

        // Drive the sampler and window outputs
        decision = model_early;
        if (force_early) decision = alternate_early ? cycle[0] : forced_early;
        window_flag = model_flag;
        if (force_flag) begin
            if (flag_pattern >= 0) window_flag = (pattern_cycle % 32) < flag_pattern;
            else window_flag = forced_flag;
            pattern_cycle++;
        end
        early <= #(DECISION_DELAY - MODEL_DELAY) decision;
        flag  <= #(DECISION_DELAY - MODEL_DELAY) window_flag;

        // Run the ring and divider through the cycle
        if (fb_rate > 0.0) begin
            kick = 0.0;
            if (pump_enable && !force_up && !force_dn)
                kick = PROPORTIONAL_GAIN * $pow(KV_RATIO, real'(kv) - real'(KV_NOMINAL)) * phase_error * fb_rate;
            advance     = fb_rate * REF_PERIOD + kick;
            half_period = 0.5 / fb_rate;
            crossing    = $floor(fb_phase) + 1.0;
            while (crossing <= fb_phase + advance) begin
                delay = (crossing - fb_phase) / advance * REF_PERIOD - MODEL_DELAY;
                if (delay < 0.0) delay = 0.0;
                fb <= #(delay) 1'b1;
                fb <= #(delay + half_period) 1'b0;
                crossing = crossing + 1.0;
            end
            fb_phase = fb_phase + advance;
            fb_phase = fb_phase - $floor(fb_phase);
        end
    endtask

    // Watch every cycle
    always @(posedge ref_clk) begin
        #(MODEL_DELAY / 2.0);
        if (monitor_on) watch_cycle();
    end

    task automatic watch_cycle();
        integer state;
        bit     expect_pump;
        bit     expect_settle;

        state = dut.state;
        states_seen |= 1 << state;
        if (count_unknown() != 0) unknown_cycles++;

        expect_pump   = state == GAIN || state == ACQUIRE || state == TRACK || state == FAILURE;
        expect_settle = state == RESET || state == SETTLE;
        if (lock !== (state == TRACK && !dut.dropout) || cal_fail !== (state == FAILURE) || pump_enable !== expect_pump
                || settle !== expect_settle || counter_reset !== expect_settle)
            invariant_errors++;
        if (((state == SETTLE && !dut.preset_start) || state == SEARCH || state == GAIN) && dac !== 12'd2048)
            invariant_errors++;
        if ((force_up || force_dn) && state != GAIN) invariant_errors++;

        if (dut.integrator.accumulator == TOP && dac != 12'd4095) wrap_errors++;
        if ((dac == 12'd0 || dac == 12'd4095) && dut.integrator_run) rail_run++;
        else rail_run = 0;
        if (rail_run > longest_rail_run) longest_rail_run = rail_run;

        if (lock_before && !lock) lock_drops++;
        lock_before = lock;
        if (model_flag) flagged_cycles++;
        if (state == TRACK && (phase_error > largest_error || -phase_error > largest_error))
            largest_error = phase_error > 0.0 ? phase_error : -phase_error;
    endtask

    // Check, wait and access registers
    function automatic integer count_unknown();
        logic [48:0] outputs;
        integer unknown;
        outputs = {reg_rdata, bias_enable, settle, pump_enable, ring_enable, counter_reset,
                   force_up, force_dn, s, band, kv, dac, lock, cal_fail};
        unknown = 0;
        for (int i = 0; i < 49; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
        return unknown;
    endfunction

    task automatic check(input bit condition, input string message);
        checks++;
        if (condition) begin
            $display("    ok    %s", message);
        end else begin
            failures++;
            misses.push_back(message);
            $display("    FAIL  %s", message);
        end
    endtask

    task automatic cycles(input integer count);
        repeat (count) @(posedge ref_clk);
        #(BENCH_DELAY);
    endtask

    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        reg_write = 1'b1;
        reg_addr  = address;
        reg_wdata = data;
        @(negedge ref_clk);
        reg_write = 1'b0;
        reg_addr  = '0;
        reg_wdata = '0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [15:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        #1;
        data = reg_rdata;
        reg_addr = '0;
    endtask

    task automatic wait_state(input integer target, input integer limit, output integer waited);
        waited = 0;
        while (dut.state != target && waited < limit) begin
            cycles(1);
            waited++;
        end
    endtask

    task automatic stay(input integer target, input integer limit, output integer length);
        length = 0;
        while (dut.state == target && length < limit) begin
            cycles(1);
            length++;
        end
    endtask

    function automatic real target_frequency();
        return real'(14 + s) * REF_FREQUENCY;
    endfunction

    function automatic integer locked_code(input integer which);
        return MID_CODE + $rtoi(((target_frequency() - disturbance) / band_frequency[which] - 1.0) / DAC_STEP + 0.5);
    endfunction

    function automatic integer nearest_band(input real target);
        integer best;
        real    distance;
        real    best_distance;
        best = 0;
        best_distance = 1.0e9;
        for (int b = 0; b < 32; b++) begin
            distance = band_frequency[b] > target ? band_frequency[b] / target : target / band_frequency[b];
            if (distance < best_distance) begin
                best = b;
                best_distance = distance;
            end
        end
        return best;
    endfunction

    function automatic integer expected_kv(input real chord, input integer target);
        integer code;
        code = 7 + $rtoi($floor($ln(real'(target) / chord) / $ln(KV_RATIO) + 0.5));
        return code < 0 ? 0 : code > 15 ? 15 : code;
    endfunction

    task automatic geometric_bands(input real band16, input real ratio);
        for (int b = 0; b < 32; b++) band_frequency[b] = band16 * $pow(ratio, real'(b - 16));
    endtask

    task automatic clear_model(input real phase);
        dac_filtered    = real'(dac);
        fb_phase        = phase;
        disturbance     = 0.0;
        phase_step      = 0.0;
        force_swing     = SWING_40;
        force_early     = 1'b0;
        force_flag      = 1'b0;
        alternate_early = 1'b0;
        flag_pattern    = -1;
    endtask

    task automatic clear_counters();
        lock_drops       = 0;
        flagged_cycles   = 0;
        rail_run         = 0;
        longest_rail_run = 0;
        states_seen      = 0;
        largest_error    = 0.0;
        lock_before      = lock;
        wrap_errors      = 0;
    endtask

    // Reset, set the registers and enable
    task automatic start(input integer start_state, input integer start_band, input integer code,
                         input integer gear, input integer swallow, input bit override);
        enable = 1'b0;
        @(negedge ref_clk);
        rst_n = 1'b0;
        cycles(3);
        @(negedge ref_clk);
        rst_n = 1'b1;
        cycles(3);
        write_register(4'd0, 16'((override ? 256 : 0) + start_state * 16 + swallow));
        write_register(4'd1, 16'(start_band));
        write_register(4'd3, 16'((code * 256) % 65536));
        write_register(4'd4, 16'((code * 256) / 65536));
        write_register(4'd5, 16'(gear));
        write_register(4'd7, 16'($rtoi(DAC_STEP * 1.0e6 + 0.5)));
        clear_model(0.0);
        preset_code = (start_state != 0) ? code : -1;
        clear_counters();
        @(negedge ref_clk);
        enable = 1'b1;
    endtask

    task automatic expect_lock(input string label, input integer limit);
        integer waited;
        wait_state(TRACK, limit, waited);
        check(dut.state == TRACK, $sformatf("%s reaches lock (%0d cycles)", label, waited));
    endtask

    task automatic hold_lock(input string label, input integer length);
        integer drops;
        drops = lock_drops;
        largest_error = 0.0;
        cycles(length);
        check(lock && lock_drops == drops,
              $sformatf("%s holds lock for %0d cycles (largest error %.1f ps)", label, length,
                        largest_error * 1000.0));
    endtask

    // Check reset with every output known
    task automatic case_reset();
        integer         unknown;
        integer         waited;
        logic   [15:0]  value;

        $display("case reset with every output known");
        rst_n     = 1'b0;
        enable    = 1'bx;
        early     = 1'bx;
        flag      = 1'bx;
        reg_write = 1'bx;
        reg_wdata = 'x;
        reg_addr  = 4'd8;
        #40;
        unknown = count_unknown();
        $display("    %0d unknown output bits while reset is asserted with every input but the address and fb unknown", unknown);
        unknown_outputs += unknown;

        enable    = 1'b0;
        early     = 1'b0;
        flag      = 1'b0;
        reg_write = 1'b0;
        reg_wdata = '0;
        reg_addr  = '0;
        @(negedge ref_clk);
        rst_n = 1'b1;
        cycles(4);
        unknown = count_unknown();
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #0.1;
            unknown += count_unknown();
        end
        reg_addr = '0;
        $display("    %0d unknown output bits after reset is released, every register address read", unknown);
        unknown_outputs += unknown;
        check(unknown_outputs == 0, "no output bit is unknown after reset");

        check(settle && counter_reset && !pump_enable && !force_up && !force_dn && !lock && !cal_fail,
              "reset holds the filters shorted, the pump off and unforced");
        check(!bias_enable && !ring_enable, "bias and ring stay off while enable is low");
        check(band == 5'd16 && dac == 12'd2048 && s == 3'd2 && kv == 4'd7, "reset band 16, mid code, S = 2 and kv 7");

        // Read the register defaults
        read_register(4'd0, value);
        check(value == 16'h0002, "control word resets to S = 2, normal start, no override");
        read_register(4'd1, value);
        check(value == 16'd16, "band override resets to 16");
        read_register(4'd2, value);
        check(value == 16'd7, "kv override resets to 7");
        read_register(4'd3, value);
        check(value == 16'h0000, "accumulator preset low resets to mid code");
        read_register(4'd4, value);
        check(value == 16'h0008, "accumulator preset high resets to mid code");
        read_register(4'd5, value);
        check(value == 16'h0000, "start gear resets to 0");
        read_register(4'd6, value);
        check(value == 16'd52, "Kv target count resets to 52");
        read_register(4'd8, value);
        check(value == 16'h0000, "status reads reset, gear 0, no lock, no failure");
        read_register(4'd9, value);
        check(value == 16'd2048, "DAC code reads 2048");
        read_register(4'd10, value);
        check(value == 16'h0710, "band and kv read 16 and 7");
        read_register(4'd11, value);
        check(value == 16'd0, "chord reads 0");
        read_register(4'd7, value);
        check(value == 16'(DAC_GAIN_DEFAULT), $sformatf("DAC gain resets to %0d ppm a code (%0d)", DAC_GAIN_DEFAULT, value));
        read_register(4'd12, value);
        check(value == 16'd0, "fine counts read 0");
        read_register(4'd13, value);
        check(value == 16'd0, "unused address reads 0");

        // Write and read back
        write_register(4'd0, 16'hff34);
        read_register(4'd0, value);
        check(value == 16'h0334, "control word reads back S, start state and both overrides");
        write_register(4'd1, 16'hffff);
        read_register(4'd1, value);
        check(value == 16'h001f, "band override keeps 5 bits");
        write_register(4'd2, 16'hffff);
        read_register(4'd2, value);
        check(value == 16'h000f, "kv override keeps 4 bits");
        write_register(4'd3, 16'h1234);
        read_register(4'd3, value);
        check(value == 16'h1234, "accumulator preset low reads back");
        write_register(4'd4, 16'hffff);
        read_register(4'd4, value);
        check(value == 16'h000f, "accumulator preset high keeps 4 bits");
        write_register(4'd5, 16'h0007);
        read_register(4'd5, value);
        check(value == 16'h0007, "start gear reads back");
        write_register(4'd6, 16'h1234);
        read_register(4'd6, value);
        check(value == 16'h0034, "Kv target count keeps 8 bits");
        write_register(4'd7, 16'hffff);
        read_register(4'd7, value);
        check(value == 16'h03ff, "DAC gain keeps 10 bits");
        write_register(4'd9, 16'h0000);
        read_register(4'd9, value);
        check(value == 16'd2048, "DAC code ignores writes");
        check(s == 3'd2 && dut.state == RESET, "writes in reset leave S and the state alone");

        // Search straight after the reset held from time zero
        write_register(4'd0, 16'h0002);
        write_register(4'd1, 16'd16);
        write_register(4'd2, 16'd7);
        write_register(4'd5, 16'd0);
        write_register(4'd6, 16'd52);
        write_register(4'd7, 16'(DAC_GAIN_DEFAULT));
        geometric_bands(1.0, 1.0286);
        clear_model(0.3);
        @(negedge ref_clk);
        enable = 1'b1;
        wait_state(ACQUIRE, 800, waited);
        check(dut.state == ACQUIRE && band == 5'd16 && count_unknown() == 0,
              $sformatf("the first search after power-up counts fb and keeps band 16 (%0d)", band));
        @(negedge ref_clk);
        enable = 1'b0;
        write_register(4'd0, 16'h0134);

        // Assert reset again between edges
        cycles(2);
        #3;
        rst_n = 1'b0;
        #1;
        unknown = count_unknown();
        unknown_outputs += unknown;
        check(unknown == 0 && settle && band == 5'd16 && kv == 4'd7, "asynchronous reset takes effect before the next edge");
        read_register(4'd0, value);
        check(value == 16'h0002, "reset restores the control word");
        read_register(4'd7, value);
        check(value == 16'(DAC_GAIN_DEFAULT), "reset restores the DAC gain");
        monitor_on = 1'b1;
    endtask

    // Compare the Kv code with the law for every chord at three targets
    task automatic case_kv_law();
        integer mismatches;
        integer near_misses;
        integer expected;
        integer got;
        real    exact;
        real    fraction;

        $display("case Kv code law over every chord from 0 to 400");
        mismatches  = 0;
        near_misses = 0;
        @(negedge ref_clk);
        rst_n = 1'b1;
        for (int target_index = 0; target_index < 3; target_index++) begin
            law_target = target_index == 0 ? 8'd52 : target_index == 1 ? 8'd30 : 8'd104;
            for (int chord = 0; chord <= 400; chord++) begin
                @(negedge ref_clk);
                law_chord = 9'(chord);
                law_start = 1'b1;
                @(negedge ref_clk);
                law_start = 1'b0;
                while (!law_done) @(negedge ref_clk);
                got = law_code;
                expected = chord == 0 ? 15 : expected_kv(real'(chord), law_target);
                if (got != expected) begin
                    // Allow a code off by one only where the law sits within 1 % of a rounding boundary
                    exact = $ln(real'(law_target) / real'(chord)) / $ln(KV_RATIO);
                    fraction = exact - $floor(exact);
                    if ((got - expected == 1 || expected - got == 1) && fraction > 0.49 && fraction < 0.51) near_misses++;
                    else mismatches++;
                end
            end
        end
        check(mismatches == 0,
              $sformatf("kv = 7 + round(ln(target / chord) / ln 1.113), clamped to 0..15, for 1203 chords (%0d wrong, %0d on a boundary)",
                        mismatches, near_misses));
    endtask

    // Start normally with the target 0.2 % from band 21
    task automatic case_start_above_band();
        integer         waited;
        integer         length;
        integer         settle_length;
        integer         up_cycles;
        integer         down_cycles;
        integer         measure_cycles;
        integer         fine_length;
        integer         fine_loads;
        logic   [15:0]  value;

        $display("case normal start, target 5.3 %% above the mid code of band 20");
        geometric_bands(1.0 / 1.053 / $pow(1.055, 4), 1.055);
        start(0, 16, 2048, 0, 2, 1'b0);

        wait_state(SETTLE, 10, waited);
        check(dut.state == SETTLE && bias_enable && ring_enable && settle && counter_reset,
              "enable leads to settle with bias and ring on and the filters shorted");
        stay(SETTLE, 100, settle_length);
        check(settle_length == 64, $sformatf("settle lasts 64 cycles (%0d)", settle_length));
        check(dut.state == SEARCH && !settle && !counter_reset && !pump_enable && dac == 12'd2048,
              "search opens the filters, releases the counter, pump off at mid code");
        check(band == 5'd16, "search starts on band 16");

        stay(SEARCH, 1000, length);
        check(length == SEARCH_LENGTH, $sformatf("search takes 3 x 40 + 3 x 72 cycles (%0d)", length));
        check(band == 5'd21, $sformatf("search keeps band 21, 0.2 %% from the target (band %0d)", band));

        // Count the forced cycles of the gain step
        length = 0;
        up_cycles = 0;
        down_cycles = 0;
        measure_cycles = 0;
        while (dut.state == GAIN && length < 1000) begin
            if (force_up && !force_dn) up_cycles++;
            if (force_dn && !force_up) down_cycles++;
            if (kv == 4'd7 && pump_enable) measure_cycles++;
            cycles(1);
            length++;
        end
        check(length == GAIN_LENGTH, $sformatf("gain takes 2 x 136 cycles and 4 to pick the code (%0d)", length));
        check(up_cycles == 136 && down_cycles == 136,
              $sformatf("Up and Down are each forced for 8 + 128 cycles (%0d and %0d)", up_cycles, down_cycles));
        check(measure_cycles == GAIN_LENGTH, "the chord is counted at kv 7 with the pump on");
        read_register(4'd11, value);
        check(value >= 16'd39 && value <= 16'd41, $sformatf("the chord counts 40 (%0d)", value));
        check(kv == 4'(expected_kv(real'(value), 52)) && kv == 4'd9,
              $sformatf("kv is 7 + round(ln(52 / chord) / ln 1.113) = 9 (%0d)", kv));

        // Time fine and check that it runs with the pump off
        check(dut.state == FINE && !pump_enable && !force_up && !force_dn, "gain leads to fine with the pump off");
        fine_length = 0;
        fine_loads = 0;
        value = {4'd0, dac};
        while (dut.state == FINE && fine_length < 300) begin
            if (pump_enable || force_up || force_dn) fine_loads += 100;
            if ({4'd0, dac} != value) fine_loads++;
            value = {4'd0, dac};
            cycles(1);
            fine_length++;
        end
        check(fine_length == FINE_LENGTH,
              $sformatf("fine takes %0d cycles after a search (%0d)", FINE_LENGTH, fine_length));
        check(fine_loads <= 2, $sformatf("fine moves the code at most twice with the pump off (%0d)", fine_loads));
        check(dut.state == ACQUIRE && pump_enable && dut.gear == 4'd0, "acquire starts with the pump on at gear 0");
        check(dac > 12'(locked_code(band) - 40) && dac < 12'(locked_code(band) + 40),
              $sformatf("fine leaves the code near %0d (%0d)", locked_code(band), dac));

        // Count the cycles that the integrator holds the fine code at the start of acquire
        length = 0;
        value = {4'd0, dac};
        while (!dut.integrator_run && {4'd0, dac} == value && length < 100) begin
            cycles(1);
            length++;
        end
        check(length == 32 && dut.state == ACQUIRE,
              $sformatf("the integrator holds the fine code for 32 cycles at the start of acquire (%0d)", length));

        expect_lock("start above band 20", LOCK_LIMIT - 64 - SEARCH_LENGTH - GAIN_LENGTH - FINE_LENGTH - length);
        check(!dut.retry_used && !cal_fail, "no rail exit was needed");
        hold_lock("start above band 20", 400);
        check(dac > 12'(locked_code(band) - 20) && dac < 12'(locked_code(band) + 20),
              $sformatf("DAC code settles near %0d (%0d)", locked_code(band), dac));
        read_register(4'd8, value);
        check(value[0] && value[6:4] == 3'(TRACK) && value[11:8] == dut.gear, "status reads lock, track and the gear");
        read_register(4'd10, value);
        check(value[4:0] == band && value[11:8] == kv, "band and kv read back");
    endtask

    // Pick kv from other chords and targets
    task automatic case_gain();
        integer         waited;
        logic   [15:0]  value;

        $display("case kv code from a chord of 80 counts");
        geometric_bands(1.0, 1.0286);
        start(0, 16, 2048, 0, 2, 1'b0);
        force_swing = 2.0 * SWING_40;
        wait_state(ACQUIRE, 1000, waited);
        read_register(4'd11, value);
        check(value >= 16'd79 && value <= 16'd81, $sformatf("the chord counts 80 (%0d)", value));
        check(kv == 4'd3, $sformatf("kv is 7 + round(ln(52 / 80) / ln 1.113) = 3 (%0d)", kv));

        $display("case Kv target count of 104, clamped at code 15");
        start(0, 16, 2048, 0, 2, 1'b0);
        write_register(4'd6, 16'd104);
        wait_state(ACQUIRE, 1000, waited);
        check(kv == 4'd15, $sformatf("kv clamps at 15 for 7 + round(ln(104 / 40) / ln 1.113) = 16 (%0d)", kv));

        $display("case Kv override");
        start(0, 16, 2048, 0, 2, 1'b0);
        write_register(4'd0, 16'h0202);
        write_register(4'd2, 16'd12);
        wait_state(GAIN, 1000, waited);
        cycles(1);
        check(dut.state == FINE && kv == 4'd12, $sformatf("the override skips the gain step into fine with kv 12 (%0d)", kv));
        expect_lock("kv override", 1000);
    endtask

    // Start normally and leave a 4.3 % residual to the DAC
    task automatic case_start_residual();
        integer waited;
        integer elapsed;

        $display("case normal start from a 4.3 %% residual after the search");
        geometric_bands(1.0 / 1.043, 1.055);
        for (int b = 17; b < 32; b++) band_frequency[b] = 1.065 * $pow(1.055, real'(b - 17));
        start(0, 16, 2048, 0, 2, 1'b0);

        wait_state(ACQUIRE, 1000, waited);
        check(band == 5'd16, $sformatf("search keeps band 16, 4.3 %% slow, over band 17, 6.5 %% fast (band %0d)", band));
        elapsed = waited;
        wait_state(TRACK, LOCK_LIMIT, waited);
        elapsed += waited;
        check(dut.state == TRACK && elapsed <= LOCK_LIMIT,
              $sformatf("lock within 20 us of enable (%0d cycles, %0d in acquire)", elapsed, waited));
        check(longest_rail_run == 0 && !dut.retry_used, "the DAC covers the residual without touching a rail");
        hold_lock("residual start", 400);
        check(dac > 12'(locked_code(band) - 20) && dac < 12'(locked_code(band) + 20),
              $sformatf("DAC code settles near %0d (%0d)", locked_code(band), dac));
    endtask

    // Start in track at the locked code, as the lock bench does
    task automatic start_locked(input integer gear_value);
        integer waited;
        geometric_bands(0.99, 1.0286);
        start(2, 16, 2149, gear_value, 2, 1'b0);
        wait_state(TRACK, 100, waited);
        cycles(4);
    endtask

    // Step the phase in track
    task automatic case_phase_step();
        integer recovery;
        integer flags;

        $display("case 500 ps phase step in track");
        start_locked(0);
        hold_lock("before the step", 200);
        flags = flagged_cycles;
        largest_error = 0.0;
        phase_step = 0.5;
        recovery = -1;
        for (int i = 0; i < 400; i++) begin
            cycles(1);
            if (recovery < 0 && i > 2 && phase_error < WINDOW && phase_error > -WINDOW) recovery = i;
        end
        $display("    the window flagged %0d cycles, the step was back inside 75 ps after %0d cycles",
                 flagged_cycles - flags, recovery);
        check(flagged_cycles - flags <= 17, "the step flags the window for at most 17 cycles");
        check(largest_error > 0.45, $sformatf("the model saw the step (%.0f ps)", largest_error * 1000.0));
        check(lock_drops == 0 && dut.state == TRACK, "the phase step does not cause loss of lock");
        check(dut.gear == 4'd8, "the step returns to 1/64 after the reversals");
    endtask

    integer step_boosted;

    // Apply a frequency step in track and report when lock falls (-1 for never)
    task automatic frequency_step(input real step, output integer lost_at);
        integer flags;
        integer first_flag;

        start_locked(0);
        hold_lock("before the step", 200);
        flags = flagged_cycles;
        first_flag = -1;
        lost_at = -1;
        disturbance = -step;
        step_boosted = 0;
        for (int i = 1; i <= 600 && lost_at < 0; i++) begin
            cycles(1);
            if (first_flag < 0 && model_flag) first_flag = i;
            if (!lock) lost_at = i;
            if (lock && dut.gear == 4'd4) step_boosted = 1;
        end
        $display("    the window flagged %0d cycles from cycle %0d after the step, lock fell at cycle %0d (-1 for never)",
                 flagged_cycles - flags, first_flag, lost_at);
    endtask

    // Step the frequency in track
    task automatic case_frequency_step();
        integer lost_at;

        $display("case 1.26 MHz frequency step in track");
        frequency_step(0.00126, lost_at);
        check(lost_at < 0 && dut.state == TRACK, "a 1.26 MHz step keeps lock");
        check(step_boosted == 1, "the flagged run after the 1.26 MHz step raises the step to a quarter DAC step");
        cycles(200);
        check(dac > 12'(locked_code(band) - 6) && dac < 12'(locked_code(band) + 6),
              $sformatf("the integral path takes up the 1.26 MHz step (code %0d, expected %0d)", dac, locked_code(band)));

        $display("case 1.5 MHz frequency step in track");
        frequency_step(0.0015, lost_at);
        check(lost_at < 0 && dut.state == TRACK, "a 1.5 MHz step keeps lock");
        cycles(200);
        check(dac > 12'(locked_code(band) - 6) && dac < 12'(locked_code(band) + 6),
              $sformatf("the integral path takes up the 1.5 MHz step (code %0d, expected %0d)", dac, locked_code(band)));
        hold_lock("after the 1.5 MHz step", 200);
    endtask

    // Drive the accumulator into a rail from a preset on band 16, whose rail falls short of the target
    task automatic rail_exit(input string label, input bit top_rail, input integer preset, input bit reachable);
        integer         waited;
        integer         rail_code;
        integer         next_band;
        integer         fine_length;
        logic   [15:0]  value;

        rail_code = top_rail ? 4095 : 0;
        next_band = top_rail ? 17 : 15;
        start(1, 16, preset, 2, 2, 1'b0);
        wait_state(ACQUIRE, 100, waited);
        waited = 0;
        while (dac != 12'(rail_code) && waited < 1000) begin
            cycles(1);
            waited++;
        end
        cycles(100);
        check(dut.integrator.accumulator == (top_rail ? TOP : 0) && dac == 12'(rail_code),
              $sformatf("%s: the accumulator saturates at %0d x 256 with code %0d", label, rail_code, rail_code));
        read_register(4'd9, value);
        check(value == 16'(rail_code), $sformatf("%s: the DAC code reads %0d at the rail", label, rail_code));
        while (band == 5'd16 && waited < 2000) begin
            cycles(1);
            waited++;
        end
        check(longest_rail_run >= 256 && longest_rail_run <= 258,
              $sformatf("%s: the rail exit comes after 256 cycles at the rail (%0d)", label, longest_rail_run));
        check(wrap_errors == 0, $sformatf("%s: the clamped code never wraps", label));
        check(band == 5'(next_band) && dac == 12'(rail_code) && dut.retry_used && dut.state == FINE && !pump_enable,
              $sformatf("%s: the exit moves one band toward the rail and goes to fine with the code at the rail", label));

        // Count at the rail, then preset and count again
        // A target that no band reaches leaves the corrected code clamped at the rail.
        stay(FINE, 400, fine_length);
        check(fine_length == FINE_RECOUNT_LENGTH && dut.state == ACQUIRE && (dac != 12'(rail_code)) == reachable,
              $sformatf("%s: fine counts at the rail first and %s (%0d cycles, code %0d)", label,
                        reachable ? "moves the code off it" : "keeps the clamped code", fine_length, dac));
    endtask

    task automatic case_rails();
        integer waited;

        // Bands 5.5 % apart, the widest step of the band plan
        $display("case accumulator driven into the top rail");
        geometric_bands(1.0 / 1.215, 1.055);
        rail_exit("top rail", 1'b1, 3900, 1'b1);
        expect_lock("top rail: after the exit", 1500);
        hold_lock("top rail", 200);
        check(dac > 12'(locked_code(17) - 10) && dac < 12'(locked_code(17) + 10),
              $sformatf("top rail: the code comes down to %0d on band 17 (%0d)", locked_code(17), dac));

        // Lose lock on flags and check that the new search clears the used retry
        check(dut.retry_used, "top rail: the retry is recorded in track");
        force_flag = 1'b1;
        forced_flag = 1'b1;
        flag_pattern = -1;
        wait_state(SEARCH, 100, waited);
        cycles(1);
        check(dut.state == SEARCH && !dut.retry_used, "top rail: the search after a loss of lock clears the used retry");
        force_flag = 1'b0;
        forced_flag = 1'b0;

        $display("case accumulator driven into the bottom rail");
        geometric_bands(1.26, 1.055);
        rail_exit("bottom rail", 1'b0, 200, 1'b1);
        expect_lock("bottom rail: after the exit", 1500);
        hold_lock("bottom rail", 200);
        check(dac > 12'(locked_code(15) - 10) && dac < 12'(locked_code(15) + 10),
              $sformatf("bottom rail: the code comes up to %0d on band 15 (%0d)", locked_code(15), dac));

        // Band 17 18 % above band 16, three times the widest step of the band plan
        $display("case top rail with an 18 %% gap to the next band");
        geometric_bands(1.0 / 1.03 / 1.055, 1.055);
        band_frequency[16] = 1.0 / 1.215;
        rail_exit("top rail, 18 % gap", 1'b1, 3900, 1'b1);
        expect_lock("top rail, 18 % gap: after the exit", 1500);
        check(!cal_fail && dac > 12'(locked_code(17) - 10) && dac < 12'(locked_code(17) + 10),
              $sformatf("top rail, 18 %% gap: lock on band 17 near code %0d (%0d)", locked_code(17), dac));

        $display("case bottom rail with a 21 %% gap to the next band");
        geometric_bands(1.02 * 1.055, 1.055);
        band_frequency[16] = 1.26;
        rail_exit("bottom rail, 21 % gap", 1'b0, 200, 1'b1);
        expect_lock("bottom rail, 21 % gap: after the exit", 1500);
        check(!cal_fail && dac > 12'(locked_code(15) - 10) && dac < 12'(locked_code(15) + 10),
              $sformatf("bottom rail, 21 %% gap: lock on band 15 near code %0d (%0d)", locked_code(15), dac));

        // Two bands short of the target in a row
        $display("case second rail after the exit");
        geometric_bands(1.0 / 1.215, 1.0);
        rail_exit("second rail", 1'b1, 3900, 1'b0);
        wait_state(FAILURE, 1500, waited);
        check(dut.state == FAILURE && cal_fail && !lock && band == 5'd17,
              $sformatf("second rail: the second rail ends in calibration failure on band 17 (%0d after %0d cycles)",
                        band, waited));

        // Reach a rail in track, with the window held quiet so that only the rail can act
        $display("case rail in track");
        geometric_bands(1.0 / 1.03 / 1.055, 1.055);
        band_frequency[16] = 1.0 / 1.215;
        start(2, 16, 4080, 0, 2, 1'b0);
        wait_state(TRACK, 100, waited);
        force_flag = 1'b1;
        forced_flag = 1'b0;
        flag_pattern = -1;
        check(dut.state == TRACK, "preset start in track below the target");
        wait_state(SEARCH, 1500, waited);
        check(dut.state == SEARCH && longest_rail_run >= 256,
              $sformatf("256 cycles at the top rail send track back to search (%0d at the rail)", longest_rail_run));
        force_flag = 1'b0;
        wait_state(ACQUIRE, 1000, waited);
        check(band == 5'd17 || band == 5'd18, $sformatf("the new search picks band 17 or 18 (%0d)", band));
        expect_lock("after the track rail exit", 1500);
    endtask

    // Put the target out of reach
    task automatic case_failure();
        integer         waited;
        integer         acquire_length;
        logic   [15:0]  value;

        $display("case target 30 %% above the fastest band");
        geometric_bands(1.0 / 1.3 / $pow(1.0286, 15), 1.0286);
        start(0, 16, 2048, 0, 2, 1'b0);
        wait_state(ACQUIRE, 1000, waited);
        check(band == 5'd31, "search ends on band 31");
        check(dac == 12'd4095, $sformatf("fine leaves the code at the top rail (%0d)", dac));
        wait_state(FAILURE, 6000, acquire_length);
        check(dut.state == FAILURE && cal_fail && !lock,
              $sformatf("calibration failure with cal_fail high and lock low %0d cycles after acquire began", acquire_length));
        check(acquire_length <= 4096, "failure comes within 4096 cycles of acquire");
        check(pump_enable && band >= 5'd30, "the loop keeps running on the nearest band");
        read_register(4'd8, value);
        check(value[1:0] == 2'b10 && value[6:4] == 3'(FAILURE), "status reads the failure");

        // Write S in failure
        write_register(4'd0, 16'h0000);
        cycles(1);
        check(dut.state == SEARCH && !cal_fail && s == 3'd0, "a write of S in failure restarts the search with the new S");
        @(negedge ref_clk);
        enable = 1'b0;
        wait_state(RESET, 10, waited);
        check(dut.state == RESET && !cal_fail, "disabling the controller returns to reset");

        $display("case failure cleared by reset");
        geometric_bands(1.0 / 1.3 / $pow(1.0286, 15), 1.0286);
        start(0, 16, 2048, 0, 2, 1'b0);
        wait_state(FAILURE, 6000, waited);
        check(dut.state == FAILURE, "failure again with the target out of reach");

        // Write the same S in failure
        write_register(4'd0, 16'h0002);
        cycles(1);
        check(dut.state == SEARCH && !cal_fail && s == 3'd2 && !dut.retry_used && !dut.refine_used,
              "a write of the same S in failure restarts the search with the retries cleared");
        wait_state(FAILURE, 6000, waited);
        check(dut.state == FAILURE, "the restarted search fails again with the target out of reach");
        @(negedge ref_clk);
        enable = 1'b0;
        wait_state(RESET, 10, waited);
        cycles(1);
        check(!cal_fail && dut.state == RESET, "disabling the controller clears the failure");
    endtask

    // Write S in every state
    task automatic case_swallow_writes();
        integer waited;
        integer length;

        $display("case a write of S in every state");
        geometric_bands(1.0, 1.0286);
        start(0, 16, 2048, 0, 2, 1'b0);
        @(negedge ref_clk);
        enable = 1'b0;
        cycles(4);

        // Write in reset
        write_register(4'd0, 16'h0000);
        cycles(2);
        check(dut.state == RESET && s == 3'd2, "reset: S is stored, the applied S stays 2");

        // Write in settle
        @(negedge ref_clk);
        enable = 1'b1;
        wait_state(SETTLE, 10, waited);
        cycles(20);
        write_register(4'd0, 16'h0004);
        stay(SETTLE, 100, length);
        length += 22;
        check(length >= 63 && length <= 66, $sformatf("settle: the write does not restart settle (%0d cycles)", length));
        check(dut.state == SEARCH && s == 3'd4, "settle: the search starts with S = 4");

        // Write in the fourth comparison of the search
        while (dut.comparison != 3'd3) cycles(1);
        cycles(30);
        write_register(4'd0, 16'h0001);
        check(dut.state == SEARCH && s == 3'd1 && dut.comparison == 3'd0 && band == 5'd16,
              "search: the write restarts the search from its first comparison with S = 1");
        stay(SEARCH, 1000, length);
        check(length >= SEARCH_LENGTH - 1 && length <= SEARCH_LENGTH + 1,
              $sformatf("search: all six comparisons run again (%0d cycles)", length));
        check(band == 5'(nearest_band(target_frequency())),
              $sformatf("search: band %0d is the nearest to 937.5 MHz", band));

        // Write in gain
        cycles(50);
        write_register(4'd0, 16'h0002);
        cycles(1);
        check(dut.state == SEARCH && s == 3'd2 && !force_up && !force_dn && !pump_enable,
              "gain: the write releases the force and restarts the search with S = 2");
        wait_state(GAIN, 1000, waited);
        check(band == 5'd16, "search: band 16 at 1 GHz");
        write_register(4'd0, 16'h0001);
        wait_state(GAIN, 1000, waited);
        expect_lock("lock at 937.5 MHz", 1500);

        // Write in track
        hold_lock("at 937.5 MHz", 100);
        write_register(4'd0, 16'h0003);
        cycles(1);
        check(dut.state == SEARCH && !lock && s == 3'd3 && !pump_enable && dac == 12'd2048,
              "track: the write drops lock and restarts the search with S = 3");

        // Write in acquire
        wait_state(ACQUIRE, 1000, waited);
        check(band == 5'(nearest_band(target_frequency())), $sformatf("search: band %0d is the nearest to 1062.5 MHz", band));
        cycles(10);
        write_register(4'd0, 16'h0002);
        cycles(1);
        check(dut.state == SEARCH && s == 3'd2 && !pump_enable, "acquire: the write restarts the search with S = 2");
        expect_lock("lock at 1 GHz", 1500);
        check(band == 5'd16, "search: band 16 at 1 GHz");

        // Write the same S with other fields
        hold_lock("at 1 GHz", 100);
        write_register(4'd0, 16'h0012);
        hold_lock("after a write that keeps S = 2", 100);
        check(s == 3'd2 && dut.state == TRACK, "track: a write that keeps S leaves the loop alone");
    endtask

    // Lose lock on window flags
    task automatic case_loss_of_lock();
        integer length;
        integer drops;

        $display("case loss of lock on flags in 24 of 32 cycles");
        start_locked(0);
        hold_lock("before the flags", 100);

        force_flag = 1'b1;
        flag_pattern = 23;
        pattern_cycle = 0;
        drops = lock_drops;
        cycles(320);
        check(lock && lock_drops == drops, "flags in 23 of every 32 cycles keep lock");

        flag_pattern = 0;
        cycles(40);
        flag_pattern = -1;
        forced_flag = 1'b1;
        length = 0;
        while (lock && length < 100) begin
            cycles(1);
            length++;
        end
        // A flag issued at edge k is counted at edge k + 1 and changes the state at edge k + 2
        check(length == 26, $sformatf("lock falls two edges after the 24th flag (%0d cycles)", length));
        check(dut.state == SEARCH, "loss of lock returns to search");
        force_flag = 1'b0;
        forced_flag = 1'b0;
        expect_lock("relock after the flags", 1500);
    endtask

    // Hold the window flag in acquire: back to fine once, then failure
    task automatic case_flag_runs();
        integer waited;
        integer flagged;
        integer acquire_cycles;
        integer fine_entries;
        integer last_state;

        $display("case flag held high in acquire");
        geometric_bands(0.99, 1.0286);
        start(1, 16, 2149, 2, 2, 1'b0);
        wait_state(ACQUIRE, 100, waited);
        force_flag = 1'b1;
        forced_flag = 1'b1;
        flag_pattern = -1;
        flagged = 0;
        while (dut.state == ACQUIRE && flagged < 300) begin
            cycles(1);
            flagged++;
        end
        check(dut.state == FINE && !pump_enable && dut.refine_used && !dut.retry_used,
              $sformatf("a run of flags sends acquire back to fine (%0d cycles)", flagged));
        check(flagged >= 128 && flagged <= 130, $sformatf("the run is 128 flagged cycles (%0d)", flagged));
        wait_state(ACQUIRE, 400, waited);
        flagged = 0;
        while (dut.state == ACQUIRE && flagged < 300) begin
            cycles(1);
            flagged++;
        end
        check(dut.state == FAILURE && cal_fail && !lock && flagged >= 128 && flagged <= 130,
              $sformatf("the second run of 128 flags ends in calibration failure (%0d cycles)", flagged));

        $display("case window flagging half the time in acquire");
        start(1, 16, 2149, 2, 2, 1'b0);
        wait_state(ACQUIRE, 100, waited);
        force_flag = 1'b1;
        flag_pattern = 16;
        pattern_cycle = 0;
        acquire_cycles = 0;
        fine_entries = 0;
        last_state = ACQUIRE;
        while (dut.state != FAILURE && acquire_cycles < 5000) begin
            cycles(1);
            if (dut.state == ACQUIRE) acquire_cycles++;
            if (dut.state == FINE && last_state != FINE) fine_entries++;
            last_state = dut.state;
        end
        check(dut.state == FAILURE && fine_entries == 0 && acquire_cycles >= 4094 && acquire_cycles <= 4097,
              $sformatf("acquire times out after 4096 cycles without a run of flags (%0d cycles, %0d returns to fine)",
                        acquire_cycles, fine_entries));
        force_flag = 1'b0;
        flag_pattern = -1;

        $display("case window flagging half the time after a return to fine");
        start(1, 16, 2149, 2, 2, 1'b0);
        wait_state(ACQUIRE, 100, waited);
        force_flag = 1'b1;
        forced_flag = 1'b1;
        flag_pattern = -1;
        acquire_cycles = 0;
        fine_entries = 0;
        last_state = ACQUIRE;
        while (dut.state != FAILURE && acquire_cycles < 5000) begin
            cycles(1);
            if (dut.state == ACQUIRE || dut.state == FINE) acquire_cycles++;
            if (dut.state == FINE && last_state != FINE) begin
                fine_entries++;
                flag_pattern = 16;
                pattern_cycle = 0;
            end
            last_state = dut.state;
        end
        check(dut.state == FAILURE && fine_entries == 1 && acquire_cycles >= 4094 && acquire_cycles <= 4097,
              $sformatf("fine and acquire share one limit of 4096 cycles without track (%0d cycles, %0d returns to fine)",
                        acquire_cycles, fine_entries));
        force_flag = 1'b0;
        flag_pattern = -1;
    endtask

    // Stop the ring in track with fb stuck at a level and the window quiet
    task automatic dead_ring(input bit level);
        integer waited;
        integer length;
        string  label;

        label = level ? "fb stuck high" : "fb stuck low";
        $display("case dead ring in track, %s", label);
        start_locked(0);
        hold_lock({label, ": before the stop"}, 200);
        if (level) force fb = 1'b1;
        else force fb = 1'b0;
        force_early = 1'b1;
        forced_early = level;
        force_flag = 1'b1;
        forced_flag = 1'b0;
        flag_pattern = -1;
        length = 0;
        while (lock && length < 300) begin
            cycles(1);
            length++;
        end
        check(!lock && length <= 128, $sformatf("%s: lock falls within 128 cycles (%0d)", label, length));
        check(dut.state == SEARCH, $sformatf("%s: the count check restarts the search", label));

        // Keep the ring dead: the second count check in acquire ends in failure
        wait_state(FAILURE, 3000, waited);
        check(dut.state == FAILURE && dut.recheck_used && !lock,
              $sformatf("%s: the second failed count check in acquire ends in calibration failure (%0d cycles)", label,
                        waited));
        release fb;
        fb = 1'b0;
        force_early = 1'b0;
        force_flag = 1'b0;
    endtask

    task automatic case_dead_ring();
        dead_ring(1'b1);
        dead_ring(1'b0);
    endtask

    // Stop the reference in track
    task automatic case_watchdog();
        integer edges;
        integer waited;
        bit     lock_at_edge[8];

        $display("case reference stopped in track");
        start_locked(0);
        hold_lock("before the reference stops", 100);
        @(negedge ref_clk);
        ref_stopped = 1'b1;
        #(REF_PERIOD);
        for (int i = 0; i < 8; i++) begin
            #(REF_PERIOD / 2.0) fb = 1'b1;
            #0.5 lock_at_edge[i] = lock;
            #(REF_PERIOD / 2.0 - 0.5) fb = 1'b0;
        end
        edges = 8;
        for (int i = 7; i >= 0; i--) if (!lock_at_edge[i]) edges = i + 1;
        check(!lock && !ref_clk, $sformatf("lock falls with the reference stopped (at fb edge %0d)", edges));
        check(edges >= 5 && edges <= 7, "lock falls 4 fb edges after the synchroniser sees the last reference edge");
        ref_stopped = 1'b0;
        lock_before = 1'b0;
        clear_model(0.0);
        wait_state(SEARCH, 4, waited);
        check(dut.state == SEARCH && !lock, "the controller searches again once the reference returns");
        expect_lock("relock after the reference returns", LOCK_LIMIT);
    endtask

    // Start from presets
    task automatic case_preset_start();
        integer waited;
        integer length;
        integer code_sum;
        real    accumulator_sum;
        real    difference;

        $display("case preset start in acquire");
        geometric_bands(0.99, 1.0286);
        start(1, 16, 2189, 2, 2, 1'b0);
        wait_state(SETTLE, 10, waited);
        check(settle && !pump_enable, "a preset start passes through settle with the filters shorted");
        check(band == 5'd16 && dac == 12'd2189 && kv == 4'd7, "the preset band, code and kv are held through settle");
        stay(SETTLE, 100, length);
        check(length == 64, $sformatf("settle lasts 64 cycles before the preset start (%0d)", length));
        check(dut.state == ACQUIRE, "settle leads straight to acquire");
        check(!settle && pump_enable && ring_enable && bias_enable && !counter_reset,
              "filters open, pump and ring on, counter running");
        check(band == 5'd16 && dac == 12'd2189 && dut.gear == 4'd2 && s == 3'd2 && kv == 4'd7,
              "band override, preset code 2189, the one-step gear and the kv override are applied");
        expect_lock("preset acquire", 800);
        check((states_seen & ((1 << SEARCH) | (1 << GAIN))) == 0, "search and gain were skipped");
        hold_lock("preset acquire", 200);
        check(dac > 12'(locked_code(16) - 10) && dac < 12'(locked_code(16) + 10),
              $sformatf("the DAC code moves to the locked code near %0d (%0d)", locked_code(16), dac));

        $display("case preset start in track");
        start(2, 16, 2149, 0, 2, 1'b0);
        wait_state(SETTLE, 10, waited);
        stay(SETTLE, 100, length);
        check(length == 64 && dut.state == TRACK && lock && dac == 12'd2149 && dut.gear == 4'd8,
              "settle leads to track with lock, code 2149 and the 1/64 gear");
        hold_lock("preset track", 500);
        check((states_seen & ((1 << SEARCH) | (1 << GAIN) | (1 << ACQUIRE))) == 0, "search, gain and acquire were skipped");

        // Dither a half code with alternating decisions
        start(2, 16, 2149, 0, 2, 1'b0);
        write_register(4'd3, 16'((2149 * 256 + 128) % 65536));
        @(negedge ref_clk);
        enable = 1'b0;
        cycles(4);
        @(negedge ref_clk);
        enable = 1'b1;
        force_early = 1'b1;
        alternate_early = 1'b1;
        force_flag = 1'b1;
        forced_flag = 1'b0;
        wait_state(TRACK, 100, waited);
        cycles(40);
        code_sum = 0;
        accumulator_sum = 0.0;
        for (int i = 0; i < 256; i++) begin
            code_sum += dac;
            accumulator_sum += real'(dut.integrator.accumulator) / 256.0;
            cycles(1);
        end
        difference = (real'(code_sum) - accumulator_sum) / 256.0;
        check(difference < 1.0 / 256.0 && difference > -1.0 / 256.0,
              $sformatf("the dithered code averages the accumulator over 256 cycles (mean %.4f, error %.5f)",
                        real'(code_sum) / 256.0, difference));
        check(real'(code_sum) / 256.0 > 2149.4 && real'(code_sum) / 256.0 < 2149.6, "a half-code preset dithers to 2149.5");
        force_early = 1'b0;
        alternate_early = 1'b0;
        force_flag = 1'b0;

        $display("case band override on a normal start");
        geometric_bands(0.99, 1.0286);
        start(0, 15, 2048, 0, 2, 1'b1);
        wait_state(SEARCH, 100, waited);
        cycles(1);
        check(dut.state == GAIN && band == 5'd15, "the override replaces the search with band 15");
        expect_lock("band override", 1500);
    endtask

    initial begin
        $display("recoda_controller testbench");
        geometric_bands(1.0, 1.0286);
        clear_model(0.0);

        // Run the reset case alone when asked, for the logic bench
        case_reset();
        if (!$test$plusargs("reset_only")) begin
            case_kv_law();
            case_start_above_band();
            case_gain();
            case_start_residual();
            case_phase_step();
            case_frequency_step();
            case_rails();
            case_failure();
            case_swallow_writes();
            case_loss_of_lock();
            case_watchdog();
            case_flag_runs();
            case_dead_ring();
            case_preset_start();
        end

        $display("case invariants over the whole run");
        check(unknown_cycles == 0, $sformatf("outputs stayed known in every cycle (%0d cycles with unknowns)", unknown_cycles));
        check(invariant_errors == 0, $sformatf("outputs matched the state in every cycle (%0d mismatches)", invariant_errors));

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        foreach (misses[i]) $display("miss: %s", misses[i]);
        $display("%0d passed, %0d failed", checks - failures, failures);
        $finish_and_return(failures != 0 || unknown_outputs != 0);
    end

    // Stop a run that hangs
    initial begin
        #(REF_PERIOD * 400000);
        $display("testbench timed out");
        $display("%0d passed, %0d failed", checks - failures, failures + 1);
        $finish_and_return(1);
    end

endmodule
