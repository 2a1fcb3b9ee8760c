`timescale 1ns / 1ps

module kw_corr_reset_tb;

    localparam int HALF_PERIOD_NS = 250;
    localparam int RESET_CYCLES = 4;
    localparam int CHECK_CYCLES = 200;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        din;
    logic [15:0] addr;
    logic        clear;
    logic        wake;

    int unknown = 0;

    kw_corr dut (
        .clk  (clk),
        .rst_n(rst_n),
        .din  (din),
        .addr (addr),
        .clear(clear),
        .wake (wake)
    );

    always #HALF_PERIOD_NS clk = ~clk;

    // every 40 cycles, key 1011 and spaces so that wake rises, then clear it
    function automatic logic stream_bit(input int cycle);
        int position;
        position = cycle % 40 - 8;
        return position >= 0 && position < 4 ? 1'(16'hB000 >> (15 - position)) : 1'b0;
    endfunction

    initial begin
        // reset with unknown inputs
        din = 1'bx;
        addr = 'x;
        clear = 1'bx;
        repeat (RESET_CYCLES) @(posedge clk);

        // reset with known inputs
        @(negedge clk);
        din = 1'b1;
        addr = 16'hB000;
        clear = 1'b0;
        repeat (RESET_CYCLES) @(posedge clk);

        // release away from the clock edge, as the pin is asynchronous
        #(HALF_PERIOD_NS / 3);
        rst_n = 1'b1;

        // outputs checked a quarter period after every rising edge
        for (int cycle = 0; cycle < CHECK_CYCLES; cycle++) begin
            @(posedge clk);
            #(HALF_PERIOD_NS / 2);
            if (^wake === 1'bx) unknown++;
            din = stream_bit(cycle);
            clear = cycle % 40 == 36;
        end

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
