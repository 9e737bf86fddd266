// Power-up test of trim_dec
`timescale 1ns / 1ps

module trim_dec_reset_tb;

  // driven from time 0
  logic [3:0]  trim_lo = 4'd6;
  logic [3:0]  trim_hi = 4'd9;
  logic        range = 1'b1;
  wire  [14:0] therm;
  wire         rng;
  wire         rng_b;

  int x_outputs = 0;

  trim_dec dut (
    .trim_lo(trim_lo),
    .trim_hi(trim_hi),
    .range(range),
    .therm(therm),
    .rng(rng),
    .rng_b(rng_b)
  );

  initial begin
    #20;
    foreach (therm[k])
      if ($isunknown(therm[k]))
        x_outputs++;
    if ($isunknown(rng))
      x_outputs++;
    if ($isunknown(rng_b))
      x_outputs++;

    $display("x_outputs = %0d", x_outputs);
    $finish(0);
  end

endmodule
