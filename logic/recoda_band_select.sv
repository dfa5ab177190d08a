// Band register and search

`timescale 1ns / 1ps

module recoda_band_select (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       start,
    input  logic       close,
    input  logic [2:0] comparison,
    input  logic [8:0] measured,
    input  logic       load,
    input  logic [4:0] load_band,
    output logic [4:0] band,
    output logic [8:0] band_count
);

    logic [4:0] trial_band;
    logic [8:0] trial_count;
    logic [8:0] target;
    logic       too_fast;
    logic [4:0] bit_mask;
    logic [4:0] next_mask;
    logic       neighbour_nearer;

    function automatic logic [8:0] distance(input logic [8:0] value, input logic [8:0] centre);
        distance = (value >= centre) ? value - centre : centre - value;
    endfunction

    // The first three comparisons count for 32 cycles, the rest for 64
    assign target           = (comparison < 3'd3) ? 9'd32 : 9'd64;
    assign too_fast         = measured > target;
    assign bit_mask         = 5'b10000 >> comparison;
    assign next_mask        = bit_mask >> 1;
    assign neighbour_nearer = distance(measured, target) < distance(trial_count, target);

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            band        <= 5'd16;
            band_count  <= '0;
            trial_band  <= '0;
            trial_count <= '0;
        end else if (load) begin
            band <= load_band;
        end else if (start) begin
            band <= 5'd16;
        end else if (close) begin
            case (comparison)

                // Clear the trial bit if too fast, then try the next one
                3'd0, 3'd1, 3'd2, 3'd3: band <= (too_fast ? band & ~bit_mask : band) | next_mask;

                // Try the neighbour across the target
                3'd4: begin
                    trial_band  <= band;
                    trial_count <= measured;
                    if (too_fast) band <= band - 5'd1;
                    else if (band != 5'd31) band <= band + 5'd1;
                end

                // Keep the count nearer the target, or the fifth band on a tie
                3'd5: begin
                    if (neighbour_nearer) begin
                        band_count <= measured;
                    end else begin
                        band       <= trial_band;
                        band_count <= trial_count;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
