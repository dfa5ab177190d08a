// Feedback edge counter

`timescale 1ns / 1ps

module recoda_fb_counter (
    input  logic       fb,
    input  logic       ref_clk,
    input  logic       reset_n,
    output logic [8:0] count
);

    logic [8:0] gray;
    logic [8:0] gray_synced;

    function automatic logic [8:0] gray_to_binary(input logic [8:0] value);
        gray_to_binary[8] = value[8];
        for (int i = 7; i >= 0; i--) gray_to_binary[i] = gray_to_binary[i+1] ^ value[i];
    endfunction

    function automatic logic [8:0] binary_to_gray(input logic [8:0] value);
        binary_to_gray = value ^ (value >> 1);
    endfunction

    // Count fb edges in Gray code
    // fb is still while the divider is held, so a reset held from time zero may
    // never reach this flop in Verilator. Only differences of the count are used.
    always_ff @(posedge fb or negedge reset_n) begin
        if (!reset_n) gray <= '0;
        else gray <= binary_to_gray(gray_to_binary(gray) + 9'd1);
    end

    // Cross into the reference domain
    recoda_synchronizer #(
        .WIDTH(9)
    ) synchronizer (
        .clock   (ref_clk),
        .reset_n (reset_n),
        .data_in (gray),
        .data_out(gray_synced)
    );

    assign count = gray_to_binary(gray_synced);

endmodule
