// A row of columns through the stage's model, each calibrated by cal_search from its own start code.
`timescale 1ns / 1ps

module row_tb;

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

    hilt_ramp_model stage (
        .convert(convert), .vin(vin), .cal(cal), .off_a(off_a), .off_b(off_b),
        .half_a(half_a), .half_b(half_b), .held(held), .sar(sar),
        .common_mode(common_mode), .cmp(cmp));

    localparam int CYCLES = 16;

    integer seed = 1;
    real    comparator_offset;
    real    noise;

    // one conversion with the present code, then the clock edge that reads cmp
    task automatic cycle();
        stage.strongarm_offset = comparator_offset + noise * $dist_normal(seed, 0, 1000) / 1000.0;
        #100 convert = 1;
        #100 convert = 0;
        #300 clk = 1;
        #500 clk = 0;
    endtask

    task automatic convert_at(input real level);
        vin = level;
        #10 convert = 1;
        #10 convert = 0;
    endtask

    initial begin
        string path, line;
        integer file, count, column, from_code, cycles, rows, columns;
        real gain, zcd_offset, scale_p, scale_n;
        real zero, low, high;

        if (!$value$plusargs("columns=%s", path)) $fatal(1, "no +columns=FILE given");
        if (!$value$plusargs("noise=%f", noise)) $fatal(1, "no +noise=VOLTS given");
        if (!$value$plusargs("rows=%d", rows)) $fatal(1, "no +rows=N given");
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no +seed=N given");
        if (rows < 2) $fatal(1, "+rows must be at least 2");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);

        #1;
        comparator_offset = stage.strongarm_offset;
        #1000 rst_n = 1;

        columns = 0;
        while ($fgets(line, file) != 0) begin
            count = $sscanf(line, "%d %f %f %f %f %d", column, gain, zcd_offset, scale_p, scale_n, from_code);
            if (count != 6 || from_code < -15 || from_code > 15)
                $fatal(1, "garbled column line in %s: %s", path, line);
            stage.store("gain", gain);
            stage.store("zcd_offset", zcd_offset);
            stage.store("scale_p", scale_p);
            stage.store("scale_n", scale_n);
            stage.rebuild();

            // calibration from the column's own start code
            trim_in = 5'(from_code);
            trim_load = 1;
            cycle();
            trim_load = 0;
            start = 1;
            cycle();
            start = 0;
            cycles = 1;
            while (!done && cycles < CYCLES) begin
                cycle();
                cycles++;
            end
            stage.strongarm_offset = comparator_offset;

            convert_at(0.0);
            zero = sar;
            convert_at(-0.1);
            low = held;
            convert_at(0.1);
            high = held;
            $write("column %0d done %0d cycles %0d code %0d zero %.9f gain %.7f pixels", column, done, cycles,
                   (off_b != 0) ? integer'(off_b) : -integer'(off_a), zero, (high - low) / 0.2);

            // each row is one level for every column
            for (int row = 0; row < rows; row++) begin
                convert_at(-0.125 + 0.25 * row / (rows - 1));
                $write(" %.9f", sar);
            end
            $write("\n");
            columns++;
        end
        $fclose(file);
        $display("columns = %0d", columns);
        $finish;
    end

endmodule
