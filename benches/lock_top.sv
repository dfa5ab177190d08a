// Lock bench controller harness

`timescale 1ns / 1ps

module lock_top #(
    parameter int BAND = 16,
    parameter int CODE = 2048,
    parameter int PRESET = 2048 * 256,
    parameter int KV = 7,
    parameter int GEAR = 2,
    parameter int SWALLOW = 2,
    parameter int START = 1,
    parameter real RELEASE_NS = 6.0,
    parameter real LIVE_NS = 0.0,
    parameter real PUMP_NS = -1.0,
    parameter int HOLD = 100,
    parameter int CYCLE_CAP = 1000,
    parameter int HOLD_CODE = 0,
    parameter int FLIP = 0
) (
    input  logic ref_in,
    input  logic fb_in,
    input  logic early_in,
    input  logic flag_in,
    output logic bias_enable,
    output logic settle,
    output logic pump_enable,
    output logic ring_enable,
    output logic counter_reset,
    output logic force_up,
    output logic force_dn,
    output logic s0, s1, s2,
    output logic band0, band1, band2, band3, band4,
    output logic kv0, kv1, kv2, kv3,
    output logic d0, d1, d2, d3, d4, d5, d6, d7, d8, d9, d10, d11
);

    // Register map of the controller
    localparam logic [3:0] CONTROL = 4'd0;
    localparam logic [3:0] BAND_OVERRIDE = 4'd1;
    localparam logic [3:0] KV_OVERRIDE = 4'd2;
    localparam logic [3:0] PRESET_LOW = 4'd3;
    localparam logic [3:0] PRESET_HIGH = 4'd4;
    localparam logic [3:0] START_GEAR = 4'd5;
    localparam logic [3:0] STATUS = 4'd8;
    localparam logic [15:0] OVERRIDES = 16'h0300;
    localparam logic [2:0] ACQUIRE_STATE = 3'd4;
    localparam logic [2:0] TRACK_STATE = 3'd5;

    logic        programming = 1'b1;
    logic        program_clock = 1'b0;
    logic        released = 1'b0;
    logic        live = 1'b0;
    logic        pump_live = 1'b0;
    logic        rst_n = 1'b0;
    logic        enable = 1'b0;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic        controller_clock;

    logic        ctl_bias_enable, ctl_settle, ctl_pump_enable, ctl_ring_enable, ctl_counter_reset;
    logic        ctl_force_up, ctl_force_dn;
    logic [2:0]  ctl_s;
    logic [4:0]  ctl_band;
    logic [3:0]  ctl_kv;
    logic [11:0] ctl_dac;
    logic        ctl_lock, ctl_cal_fail;

    // Clock the controller from the harness until the run goes live
    assign controller_clock = programming ? program_clock : ((live || HOLD_CODE != 0) && ref_in);

    // Hold the integral path at its preset before the run goes live
    // With HOLD_CODE set, the reference clocks the controller while the pump is
    // held, with alternating decisions and no window flags. The accumulator then
    // stays within one finest step of its preset, and the delta-sigma modulator
    // dithers the DAC as it does in lock, so the slow node settles on the dither.
    logic hold_early = 1'b0;
    logic controller_early, controller_flag;
    always @(negedge ref_in) if (!programming && !live) hold_early <= !hold_early;
    assign controller_early = live ? early_in : hold_early;
    assign controller_flag  = live ? flag_in : 1'b0;

    recoda_controller controller (
        .ref_clk      (controller_clock),
        .rst_n        (rst_n),
        .enable       (enable),
        .fb           (fb_in),
        .early        (controller_early),
        .flag         (controller_flag),
        .reg_write    (reg_write),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_rdata    (reg_rdata),
        .bias_enable  (ctl_bias_enable),
        .settle       (ctl_settle),
        .pump_enable  (ctl_pump_enable),
        .ring_enable  (ctl_ring_enable),
        .counter_reset(ctl_counter_reset),
        .force_up     (ctl_force_up),
        .force_dn     (ctl_force_dn),
        .s            (ctl_s),
        .band         (ctl_band),
        .kv           (ctl_kv),
        .dac          (ctl_dac),
        .lock         (ctl_lock),
        .cal_fail     (ctl_cal_fail)
    );

    // Hold the preset levels until the run goes live
    logic        bias_enable_level, settle_level, pump_enable_level, ring_enable_level, counter_reset_level;
    logic        force_up_level, force_dn_level;
    logic [2:0]  s_out;
    logic [4:0]  band_out;
    logic [3:0]  kv_out;
    logic [11:0] dac_out;
    assign bias_enable_level   = programming ? 1'b1 : ctl_bias_enable;
    assign settle_level        = programming ? 1'b0 : ctl_settle;
    assign pump_enable_level   = (live || pump_live) ? ctl_pump_enable : 1'b0;
    assign ring_enable_level   = programming ? 1'b1 : ctl_ring_enable;
    assign counter_reset_level = released ? ctl_counter_reset : 1'b1;
    assign force_up_level      = live ? ctl_force_up : 1'b0;
    assign force_dn_level      = live ? ctl_force_dn : 1'b0;
    assign s_out         = programming ? 3'(SWALLOW) : ctl_s;
    assign band_out      = programming ? 5'(BAND) : ctl_band;
    assign kv_out        = programming ? 4'(KV) : ctl_kv;
    assign dac_out       = programming ? 12'(CODE) : ctl_dac;

    // Invert the lines that start high, whose bridges are inverted to match
    // The bridges hold logic 0 at the operating point and take the first
    // value only after a delay, so a line driven true from time zero would
    // dip for about 1 ns and kick the DAC and the ring's slow node.
    logic [30:0] lines;
    assign lines = {dac_out, kv_out, band_out, s_out, force_dn_level, force_up_level, counter_reset_level,
                    ring_enable_level, pump_enable_level, settle_level, bias_enable_level} ^ 31'(FLIP);
    assign {d11, d10, d9, d8, d7, d6, d5, d4, d3, d2, d1, d0, kv3, kv2, kv1, kv0, band4, band3, band2, band1, band0,
            s2, s1, s0, force_dn, force_up, counter_reset, ring_enable, pump_enable, settle, bias_enable} = lines;

    task automatic tick();
        #0.002 program_clock = 1'b1;
        #0.002 program_clock = 1'b0;
    endtask

    task automatic write_register(input logic [3:0] address, input logic [15:0] value);
        reg_addr = address;
        reg_wdata = value;
        reg_write = 1'b1;
        tick();
        reg_write = 1'b0;
    endtask

    function automatic logic [2:0] status_state(input logic [15:0] status);
        return status[6:4];
    endfunction

    function automatic logic [3:0] status_gear(input logic [15:0] status);
        return status[11:8];
    endfunction

    // Program the preset start and pass through settle on harness ticks
    // The controller's settle count runs here in a few ns of simulated time
    // instead of 64 reference cycles, with every analog control held.
    integer ticks = 0;
    initial begin
        tick();
        rst_n = 1'b1;
        repeat (3) tick();
        write_register(CONTROL, OVERRIDES | 16'(START << 4) | 16'(SWALLOW));
        write_register(BAND_OVERRIDE, 16'(BAND));
        write_register(KV_OVERRIDE, 16'(KV));
        write_register(PRESET_LOW, 16'(PRESET & 16'hffff));
        write_register(PRESET_HIGH, 16'(PRESET >> 16));
        write_register(START_GEAR, 16'(GEAR));
        enable = 1'b1;
        reg_addr = STATUS;
        repeat (3) tick();
        while (status_state(reg_rdata) != (START == 2 ? TRACK_STATE : ACQUIRE_STATE) && ticks < 200) begin
            tick();
            ticks = ticks + 1;
        end
        if (ticks == 200) $fatal(1, "lock_top: the controller never reached its start state");
        programming = 1'b0;
    end

    // Release the divider at a fixed time, independent of the reference
    initial begin
        #(RELEASE_NS) released = 1'b1;
    end

    // Enable the pump at LIVE_NS when the code was held
    // The PFD acts on the first live reference edge itself, so a pump enabled
    // by that edge would give the first cycle of the check no correction.
    initial if (HOLD_CODE != 0) begin
        #(LIVE_NS) pump_live = 1'b1;
    end

    // Enable the pump at PUMP_NS, ahead of the first live reference edge
    initial if (PUMP_NS >= 0.0) begin
        #(PUMP_NS) pump_live = 1'b1;
    end

    // Go live at the first reference edge after LIVE_NS
    always @(posedge ref_in) if (!programming && $realtime >= LIVE_NS) live = 1'b1;

    // Log each live reference cycle and mark the end of the run
    integer log_file;
    integer cycle = 0;
    integer held = -1;
    logic   ended = 1'b0;
    initial log_file = $fopen("controller.log", "w");

    always @(negedge controller_clock) if (live && !programming && !ended) begin
        cycle = cycle + 1;
        $fdisplay(log_file, "cycle %0d time_ps %0d state %0d band %0d kv %0d gear %0d dac %0d early %0b flag %0b lock %0b cal_fail %0b",
                  cycle, $rtoi($realtime * 1000.0), status_state(reg_rdata), ctl_band, ctl_kv,
                  status_gear(reg_rdata), ctl_dac, early_in, flag_in, ctl_lock, ctl_cal_fail);
        if (held >= 0 && !ctl_lock) begin
            $fdisplay(log_file, "fell cycle %0d time_ps %0d", cycle, $rtoi($realtime * 1000.0));
            ended = 1'b1;
        end else if (ctl_lock) begin
            held = held + 1;
            if (held == HOLD) begin
                $fdisplay(log_file, "done cycle %0d time_ps %0d", cycle, $rtoi($realtime * 1000.0));
                ended = 1'b1;
            end
        end
        if (!ended && cycle == CYCLE_CAP) begin
            $fdisplay(log_file, "cap cycle %0d time_ps %0d", cycle, $rtoi($realtime * 1000.0));
            ended = 1'b1;
        end
        $fflush(log_file);
    end

endmodule
