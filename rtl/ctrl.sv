// Range and enable decode

module ctrl (
  input  logic en,
  input  logic range_hi,
  input  logic rail_ok,
  output logic on1,
  output logic on1_b,
  output logic on2,
  output logic on2_b,
  output logic on3,
  output logic on3_b,
  output logic on4,
  output logic on4_b,
  output logic bias_en,
  output logic rail_en
);

  logic ready;
  logic pairs_on;
  logic range_on;

  // Enable order: rail, then bias loop and pairs
  // Nothing but the rail may start before rail_ok, because a pair whose cascode gate is not up
  // cannot conduct and the replica would wind the bias loop up against it.
  assign rail_en  = en;
  assign ready    = en & rail_ok;
  assign bias_en  = ready;
  assign pairs_on = ready;

  // Range: pairs 2 and 4 follow range_hi while enabled
  // With en low this is 0 whatever range_hi or rail_ok is, so an undriven input gives no unknown output.
  assign range_on = ready & range_hi;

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
