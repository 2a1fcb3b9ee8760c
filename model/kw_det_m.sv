`timescale 1ns / 1ps

// kw_det: square law of the if tone, saturating as the shared tail swings to one pair
module kw_det_m #(
    parameter real K = 10.0,
    parameter real STEP_MAX = 0.9,
    parameter real V_TH = 0.028,
    parameter real F_DET1 = 5.7e6,
    parameter real F_DET2 = 21.0e6,
    parameter real F_REF1 = 5.3e6,
    parameter real F_REF2 = 21.0e6,
    parameter real DT = 0.5e-9
) (
    input  logic tick,
    input  real  in,
    output real  det,
    output real  reference
);

    localparam real PI = 3.14159265358979;
    localparam real B_DET1 = 1.0 - $exp(-2.0 * PI * F_DET1 * DT);
    localparam real B_DET2 = 1.0 - $exp(-2.0 * PI * F_DET2 * DT);
    localparam real B_REF1 = 1.0 - $exp(-2.0 * PI * F_REF1 * DT);
    localparam real B_REF2 = 1.0 - $exp(-2.0 * PI * F_REF2 * DT);

    // DET - REF falls by step from V_TH. The pairs share one tail, so whatever current the
    // detector pair gains the replica pair loses, and each output carries half the step.
    // Both outputs are taken from the quiet load voltage.
    real step = 0.0;
    real det1 = 0.5 * V_TH, det2 = 0.5 * V_TH, ref1 = -0.5 * V_TH, ref2 = -0.5 * V_TH;
    always @(posedge tick) begin
        step = K * in * in / (1.0 + K * in * in / STEP_MAX);
        det1 = det1 + B_DET1 * (0.5 * (V_TH - step) - det1);
        det2 = det2 + B_DET2 * (det1 - det2);
        ref1 = ref1 + B_REF1 * (0.5 * (step - V_TH) - ref1);
        ref2 = ref2 + B_REF2 * (ref1 - ref2);
        det <= det2;
        reference <= ref2;
    end

endmodule
