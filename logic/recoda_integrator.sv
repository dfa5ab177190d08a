// Geared integral path

`timescale 1ns / 1ps

module recoda_integrator (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        early,
    input  logic        flag,
    input  logic        run,
    input  logic        tracking,
    input  logic        load,
    input  logic [19:0] load_value,
    input  logic [3:0]  load_gear,
    output logic [11:0] code,
    output logic [3:0]  gear,
    output logic        at_rail,
    output logic        rail_timeout,
    output logic        rail_high
);

    localparam logic [19:0] TOP = 20'd1048320;  // 4095 x 256
    localparam logic [19:0] MID = 20'd524288;   // 2048 x 256
    localparam logic [3:0] FINEST_GEAR = 4'd8;   // 1/64 DAC step
    localparam logic [3:0] QUARTER_GEAR = 4'd4;
    localparam logic [3:0] BOOST_RUN = 4'd8;

    logic [19:0] accumulator;
    logic [7:0]  residue;
    logic        last_early;
    logic        have_last;
    logic [3:0]  run_length;
    logic        run_flagged;
    logic [8:0]  rail_count;

    logic [3:0]  gear_up;
    logic [3:0]  gear_down;
    logic [19:0] accumulator_up;
    logic [19:0] accumulator_down;
    logic [7:0]  residue_up;
    logic [7:0]  residue_down;
    logic [11:0] code_up;
    logic [11:0] code_down;
    logic        reversal;
    logic        halving;

    // Halve the step on a reversal
    // In acquire a reversal under a window flag is not taken as one, because a
    // phase lag past fb's high or low time reads the wrong side of fb.
    assign halving   = have_last && gear < FINEST_GEAR && (tracking || !flag);
    assign gear_up   = (halving && last_early) ? gear + 4'd1 : gear;
    assign gear_down = (halving && !last_early) ? gear + 4'd1 : gear;

    recoda_integrator_step #(.DOWN(1'b0)) step_up (
        .accumulator     (accumulator),
        .residue         (residue),
        .gear            (gear_up),
        .accumulator_next(accumulator_up),
        .residue_next    (residue_up),
        .code_next       (code_up)
    );

    recoda_integrator_step #(.DOWN(1'b1)) step_down (
        .accumulator     (accumulator),
        .residue         (residue),
        .gear            (gear_down),
        .accumulator_next(accumulator_down),
        .residue_next    (residue_down),
        .code_next       (code_down)
    );

    // Take the candidate that the decision picks
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            accumulator <= MID;
            residue     <= '0;
            code        <= 12'd2048;
        end else if (load) begin
            accumulator <= (load_value > TOP) ? TOP : load_value;
            residue     <= '0;
            code        <= (load_value > TOP) ? 12'd4095 : load_value[19:8];
        end else if (run) begin
            accumulator <= early ? accumulator_down : accumulator_up;
            residue     <= early ? residue_down : residue_up;
            code        <= early ? code_down : code_up;
        end
    end

    // Shift gears
    assign reversal = have_last && (early != last_early);

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            gear        <= '0;
            last_early  <= 1'b0;
            have_last   <= 1'b0;
            run_length  <= '0;
            run_flagged <= 1'b0;
        end else if (load) begin
            gear        <= (load_gear > FINEST_GEAR) ? FINEST_GEAR : load_gear;
            have_last   <= 1'b0;
            run_length  <= '0;
            run_flagged <= 1'b0;
        end else if (run) begin
            last_early <= early;
            have_last  <= 1'b1;
            if (reversal) begin
                gear        <= early ? gear_down : gear_up;
                run_length  <= 4'd1;
                run_flagged <= flag;
            end else begin
                if (run_length != BOOST_RUN) run_length <= run_length + 4'd1;
                run_flagged <= run_flagged | flag;

                // Raise a flagged run in track to a quarter step
                if (tracking && run_length >= BOOST_RUN - 4'd1 && gear > QUARTER_GEAR && (run_flagged || flag))
                    gear <= QUARTER_GEAR;
            end
        end
    end

    // Time the stay at a rail on the clamped code
    assign at_rail = (code == 12'd0) || (code == 12'd4095);

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) rail_count <= '0;
        else if (load || !run || !at_rail) rail_count <= '0;
        else if (!rail_count[8]) rail_count <= rail_count + 9'd1;
    end

    assign rail_timeout = rail_count[8];
    assign rail_high    = code[11];

endmodule
