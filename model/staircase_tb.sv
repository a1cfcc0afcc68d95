// The model over the stage benches' staircase: two discarded conversions at 0 V, then
// -125 to +125 mV in 25 mV steps. Prints each step's held, kept and common-mode figures.
`timescale 1ns / 1ps

module staircase_tb;
  logic convert = 0;
  real vin = 0;
  real held, sar, common_mode;
  logic cmp;

  hilt_ramp_model model (
      .convert(convert), .vin(vin), .cal(1'b0), .off_a(4'd0), .off_b(4'd0), .half_a(1'b0), .half_b(1'b0),
      .held(held), .sar(sar), .common_mode(common_mode), .cmp(cmp));

  task automatic conversion(input real level);
    vin = level;
    #10 convert = 1;
    #10 convert = 0;
  endtask

  initial begin
    repeat (2) conversion(0.0);
    for (int k = 0; k < 11; k++) begin
      conversion(-0.125 + 0.025 * k);
      $display("model_held_%0d = %.9f", k, held);
      $display("model_sar_%0d = %.9f", k, sar);
      $display("model_cm_%0d = %.9f", k, common_mode);
    end
    $display("model_conversions = 13");
    $finish;
  end
endmodule
