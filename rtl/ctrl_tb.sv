// Decode testbench

module ctrl_tb;

  typedef struct packed {
    logic on1, on1_b, on2, on2_b, on3, on3_b, on4, on4_b, bias_en, rail_en;
  } lines_t;

  logic en;
  logic range_hi;
  logic rail_ok;
  lines_t got;
  int failures = 0;
  int checks = 0;

  ctrl dut (
    .en(en), .range_hi(range_hi), .rail_ok(rail_ok),
    .on1(got.on1), .on1_b(got.on1_b),
    .on2(got.on2), .on2_b(got.on2_b),
    .on3(got.on3), .on3_b(got.on3_b),
    .on4(got.on4), .on4_b(got.on4_b),
    .bias_en(got.bias_en), .rail_en(got.rail_en)
  );

  // Reference: the operating modes, one pair at a time, nothing but the rail before rail_ok
  function automatic lines_t expected(input logic enable, input logic high, input logic ready);
    lines_t lines;
    bit pair_on [1:4];
    if (enable !== 1'b1 || ready !== 1'b1) begin
      pair_on = '{0, 0, 0, 0};
    end else if (high === 1'b1) begin
      pair_on = '{1, 1, 1, 1};
    end else begin
      pair_on = '{1, 0, 1, 0};
    end
    lines.on1 = pair_on[1];
    lines.on1_b = !pair_on[1];
    lines.on2 = pair_on[2];
    lines.on2_b = !pair_on[2];
    lines.on3 = pair_on[3];
    lines.on3_b = !pair_on[3];
    lines.on4 = pair_on[4];
    lines.on4_b = !pair_on[4];
    lines.bias_en = enable === 1'b1 && ready === 1'b1;
    lines.rail_en = enable === 1'b1;
    return lines;
  endfunction

  // Apply one input state and compare after it settles
  task automatic apply(input logic enable, input logic high, input string step, input logic ready = 1'b1);
    lines_t want;
    en = enable;
    range_hi = high;
    rail_ok = ready;
    #1;
    want = expected(enable, high, ready);
    checks++;
    if (got !== want) begin
      failures++;
      $display("ctrl_tb: mismatch at %s: en=%b range_hi=%b rail_ok=%b got %b want %b", step, enable, high, ready, got, want);
    end
  endtask

  initial begin
    // Power-up with en low, range_hi and rail_ok floating or at either level
    en = 1'b0;
    range_hi = 1'bx;
    rail_ok = 1'bx;
    #1;
    apply(1'b0, 1'bx, "power-up, range_hi unknown", 1'bx);
    apply(1'b0, 1'bz, "power-up, range_hi floating", 1'bz);
    apply(1'b0, 1'b0, "power-up, range low", 1'b0);
    apply(1'b0, 1'b1, "power-up, range high", 1'b1);

    // Enable in either range with the rail still down, then the rail coming up and dropping
    for (int high = 0; high < 2; high++) begin
      apply(1'b0, high[0], "rail off", 1'b0);
      apply(1'b1, high[0], $sformatf("enabled, range %0d, rail not ready", high), 1'b0);
      apply(1'b1, high[0], $sformatf("enabled, range %0d, rail ready", high), 1'b1);
      apply(1'b1, !high[0], $sformatf("range change from %0d, rail ready", high), 1'b1);
      apply(1'b1, !high[0], $sformatf("rail lost in range %0d", !high[0]), 1'b0);
      apply(1'b0, !high[0], "disabled with the rail lost", 1'b0);
    end

    // Every transition between the four input states, both inputs changing alone or together
    for (int from = 0; from < 4; from++) begin
      for (int to = 0; to < 4; to++) begin
        apply(from[1], from[0], $sformatf("state %0d", from));
        apply(to[1], to[0], $sformatf("state %0d to %0d", from, to));
      end
    end

    // Every ordered walk of three states from en low
    for (int middle = 0; middle < 4; middle++) begin
      for (int last = 0; last < 4; last++) begin
        apply(1'b0, 1'b0, "walk start");
        apply(middle[1], middle[0], $sformatf("walk to %0d", middle));
        apply(last[1], last[0], $sformatf("walk %0d to %0d", middle, last));
      end
    end

    $display("ctrl_tb: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
