// Reference watchdog

`timescale 1ns / 1ps

module recoda_watchdog (
    input  logic ref_clk,
    input  logic fb,
    input  logic reset_n,
    output logic stalled
);

    logic [2:0] ref_count;
    logic [2:0] ref_next;
    logic [2:0] ref_gray;
    logic [2:0] gray_first;
    logic [2:0] gray_synced;
    logic [2:0] gray_last;
    logic [2:0] silent;

    // Count reference edges in Gray code
    // A single toggle would alias when fb runs at half the reference during
    // acquisition, so three bits are kept and fb sees any of 7 edges as a change.
    assign ref_next = ref_count + 3'd1;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            ref_count <= '0;
            ref_gray  <= '0;
        end else begin
            ref_count <= ref_next;
            ref_gray  <= ref_next ^ (ref_next >> 1);
        end
    end

    // Count fb edges that see no reference edge
    always_ff @(posedge fb or negedge reset_n) begin
        if (!reset_n) begin
            gray_first  <= '0;
            gray_synced <= '0;
            gray_last   <= '0;
            silent      <= '0;
            stalled     <= 1'b0;
        end else begin
            gray_first  <= ref_gray;
            gray_synced <= gray_first;
            gray_last   <= gray_synced;
            if (gray_synced != gray_last) begin
                silent  <= '0;
                stalled <= 1'b0;
            end else if (silent != 3'd4) begin
                silent  <= silent + 3'd1;
                stalled <= silent == 3'd3;
            end
        end
    end

endmodule
