// DAC correction from a frequency count

`timescale 1ns / 1ps

module recoda_fine_correction (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        start,
    input  logic [8:0]  count,
    input  logic [9:0]  gain,
    input  logic [11:0] code,
    output logic        busy,
    output logic [11:0] corrected
);

    // The count is taken over 64 reference cycles, so the code moves by
    // (64 - count) / (count x gain), rounded, with the gain in ppm a code.
    localparam logic [8:0]  TARGET = 9'd64;
    localparam logic [29:0] PER_MILLION = 30'd1000000;
    localparam logic [3:0]  LAST_BIT = 4'd12;

    typedef enum logic [1:0] {
        IDLE    = 2'd0,
        PREPARE = 2'd1,
        DIVIDE  = 2'd2
    } phase_t;

    phase_t      phase;
    logic [8:0]  count_held;
    logic [9:0]  gain_held;
    logic [11:0] base;
    logic        raise;
    logic [8:0]  offset;
    logic [18:0] product;
    logic [29:0] remainder;
    logic [31:0] divisor;
    logic [3:0]  bit_index;
    logic [12:0] quotient;
    logic        saturate;
    logic [12:0] delta;
    logic [12:0] raised;

    assign offset  = (count_held < TARGET) ? TARGET - count_held : count_held - TARGET;
    assign product = {9'd0, gain_held} * {10'd0, count_held};

    // Divide one quotient bit a cycle
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            phase      <= IDLE;
            count_held <= '0;
            gain_held  <= '0;
            base       <= '0;
            raise      <= 1'b0;
            remainder  <= '0;
            divisor    <= '0;
            bit_index  <= '0;
            quotient   <= '0;
            saturate   <= 1'b0;
        end else begin
            case (phase)
                IDLE: if (start) begin
                    count_held <= count;
                    gain_held  <= gain;
                    base       <= code;
                    phase      <= PREPARE;
                end

                // Round to the nearest code, and saturate on a zero count or gain
                PREPARE: begin
                    raise     <= count_held < TARGET;
                    remainder <= 30'(offset) * PER_MILLION + 30'(product >> 1);
                    divisor   <= {1'b0, product, 12'd0};
                    saturate  <= product == '0;
                    quotient  <= '0;
                    bit_index <= LAST_BIT;
                    phase     <= DIVIDE;
                end

                DIVIDE: begin
                    if (bit_index == LAST_BIT && {3'b0, remainder} >= {divisor, 1'b0}) saturate <= 1'b1;
                    if ({2'b0, remainder} >= divisor) begin
                        remainder <= remainder - divisor[29:0];
                        quotient[bit_index] <= 1'b1;
                    end
                    divisor   <= divisor >> 1;
                    bit_index <= bit_index - 4'd1;
                    if (bit_index == 4'd0) phase <= IDLE;
                end

                default: phase <= IDLE;
            endcase
        end
    end

    assign busy = phase != IDLE;

    // Move the code and clamp it to the DAC's range
    assign delta     = (saturate || quotient[12]) ? 13'd4095 : quotient;
    assign raised    = {1'b0, base} + delta;
    assign corrected = raise ? (raised[12] ? 12'd4095 : raised[11:0])
                             : ({1'b0, base} >= delta ? 12'({1'b0, base} - delta) : 12'd0);

endmodule
