`timescale 1ns / 1ps
// kw_mixer: the keyed carrier's envelope becomes a 20 MHz tone scaled by the conversion gain
module kw_mixer_m #(
    parameter real GAIN_DB = 12.0,
    parameter real GAIN_LOW_DB = 11.4,
    parameter real NOISE_NV = 0.0,
    parameter real F_IF = 20.0e6,
    parameter real DT = 0.5e-9,
    parameter integer SEED = 1
) (
    input  logic tick,
    input  real  rf_pk,
    input  real  lo_level,
    output real  if_out
);

    // conversion gain, in dB linear in the lo high level between 0.7 VDD and VDD
    real gain_db, gain;
    assign gain_db = GAIN_DB - (GAIN_DB - GAIN_LOW_DB) * (1.0 - lo_level) / 0.3;
    assign gain = 10.0 ** (gain_db / 20.0);

    // input-referred white noise over the model's bandwidth 1/(2 DT)
    real sigma;
    integer seed = SEED;
    assign sigma = NOISE_NV * 1.0e-9 * $sqrt(1.0 / (2.0 * DT));

    real t, noise;
    always @(posedge tick) begin
        t = $realtime * 1.0e-9;
        noise = sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
        if_out <= gain * (rf_pk * $sin(2.0 * 3.14159265358979 * F_IF * t) + noise);
    end

endmodule
