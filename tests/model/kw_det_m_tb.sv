`timescale 1ns / 1ps

module kw_det_m_tb;

    parameter real K = 10.0;
    parameter real STEP_MAX = 0.3;
    parameter real V_TH = 0.03;
    parameter real F_DET1 = 4.0e6;
    parameter real F_DET2 = 15.0e6;
    parameter real F_REF1 = 7.0e6;
    parameter real F_REF2 = 25.0e6;
    parameter real DT = 0.5e-9;

    localparam real PI = 3.14159265358979;
    localparam real F_IF = 20.0e6;

    // the input steps between ticks, to keep clear of the sampling edge
    localparam real STEP_NS = 100.1;

    logic tick = 1'b0;
    real in = 0.0, det, reference;
    real level;
    integer tone;

    always #(DT * 0.5e9) tick = ~tick;

    kw_det_m #(.K(K), .STEP_MAX(STEP_MAX), .V_TH(V_TH), .F_DET1(F_DET1), .F_DET2(F_DET2),
               .F_REF1(F_REF1), .F_REF2(F_REF2), .DT(DT))
        dut (.tick(tick), .in(in), .det(det), .reference(reference));

    // dc level or 20 MHz tone of the given peak, from STEP_NS on
    always @(negedge tick)
        if ($realtime > STEP_NS)
            in = tone ? level * $sin(2.0 * PI * F_IF * $realtime * 1.0e-9) : level;

    // outputs at fixed delays after the step, then their means over 1 us
    real delays [0:5] = '{10.0, 25.0, 50.0, 100.0, 200.0, 2000.0};
    real det_sum, reference_sum;
    integer index, count;

    initial begin
        if (!$value$plusargs("level=%f", level)) $fatal(1, "no +level");
        if (!$value$plusargs("tone=%d", tone)) $fatal(1, "no +tone");
        #(STEP_NS - 0.1);
        $display("quiet %.9e %.9e", det, reference);
        for (index = 0; index < 6; index = index + 1) begin
            #(STEP_NS + delays[index] - $realtime);
            $display("at %.1f %.9e %.9e", delays[index], det, reference);
        end
        det_sum = 0.0;
        reference_sum = 0.0;
        count = 0;
        repeat (2000) begin
            @(posedge tick);
            #0.1;
            det_sum = det_sum + det;
            reference_sum = reference_sum + reference;
            count = count + 1;
        end
        $display("mean %.9e %.9e", det_sum / count, reference_sum / count);
        $finish;
    end

endmodule
