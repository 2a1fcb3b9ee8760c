`timescale 1ns / 1ps

module correlator_tb;

    `include "parameters.svh"
    parameter real SENSITIVITY_MV = 1.0;
    parameter integer RANDOM_WORDS = 20;

    localparam real BIT_NS = 500.0;
    localparam real EDGE_NS = 10.0;

    // the bit keyed in period p is taken by the synchroniser on clock edge p and joins
    // the 16-bit record two edges later
    localparam integer LATENCY = 2;
    localparam integer MAX_PERIODS = 8192;
    localparam integer MATCH_TIMEOUT = 40;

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

    // what was keyed and cleared, by clock edge
    // Period p starts half a period before edge p, so a bit keyed when edge_index is p - 1
    // is the bit of edge p.
    logic keyed [0:MAX_PERIODS-1];
    logic cleared [0:MAX_PERIODS-1];
    integer edge_index = -1;
    integer first_edge = MAX_PERIODS;

    always @(posedge clk) begin
        edge_index = edge_index + 1;
        cleared[edge_index] = clear;
    end

    // reference: wake from the keyed bits alone, by the rule of the datasheet
    // Bits keyed before the reset's release count as spaces. A mark counts from the
    // record edge after it was keyed, and a clear drops every mark taken before its edge.
    function automatic logic keyed_bit(input integer period);
        keyed_bit = period >= first_edge ? keyed[period] : 1'b0;
    endfunction

    function automatic logic record_matches(input integer at_edge);
        integer position, newest, period, last_clear;
        logic any_mark;
        newest = at_edge - LATENCY;
        record_matches = at_edge >= first_edge;
        for (position = 0; position < 16; position = position + 1)
            if (keyed_bit(newest - position) !== addr[position]) record_matches = 1'b0;
        last_clear = first_edge;
        for (period = first_edge; period <= at_edge; period = period + 1)
            if (cleared[period] === 1'b1) last_clear = period;
        any_mark = 1'b0;
        for (period = last_clear - LATENCY; period <= newest; period = period + 1)
            if (keyed_bit(period) === 1'b1) any_mark = 1'b1;
        record_matches = record_matches && any_mark;
    endfunction

    // wake is set on the edge after the record first matches, which no clear on that
    // edge can stop, and a clear on any later edge ends it
    function automatic logic reference_wake(input integer at_edge);
        integer scan;
        reference_wake = 1'b0;
        for (scan = at_edge; scan > first_edge; scan = scan - 1) begin
            if (record_matches(scan - 1) && !record_matches(scan - 2)) return 1'b1;
            if (cleared[scan] === 1'b1) return 1'b0;
        end
    endfunction

    // every clock, half a period after the edge, wake must be known and equal the reference
    integer failures = 0;
    integer checks = 0;
    string case_name;
    logic reference_valid, expected_wake;

    always @(negedge clk)
        if (reference_valid) begin
            checks = checks + 1;
            expected_wake = reference_wake(edge_index);
            if (wake !== expected_wake) begin
                failures = failures + 1;
                $display("failure: %s at %.3f us: wake %b, expected %b", case_name, $realtime / 1.0e3, wake,
                         expected_wake);
            end
        end

    // one bit period from its start, with a 10 ns envelope edge where the level changes
    task automatic key(input logic value);
        keyed[edge_index + 1] = value;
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

    task automatic carrier(input integer count);
        repeat (count) key(1'b1);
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
        first_edge = edge_index + 1 + LATENCY;
        quiet(2);
        reference_valid = 1'b1;
    endtask

    // clear high for one clock, sampled on the given edge
    task automatic clear_on_edge(input integer target);
        integer waited;
        waited = 0;
        while (edge_index < target - 1 && waited < MATCH_TIMEOUT) begin
            @(negedge clk);
            waited = waited + 1;
        end
        if (edge_index != target - 1) begin
            failures = failures + 1;
            $display("failure: %s: edge %0d for clear missed, at edge %0d", case_name, target, edge_index);
        end else begin
            clear = 1'b1;
            @(negedge clk);
            clear = 1'b0;
        end
    endtask

    // the edge after the record first matches, by the reference, or -1 after a time-out
    task automatic await_match(output integer match_edge);
        integer waited;
        logic found;
        waited = 0;
        found = 1'b0;
        while (!found && waited < MATCH_TIMEOUT) begin
            @(negedge clk);
            waited = waited + 1;
            found = record_matches(edge_index) && !record_matches(edge_index - 1);
        end
        match_edge = found ? edge_index + 1 : -1;
        if (!found) begin
            failures = failures + 1;
            $display("failure: %s: no match within %0d clocks", case_name, MATCH_TIMEOUT);
        end
    endtask

    // final state of wake, checked beside the clock-by-clock reference
    task automatic expect_final(input logic value);
        checks = checks + 1;
        if (wake !== value) begin
            failures = failures + 1;
            $display("failure: %s ends with wake %b, expected %b", case_name, wake, value);
        end
    endtask

    integer index, bit_index, seed, mark_edge, match_edge;
    logic [15:0] word, other;
    real amplitude_mv;

    initial begin
        envelope = 0.0;
        lo_level = 1.0;
        clear = 1'b0;
        rst_n = 1'b0;
        reference_valid = 1'b0;
        addr = 16'h0000;
        vin_pk = 0.0;
        seed = SEED;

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

        // a clear after the mark has joined the record drops it
        restart("0000 after a mark and a clear", 16'h0000, 3.0);
        mark_edge = edge_index + 1;
        key(1);
        fork
            quiet(20);
            clear_on_edge(mark_edge + LATENCY + 2);
        join
        expect_final(1'b0);

        // a mark that joins the record on the clearing edge survives the clear
        restart("0000 after a mark sampled on the clearing edge", 16'h0000, 3.0);
        mark_edge = edge_index + 1;
        fork
            begin
                key(1);
                quiet(20);
            end
            clear_on_edge(mark_edge + LATENCY);
        join
        expect_final(1'b1);

        // clear on the edge where a match first holds leaves wake set
        restart("clear in the match cycle", 16'hB5A3, 3.0);
        fork
            begin
                key_word(16'hB5A3, 16);
                quiet(6);
            end
            begin
                await_match(match_edge);
                if (match_edge >= 0) clear_on_edge(match_edge);
            end
        join
        expect_final(1'b1);

        // clear on its own ends wake
        restart("clear after wake", 16'hB5A3, 3.0);
        key_word(16'hB5A3, 16);
        quiet(4);
        fork
            quiet(4);
            clear_on_edge(edge_index + 2);
        join
        expect_final(1'b0);

        // a clear ends wake while the match of 16'h0000 persists in silence
        restart("0000 cleared while it matches", 16'h0000, 3.0);
        key(1);
        fork
            quiet(24);
            begin
                await_match(match_edge);
                if (match_edge >= 0) clear_on_edge(match_edge + 2);
            end
        join
        expect_final(1'b0);

        // the same for 16'hFFFF under a long carrier, such as a preamble
        restart("FFFF cleared under a carrier", 16'hFFFF, 3.0);
        fork
            begin
                carrier(40);
                quiet(4);
            end
            begin
                await_match(match_edge);
                if (match_edge >= 0) clear_on_edge(match_edge + 4);
            end
        join
        expect_final(1'b0);

        // 16'hFFFF cleared on the edge where its match first holds
        restart("FFFF cleared in the match cycle", 16'hFFFF, 3.0);
        fork
            begin
                carrier(24);
                quiet(4);
            end
            begin
                await_match(match_edge);
                if (match_edge >= 0) clear_on_edge(match_edge);
            end
        join
        expect_final(1'b1);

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
