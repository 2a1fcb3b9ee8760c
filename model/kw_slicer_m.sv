`timescale 1ns / 1ps
// kw_slicer: comparator with hysteresis whose decision time grows as 1/overdrive
module kw_slicer_m #(
    parameter real HYST = 5.0e-3,
    parameter real OFFSET = 0.0,
    parameter real T0_NS = 10.0,
    parameter real Q = 0.2e-9,
    parameter real DT = 0.5e-9
) (
    input  logic tick,
    input  real  inp,
    input  real  inn,
    output logic out
);

    // The overdrive past a trip point is integrated, and the decision is taken when the
    // integral reaches Q and shows T0 later, so a step of overdrive v decides in T0 + Q/v.
    // The integral also falls with negative overdrive, down to zero, so that the detector's
    // 40 MHz ripple about a small mean overdrive does not restart it every cycle.
    real diff, overdrive, charge = 0.0;
    logic decided = 1'b0;
    always @(posedge tick) begin
        diff = inp - inn - OFFSET;
        overdrive = decided ? -HYST - diff : diff - HYST;
        charge = charge + overdrive * DT;
        if (charge < 0.0) charge = 0.0;
        if (charge >= Q) begin
            decided <= ~decided;
            charge = 0.0;
        end
    end

    initial out = 1'b0;
    always @(decided) out <= #(T0_NS) decided;

endmodule
