`timescale 1ns / 1ps

module kw_slicer_m_tb;

    parameter real HYST = 4.0e-3;
    parameter real OFFSET = 1.5e-3;
    parameter real T0_NS = 7.0;
    parameter real Q = 0.2e-9;
    parameter real DT = 0.5e-9;

    localparam real COMMON_MODE = 0.5;

    logic tick = 1'b0;
    logic out;
    real diff = -0.05, inp, inn;

    always #(DT * 0.5e9) tick = ~tick;

    assign inp = COMMON_MODE + 0.5 * diff;
    assign inn = COMMON_MODE - 0.5 * diff;

    kw_slicer_m #(.HYST(HYST), .OFFSET(OFFSET), .T0_NS(T0_NS), .Q(Q), .DT(DT))
        dut (.tick(tick), .inp(inp), .inn(inn), .out(out));

    // time from a step of the input difference to the output's change, or -1
    task automatic step(input real to, input logic expected);
        real start;
        #0.1;
        diff = to;
        start = $realtime;
        fork : wait_for_output
            begin
                wait (out === expected);
                $display("step %.6e %.4f", to, $realtime - start);
                disable wait_for_output;
            end
            begin
                #1000;
                $display("step %.6e -1", to);
                disable wait_for_output;
            end
        join
        #(1000.0 - ($realtime - start));
    endtask

    // input difference at which the output changes on a ramp from one level to another
    task automatic ramp(input real from, input real to, input real rate_v_per_us);
        real start;
        logic previous;
        diff = from;
        #1000;
        previous = out;
        start = $realtime;
        while (out === previous && (to - diff) * (to - from) > 0.0) begin
            #0.5;
            diff = from + (to > from ? 1.0 : -1.0) * rate_v_per_us * ($realtime - start) * 1.0e-3;
        end
        if (out === previous) $display("trip none");
        else $display("trip %.6e", diff);
    endtask

    real level, rate;
    string stimulus;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "no +stimulus");
        #1000;
        if (stimulus == "steps") begin
            if (!$value$plusargs("level=%f", level)) $fatal(1, "no +level");
            step(OFFSET + HYST + level, 1'b1);
            step(OFFSET - HYST - level, 1'b0);
        end else if (stimulus == "ramps") begin
            if (!$value$plusargs("rate=%f", rate)) $fatal(1, "no +rate");
            ramp(-0.02, 0.02, rate);
            ramp(0.02, -0.02, rate);
        end else begin
            $fatal(1, "unknown stimulus %s", stimulus);
        end
        $finish;
    end

endmodule
