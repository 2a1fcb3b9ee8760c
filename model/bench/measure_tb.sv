`timescale 1ns / 1ps

module measure_tb;

    `include "parameters.svh"

    localparam real PI = 3.14159265358979;
    localparam real F_IF = 20.0e6;
    localparam real EDGE_NS = 10.0;

    `include "chain.svh"

    // 20 MHz component of the last IF stage's output, carrier on from 50 ns, read over 250 to 400 ns
    task automatic gain_record();
        real cos_sum, sin_sum, t, amplitude;
        cos_sum = 0.0;
        sin_sum = 0.0;
        #50 ramp(1.0);
        #(250 - 50 - EDGE_NS);
        repeat (300) begin
            t = $realtime * 1.0e-9;
            cos_sum = cos_sum + if2 * $cos(2 * PI * F_IF * t);
            sin_sum = sin_sum + if2 * $sin(2 * PI * F_IF * t);
            #0.5;
        end
        amplitude = 2.0 * $sqrt(cos_sum * cos_sum + sin_sum * sin_sum) / 300;
        $display("gain_db = %.4f", 20.0 * $log10(amplitude / vin_pk));
    endtask

    // 0 1011 at 2 Mb/s, sampled in the quiet bit and at mid-bit as on the transistors, in 3 us
    task automatic burst(output integer errors, output real least, input logic show);
        integer index, expected, bit_value;
        real margin, slice;
        logic [4:0] word;
        word = 5'b01011;
        errors = 0;
        least = 1.0e3;
        fork
            begin
                #500 ramp(1.0);
                #(500 - EDGE_NS) ramp(0.0);
                #(500 - EDGE_NS) ramp(1.0);
                #(1000 - EDGE_NS) ramp(0.0);
            end
            begin
                for (index = 0; index < 5; index = index + 1) begin
                    if (index == 0) #250;
                    else #500;
                    expected = word[4 - index];
                    slice = reference - det;
                    bit_value = dout;
                    margin = (expected ? 1.0e3 : -1.0e3) * slice;
                    if (margin < least) least = margin;
                    if (bit_value != expected) errors = errors + 1;
                    if (show) begin
                        $display("sample %0d %0d %.3f", index, bit_value, 1.0e3 * slice);
                        if (index == 2) $display("slicer_1250_mv = %.3f", -1.0e3 * slice);
                    end
                end
            end
        join
        #(3000 - 2250);
    endtask

    task automatic burst_record();
        integer errors;
        real least;
        burst(errors, least, 1'b1);
        $display("bit_errors = %0d", errors);
        $display("margin_mv = %.3f", least);
    endtask

    // bursts back to back, each sample a fresh draw of the input noise
    task automatic noisy_record(input integer count);
        integer errors, total;
        real least;
        total = 0;
        repeat (count) begin
            burst(errors, least, 1'b0);
            total = total + errors;
        end
        $display("samples = %0d", 5 * count);
        $display("noisy_bit_errors = %0d", total);
    endtask

    initial begin
        string record;
        integer count;
        envelope = 0.0;
        lo_level = 1.0;
        if (!$value$plusargs("vin_pk=%f", vin_pk)) $fatal(1, "no +vin_pk");
        if (!$value$plusargs("record=%s", record)) $fatal(1, "no +record");
        if (record == "gain") gain_record();
        else if (record == "burst") burst_record();
        else if (record == "noisy" && $value$plusargs("bursts=%d", count)) noisy_record(count);
        else $fatal(1, "unknown record %s, or no +bursts", record);
        $finish;
    end

endmodule
