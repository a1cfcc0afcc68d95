// cal_search with one input and one output vector, for ngspice's d_cosim.

`timescale 1ns / 1ps

module cal_search_cosim (
    input  logic [9:0]  inputs,
    output logic [11:0] outputs
);

    cal_search search (
        .clk      (inputs[0]),
        .rst_n    (inputs[1]),
        .start    (inputs[2]),
        .trim_load(inputs[3]),
        .trim_in  (inputs[8:4]),
        .cmp      (inputs[9]),
        .cal      (outputs[0]),
        .done     (outputs[1]),
        .off_a    (outputs[5:2]),
        .off_b    (outputs[9:6]),
        .half_a   (outputs[10]),
        .half_b   (outputs[11])
    );

endmodule
