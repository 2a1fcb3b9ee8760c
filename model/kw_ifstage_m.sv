`timescale 1ns / 1ps
// kw_if1 or kw_if2: ac coupling, a differential pair that limits, and its output pole
module kw_ifstage_m #(
    parameter real GAIN_DB = 14.0,
    parameter real F_HP = 1.0e6,
    parameter real F_LP = 80.0e6,
    parameter real V_LIM = 0.4,
    parameter real DT = 0.5e-9
) (
    input  logic tick,
    input  real  in,
    output real  out
);

    localparam real PI = 3.14159265358979;
    localparam real TAU_HP = 1.0 / (2.0 * PI * F_HP);
    localparam real TAU_LP = 1.0 / (2.0 * PI * F_LP);
    localparam real A_HP = TAU_HP / (TAU_HP + DT);
    localparam real B_LP = 1.0 - $exp(-DT / TAU_LP);

    real gain;
    assign gain = 10.0 ** (GAIN_DB / 20.0);

    real in_last = 0.0, coupled = 0.0, pair = 0.0, pole = 0.0;
    always @(posedge tick) begin
        coupled = A_HP * (coupled + in - in_last);
        in_last = in;
        pair = V_LIM * $tanh(gain * coupled / V_LIM);
        pole = pole + B_LP * (pair - pole);
        out <= pole;
    end

endmodule
