// Exhaustive testbench of trim_dec
`timescale 1ns / 1ps

module trim_dec_tb;

  logic [3:0]  trim_lo;
  logic [3:0]  trim_hi;
  logic        range;
  wire  [14:0] therm;
  wire         rng;
  wire         rng_b;

  int failures = 0;

  trim_dec dut (
    .trim_lo(trim_lo),
    .trim_hi(trim_hi),
    .range(range),
    .therm(therm),
    .rng(rng),
    .rng_b(rng_b)
  );

  // reference: the low `code` bits set
  function automatic logic [16:0] expected(logic [3:0] lo, logic [3:0] hi, logic high_range);
    logic [3:0]  code;
    logic [15:0] ones;
    code = high_range ? hi : lo;
    ones = (16'd1 << code) - 16'd1;
    return {ones[14:0], high_range, !high_range};
  endfunction

  // every code pair, range toggled live
  initial begin
    for (int lo = 0; lo < 16; lo++)
      for (int hi = 0; hi < 16; hi++)
        for (int high_range = 0; high_range < 2; high_range++) begin
          trim_lo = 4'(lo);
          trim_hi = 4'(hi);
          range   = 1'(high_range);
          #10;
          if ({therm, rng, rng_b} !== expected(trim_lo, trim_hi, range)) begin
            if (failures < 10)
              $display("mismatch: trim_lo %0d trim_hi %0d range %0d: therm %b rng %b rng_b %b",
                       trim_lo, trim_hi, range, therm, rng, rng_b);
            failures++;
          end
        end

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
