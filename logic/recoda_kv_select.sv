// Kv code from the chord count

`timescale 1ns / 1ps

module recoda_kv_select #(
    parameter real RATIO = 1.113,
    parameter int  K_MEASURE = 7
) (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       start,
    input  logic [8:0] chord,
    input  logic [7:0] target,
    output logic       done,
    output logic [3:0] code
);

    // Kv(k) = Kv(0) r^k, so the code is K_MEASURE + round(ln(target / chord) / ln r).
    // Code k or above is due when target >= chord r^(k - K_MEASURE - 1/2), and
    // these thresholds rise with k, so a binary search over four cycles finds the
    // highest code due with a single multiplier.
    localparam int FRACTION = 10;

    function automatic int threshold(input int level);
        return int'($pow(RATIO, real'(level - K_MEASURE) - 0.5) * real'(2 ** FRACTION));
    endfunction

    logic [13:0] scale_table [16];
    logic [8:0]  chord_held;
    logic [3:0]  trial_bit;
    logic [3:0]  found;
    logic [3:0]  candidate;
    logic [22:0] product;
    logic        reached;

    // Tabulate the thresholds
    assign scale_table[0] = '0;
    for (genvar level = 1; level < 16; level++) begin : table_entry
        assign scale_table[level] = 14'(threshold(level));
    end

    assign candidate = found | trial_bit;
    assign product   = {14'd0, chord_held} * {9'd0, scale_table[candidate]};
    assign reached   = {5'd0, target, 10'd0} >= product;
    assign done      = trial_bit == 4'b0001;
    assign code      = reached ? candidate : found;

    // Keep each trial bit that the target reaches
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            chord_held <= '0;
            trial_bit  <= '0;
            found      <= '0;
        end else if (start) begin
            chord_held <= chord;
            trial_bit  <= 4'b1000;
            found      <= '0;
        end else if (trial_bit != 4'd0) begin
            found     <= code;
            trial_bit <= trial_bit >> 1;
        end
    end

endmodule
