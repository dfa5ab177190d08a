// Integrator step candidate

`timescale 1ns / 1ps

// Each direction is its own instance, so that synthesis cannot merge the two
// candidates into one adder behind the decision, which arrives half a cycle late.
(* keep_hierarchy *)
module recoda_integrator_step #(
    parameter bit DOWN = 1'b0
) (
    input  logic [19:0] accumulator,
    input  logic [7:0]  residue,
    input  logic [3:0]  gear,
    output logic [19:0] accumulator_next,
    output logic [7:0]  residue_next,
    output logic [11:0] code_next
);

    localparam logic [19:0] TOP = 20'd1048320;  // 4095 x 256

    logic [19:0] step;
    logic [20:0] raised;
    logic [19:0] raised_clamped;
    logic [19:0] lowered;
    logic [8:0]  dither;
    logic [12:0] code_sum;

    assign step = 20'd1024 >> gear;

    // Step and saturate at 0 and 4095 x 256
    assign raised = {1'b0, accumulator} + {1'b0, step};

    assign lowered = (accumulator < step) ? 20'd0 : accumulator - step;
    assign raised_clamped = (raised > {1'b0, TOP}) ? TOP : raised[19:0];
    assign accumulator_next = DOWN ? lowered : raised_clamped;

    // Dither the fraction into the code, first order
    assign dither       = {1'b0, residue} + {1'b0, accumulator_next[7:0]};
    assign residue_next = dither[7:0];

    // Clamp the carry so that the top code never wraps to 0
    assign code_sum  = {1'b0, accumulator_next[19:8]} + {12'd0, dither[8]};
    assign code_next = code_sum[12] ? 12'd4095 : code_sum[11:0];

endmodule
