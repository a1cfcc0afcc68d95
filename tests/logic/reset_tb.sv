// Reset test of cal_search: every output must be known from the end of reset on,
// with its inputs unknown during reset and random after it.

`timescale 1ns / 1ps

module reset_tb;

    logic       clk = 0;
    logic       rst_n = 0;
    logic       start, trim_load, cmp;
    logic [4:0] trim_in;
    logic       cal, done, half_a, half_b;
    logic [3:0] off_a, off_b;

    cal_search dut (.*);

    always #500 clk = !clk;

    // an X or Z on any output bit makes the reduction unknown
    function automatic logic is_unknown();
        return (^{cal, done, off_a, off_b, half_a, half_b}) === 1'bx;
    endfunction

    integer unknown = 0;
    integer checks = 0;
    integer seed = 7;

    initial begin
        {start, trim_load, cmp, trim_in} = 'x;
        #2200 rst_n = 1;
        repeat (200) begin
            @(negedge clk);
            start     = ($random(seed) % 16) == 0;
            trim_load = ($random(seed) % 16) == 0;
            trim_in   = $random(seed);
            cmp       = $random(seed);
            @(posedge clk);
            #1;
            checks = checks + 1;
            if (is_unknown())
                unknown = unknown + 1;
        end
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

    // outputs right after reset, before any input is known
    initial begin
        #1200;
        if (is_unknown())
            unknown = unknown + 1;
    end

endmodule
