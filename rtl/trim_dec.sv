// trim_dec drives the bias DAC legs and the transconductor range switches. trim_lo (5 MHz range)
// and trim_hi (20 MHz range) are each decoded to a 15-bit thermometer, with code 0 turning every
// leg off, and range selects one of them through a mux on every bit. A live range switch therefore
// moves only the bits that differ, at the depth of the buffered rng and rng_b that switch the
// mirror ratio. A glitch or a skew of a few hundred picoseconds between outputs only nudges the
// bias briefly, because there is no state and every output is a static level for an analog block.

module trim_dec (
  input  logic [3:0]  trim_lo,
  input  logic [3:0]  trim_hi,
  input  logic        range,
  output logic [14:0] therm,
  output logic        rng,
  output logic        rng_b
);

  logic [14:0] therm_lo;
  logic [14:0] therm_hi;

  // Each code has its own decoder, kept as a module so that synthesis can't merge it with the
  // select. Merged logic would glitch held bits when range switches between unequal codes.
  trim_dec_therm decode_lo (.code(trim_lo), .therm(therm_lo));
  trim_dec_therm decode_hi (.code(trim_hi), .therm(therm_hi));

  assign therm = range ? therm_hi : therm_lo;
  assign rng   = range;
  assign rng_b = ~range;

endmodule

module trim_dec_therm (
  input  logic [3:0]  code,
  output logic [14:0] therm
);

  always_comb
    for (int k = 0; k < 15; k++)
      therm[k] = code > 4'(k);

endmodule
