// Window flag history

`timescale 1ns / 1ps

module recoda_flag_window (
    input  logic clock,
    input  logic reset_n,
    input  logic clear,
    input  logic flag,
    output logic lost
);

    logic [31:0] history;
    logic [5:0]  count;

    // Keep the last 32 flags and their sum
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            history <= '0;
            count   <= '0;
        end else if (clear) begin
            history <= '0;
            count   <= '0;
        end else begin
            history <= {history[30:0], flag};
            count   <= count + {5'd0, flag} - {5'd0, history[31]};
        end
    end

    assign lost = count >= 6'd24;

endmodule
