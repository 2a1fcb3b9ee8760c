`timescale 1ns / 1ps

module kw_corr (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        din,
    input  logic [15:0] addr,
    input  logic        clear,
    output logic        wake
);

    // reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // slicer input synchroniser
    logic [1:0] din_sync;
    logic       bit_in;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) din_sync <= 2'b00;
        else          din_sync <= {din_sync[0], din};

    assign bit_in = din_sync[1];

    // received bits, oldest in bit 15
    logic [15:0] received;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) received <= '0;
        else          received <= {received[14:0], bit_in};

    // mark guard
    // a mark shifted in on the clearing edge survives the clear, because that
    // bit is sampled on the same edge that takes clear
    logic marked;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) marked <= 1'b0;
        else          marked <= (marked & ~clear) | bit_in;

    // wake flag
    // a match beats clear only on the edge after it first holds, so that a clear
    // still ends wake while an address such as 16'hFFFF under a carrier keeps matching
    logic match, matched;

    assign match = marked && (received == addr);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) matched <= 1'b0;
        else          matched <= match;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) wake <= 1'b0;
        else          wake <= (match & ~matched) | (wake & ~clear);

endmodule
