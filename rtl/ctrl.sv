// Range and enable decode

module ctrl (
  input  logic en,
  input  logic range_hi,
  output logic on1,
  output logic on1_b,
  output logic on2,
  output logic on2_b,
  output logic on3,
  output logic on3_b,
  output logic on4,
  output logic on4_b,
  output logic bias_en
);

  logic pairs_on;
  logic range_on;

  // Enable: bias, pairs 1 and 3
  // The bias leads the core without any order here: bias_en and the pairs rise together, but the
  // op-amp holds the core's gate bias at vss while disabled and ramps it within 1 us of enable.
  assign bias_en  = en;
  assign pairs_on = en;

  // Range: pairs 2 and 4 follow range_hi while enabled
  // With en low this is 0 whatever range_hi is, so an undriven range_hi gives no unknown output.
  assign range_on = en & range_hi;

  // Pair lines and complements
  // A pair needs no order against its short: one on_b line pulls its cascode gate down and closes
  // its short, and the short is coupled through cap_cmim, so a pair still conducting while its
  // cascode gate falls only loses its drain swing.
  assign on1   = pairs_on;
  assign on1_b = ~pairs_on;
  assign on3   = pairs_on;
  assign on3_b = ~pairs_on;
  assign on2   = range_on;
  assign on2_b = ~range_on;
  assign on4   = range_on;
  assign on4_b = ~range_on;

endmodule
