// Offset search of cal_search around the stage's real-number model. Every untrimmed
// offset over the two banks' span (their measured codes +/-15 and half an LSB beyond)
// is tried in tenths of an LSB, from start codes -15, 0 and +15, with the StrongARM's
// own offset and a seeded noise on every decision. A case
// fails when the search takes more than 12 conversions, ends more than half an LSB from
// the offset it had to cancel, or leaves a trimmed offset outside 2.5 mV.
`timescale 1ns / 1ps

module search_tb;

    logic       clk = 0;
    logic       rst_n = 0;
    logic       start = 0;
    logic       trim_load = 0;
    logic [4:0] trim_in = 0;
    logic       convert = 0;
    logic       cmp;
    wire        cal, done, half_a, half_b;
    wire  [3:0] off_a, off_b;
    real        vin = 0;
    real        held, sar, common_mode;

    cal_search search (.*);

    // quiet holds the stage at code 0 with cal high while code 0 is balanced
    logic       quiet = 0;
    wire        stage_cal = quiet | cal;
    wire  [3:0] stage_a = quiet ? 4'd0 : off_a;
    wire  [3:0] stage_b = quiet ? 4'd0 : off_b;
    wire        stage_half_a = !quiet && half_a;
    wire        stage_half_b = !quiet && half_b;

    hilt_ramp_model stage (
        .convert(convert), .vin(vin), .cal(stage_cal), .off_a(stage_a), .off_b(stage_b),
        .half_a(stage_half_a), .half_b(stage_half_b), .held(held), .sar(sar),
        .common_mode(common_mode), .cmp(cmp));

    localparam int CYCLES = 12;
    localparam real LIMIT_MV = 2.5;

    real    balance;           // zcd_offset at which code 0 is exactly trimmed
    real    comparator_offset; // the StrongARM's own, from its block deck
    real    noise;             // rms of the StrongARM's decision noise, output-referred
    integer seed = 1;
    integer cases = 0;
    integer failures = 0;
    integer worst_cycles = 0;
    real    worst_trimmed_mv = 0;
    real    worst_error_lsb = 0;

    // one conversion with the present code, then the clock edge that reads cmp
    task automatic cycle();
        stage.strongarm_offset = comparator_offset + noise * $dist_normal(seed, 0, 1000) / 1000.0;
        #100 convert = 1;
        #100 convert = 0;
        #300 clk = 1;
        #500 clk = 0;
    endtask

    function automatic integer code_of(input logic [3:0] a, input logic [3:0] b);
        return (b != 0) ? integer'(b) : -integer'(a);
    endfunction

    // threshold shift of a code, the banks' measured steps summed
    function automatic real shift_of(input integer code);
        real sum;
        sum = 0;
        for (int k = 0; k < 4; k++) begin
            if (code > 0 && code[k]) sum += stage.step_b[k];
            if (code < 0 && (-code) >> k & 1) sum += stage.step_a[k];
        end
        return sum;
    endfunction

    // zcd_offset at which the comparator's input crosses zero with cal high at code 0,
    // by bisection
    task automatic find_balance();
        real low, high, middle, at_low;
        low = -0.05;
        high = 0.05;
        stage.zcd_offset = low;
        decide_quiet(at_low);
        begin
            real at_high;
            stage.zcd_offset = high;
            decide_quiet(at_high);
            if ((at_high > 0) == (at_low > 0)) $fatal(1, "code 0 cannot be balanced within +/-50 mV of zcd_offset");
        end
        repeat (50) begin
            real at_middle;
            middle = 0.5 * (low + high);
            stage.zcd_offset = middle;
            decide_quiet(at_middle);
            if ((at_middle > 0) == (at_low > 0)) low = middle;
            else high = middle;
        end
        balance = 0.5 * (low + high);
    endtask

    // what the comparator compares, with no noise and the search's outputs forced to code 0
    task automatic decide_quiet(output real quantity);
        stage.strongarm_offset = comparator_offset;
        quiet = 1;
        #10 convert = 1;
        #10 convert = 0;
        quantity = -sar * stage.share - comparator_offset;
        quiet = 0;
    endtask

    task automatic run_case(input integer tenths, input integer from_code);
        real lsb, wanted, error_lsb, trimmed_mv;
        integer cycles, final_code;
        bit failed;

        // an untrimmed offset that code +tenths/10 (bank b) or -tenths/10 (bank a) cancels
        lsb = (tenths >= 0) ? stage.step_b[0] : stage.step_a[0];
        wanted = (tenths >= 0 ? tenths : -tenths) / 10.0 * lsb;
        if (lsb < 0) lsb = -lsb;
        stage.zcd_offset = balance - wanted;

        trim_in   = 5'(from_code);
        trim_load = 1;
        cycle();
        trim_load = 0;
        start     = 1;
        cycle();
        start  = 0;
        cycles = 1;
        while (!done && cycles < CYCLES + 4) begin
            cycle();
            cycles++;
        end

        final_code = code_of(off_a, off_b);
        error_lsb = (shift_of(final_code) - wanted) / lsb;
        if (error_lsb < 0) error_lsb = -error_lsb;

        // a column conversion at 0 V with the final code, referred to the input
        stage.strongarm_offset = comparator_offset;
        vin = 0;
        #10 convert = 1;
        #10 convert = 0;
        trimmed_mv = 1000 * sar / stage.gain;

        // A tie lies exactly half an LSB from both codes; 1e-9 LSB only absorbs rounding.
        failed = !done || cycles > CYCLES || error_lsb > 0.5 + 1e-9
                 || trimmed_mv > LIMIT_MV || trimmed_mv < -LIMIT_MV;
        cases++;
        if (cycles > worst_cycles) worst_cycles = cycles;
        if (error_lsb > worst_error_lsb) worst_error_lsb = error_lsb;
        if ((trimmed_mv < 0 ? -trimmed_mv : trimmed_mv) > (worst_trimmed_mv < 0 ? -worst_trimmed_mv : worst_trimmed_mv))
            worst_trimmed_mv = trimmed_mv;
        if (failed) begin
            failures++;
            $display("miss: offset %0d tenths from code %0d: code %0d after %0d cycles, %.3f LSB, trimmed %.3f mV",
                     tenths, from_code, final_code, cycles, error_lsb, trimmed_mv);
        end
    endtask

    initial begin
        integer starts[3];
        integer lowest, highest;
        starts = '{-15, 0, 15};
        if (!$value$plusargs("noise=%f", noise)) $fatal(1, "no +noise=VOLTS given");
        #1;
        comparator_offset = stage.strongarm_offset;

        rst_n = 0;
        #1000 rst_n = 1;
        find_balance();

        lowest = -$rtoi(10 * shift_of(-15) / stage.step_a[0]) - 5;
        highest = $rtoi(10 * shift_of(15) / stage.step_b[0]) + 5;
        foreach (starts[s])
            for (int tenths = lowest; tenths <= highest; tenths++)
                run_case(tenths, starts[s]);

        $display("span_tenths_a = %0d", -lowest);
        $display("span_tenths_b = %0d", highest);
        $display("cases = %0d", cases);
        $display("worst_cycles = %0d", worst_cycles);
        $display("worst_error_lsb = %.4f", worst_error_lsb);
        $display("worst_trimmed_mv = %.4f", worst_trimmed_mv);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
