// Offset search against a behavioural comparator, offsets swept in tenths of a step.

`timescale 1ns / 1ps

module cal_search_tb;

    logic       clk = 0;
    logic       rst_n = 0;
    logic       start = 0;
    logic       trim_load = 0;
    logic [4:0] trim_in = 0;
    logic       cmp;
    logic       cal, done, half_a, half_b;
    logic [3:0] off_a, off_b;

    cal_search dut (.*);

    always #500 clk = !clk;

    // comparator model
    // need_tenths is the correction the detector needs, in tenths of a step. The held
    // result is negative (cmp high) while the applied correction falls short of it.
    integer need_tenths;
    integer applied_tenths;
    assign applied_tenths = 10 * (off_b - off_a) + 5 * (half_b - half_a);
    assign cmp = applied_tenths < need_tenths;

    integer code, residual, cycles, passed, failed;

    task automatic search(input integer need, input integer from_code);
        need_tenths = need;
        @(negedge clk);
        trim_in   = 5'(from_code);
        trim_load = 1;
        @(negedge clk);
        trim_load = 0;
        start     = 1;
        @(negedge clk);
        start  = 0;
        cycles = 1;
        while (!done && cycles < 20) begin
            @(negedge clk);
            cycles = cycles + 1;
        end
        code     = off_b - off_a;
        residual = 10 * code - need;
        if (done && cycles <= 7 && residual <= 5 && residual >= -5)
            passed = passed + 1;
        else begin
            failed = failed + 1;
            $display("miss: need %0d tenths from code %0d ends at %0d after %0d cycles",
                     need, from_code, code, cycles);
        end
    endtask

    initial begin
        passed = 0;
        failed = 0;
        need_tenths = 0;
        #1200 rst_n = 1;

        // every tenth across the span, both signs and every carry
        for (integer need = -155; need <= 155; need = need + 1)
            search(need, 0);

        // extreme start codes
        for (integer from = -15; from <= 15; from = from + 30)
            for (integer need = -155; need <= 155; need = need + 31)
                search(need, from);

        $display("cal_search: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
