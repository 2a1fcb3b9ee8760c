`timescale 1ns / 1ps

module correlator_tb;

    `include "parameters.svh"
    parameter real SENSITIVITY_MV = 1.0;
    parameter integer RANDOM_WORDS = 20;

    localparam real BIT_NS = 500.0;
    localparam real EDGE_NS = 10.0;

    // the slicer output reaches the correlator's register two clocks after it is sampled,
    // and wake follows one clock later
    localparam integer SYNC_STAGES = 2;

    `include "chain.svh"

    logic clk, rst_n, clear, wake;
    logic [15:0] addr;

    kw_corr dut (.clk(clk), .rst_n(rst_n), .din(dout), .addr(addr), .clear(clear), .wake(wake));

    // bit clock, rising at mid-bit
    initial begin
        clk = 1'b0;
        #(BIT_NS / 2);
        forever begin
            clk = 1'b1;
            #(BIT_NS / 2);
            clk = 1'b0;
            #(BIT_NS / 2);
        end
    end

    // reference: the keyed bits, delayed by the synchroniser, against the rule for wake
    logic intended;
    logic [SYNC_STAGES-1:0] intended_delay;
    logic [15:0] expected_bits;
    logic expected_marked, expected_match, expected_wake, reference_valid;

    assign expected_match = expected_marked && expected_bits == addr;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            intended_delay <= '0;
            expected_bits <= '0;
            expected_marked <= 1'b0;
            expected_wake <= 1'b0;
        end else begin
            intended_delay <= {intended_delay[SYNC_STAGES-2:0], intended};
            expected_bits <= {expected_bits[14:0], intended_delay[SYNC_STAGES-1]};
            expected_marked <= (expected_marked & ~clear) | intended_delay[SYNC_STAGES-1];
            expected_wake <= expected_match | (expected_wake & ~clear);
        end

    // every clock, half a period after the edge, wake must be known and equal the reference
    integer failures = 0;
    integer checks = 0;
    string case_name;

    always @(negedge clk)
        if (reference_valid) begin
            checks = checks + 1;
            if (wake !== expected_wake) begin
                failures = failures + 1;
                $display("failure: %s at %.3f us: wake %b, expected %b", case_name, $realtime / 1.0e3, wake,
                         expected_wake);
            end
        end

    // one bit period from its start, with a 10 ns envelope edge where the level changes
    task automatic key(input logic value);
        intended = value;
        if ((value ? 1.0 : 0.0) != envelope) begin
            ramp(value ? 1.0 : 0.0);
            #(BIT_NS - EDGE_NS);
        end else begin
            #(BIT_NS);
        end
    endtask

    task automatic key_word(input logic [15:0] word, input integer count);
        integer index;
        for (index = 15; index > 15 - count; index = index - 1) key(word[index]);
    endtask

    task automatic quiet(input integer count);
        repeat (count) key(1'b0);
    endtask

    // reset held over two bits, released away from the clock edge
    task automatic restart(input string name, input logic [15:0] word, input real amplitude_mv);
        case_name = name;
        addr = word;
        vin_pk = amplitude_mv * 1.0e-3;
        reference_valid = 1'b0;
        rst_n = 1'b0;
        quiet(2);
        rst_n = 1'b1;
        quiet(2);
        reference_valid = 1'b1;
    endtask

    // final state of wake, checked beside the clock-by-clock reference
    task automatic expect_final(input logic value);
        checks = checks + 1;
        if (wake !== value) begin
            failures = failures + 1;
            $display("failure: %s ends with wake %b, expected %b", case_name, wake, value);
        end
    endtask

    integer index, bit_index, seed;
    logic [15:0] word, other;
    real amplitude_mv;

    initial begin
        envelope = 0.0;
        lo_level = 1.0;
        intended = 1'b0;
        clear = 1'b0;
        rst_n = 1'b0;
        reference_valid = 1'b0;
        addr = 16'h0000;
        vin_pk = 0.0;
        seed = SEED;
        #(BIT_NS / 4);

        // first bit on air is addr[15]: 16'hB000 keyed as 1011 and twelve spaces, in time order
        restart("B000 in time order", 16'hB000, 3.0);
        key(1); key(0); key(1); key(1);
        key(0); key(0); key(0); key(0); key(0); key(0);
        key(0); key(0); key(0); key(0); key(0); key(0);
        quiet(4);
        expect_final(1'b1);

        // an all-space address never wakes without a mark
        restart("0000 over 40 quiet bits", 16'h0000, 3.0);
        quiet(40);
        expect_final(1'b0);

        // ... but does after one mark and sixteen spaces
        restart("0000 after a mark", 16'h0000, 3.0);
        key(1);
        quiet(20);
        expect_final(1'b1);

        // clear in the very cycle of a match leaves wake set
        restart("clear in the match cycle", 16'hB5A3, 3.0);
        fork
            begin
                key_word(16'hB5A3, 16);
                quiet(6);
            end
            begin
                @(negedge clk);
                while (!expected_match) @(negedge clk);
                clear = 1'b1;
                @(negedge clk);
                clear = 1'b0;
            end
        join
        expect_final(1'b1);

        // clear on its own ends wake
        restart("clear after wake", 16'hB5A3, 3.0);
        key_word(16'hB5A3, 16);
        quiet(4);
        @(negedge clk);
        clear = 1'b1;
        @(negedge clk);
        clear = 1'b0;
        quiet(4);
        expect_final(1'b0);

        // fifteen bits of the address and then silence
        restart("15-bit partial address", 16'hB5A3, 3.0);
        key_word(16'hB5A3, 15);
        quiet(20);
        expect_final(1'b0);

        // every single-bit neighbour of one address
        for (bit_index = 0; bit_index < 16; bit_index = bit_index + 1) begin
            word = 16'hB5A3 ^ (16'h0001 << bit_index);
            restart($sformatf("neighbour with bit %0d flipped", bit_index), 16'hB5A3, 3.0);
            key_word(word, 16);
            quiet(4);
            expect_final(1'b0);
        end

        // seeded random addresses, keyed at 1.2 to 4 times the model's sensitivity edge,
        // each followed by a random word that differs from it
        for (index = 0; index < RANDOM_WORDS; index = index + 1) begin
            word = $random(seed);
            amplitude_mv = SENSITIVITY_MV * (1.2 + 2.8 * ($unsigned($random(seed)) % 1000) / 1000.0);
            restart($sformatf("random word %h at %.2f mV", word, amplitude_mv), word, amplitude_mv);
            key_word(word, 16);
            quiet(4);
            expect_final(word != 16'h0000);
            other = $random(seed);
            if (other == word) other = ~word;
            restart($sformatf("random word %h against %h at %.2f mV", other, word, amplitude_mv), word,
                    amplitude_mv);
            key_word(other, 16);
            quiet(4);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
