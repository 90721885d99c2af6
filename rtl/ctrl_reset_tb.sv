// Decode reset testbench

module ctrl_reset_tb;

  logic en;
  logic range_hi;
  logic rail_ok;
  logic [9:0] lines;
  int unknowns = 0;
  int checks = 0;

  ctrl dut (
    .en(en), .range_hi(range_hi), .rail_ok(rail_ok),
    .on1(lines[9]), .on1_b(lines[8]),
    .on2(lines[7]), .on2_b(lines[6]),
    .on3(lines[5]), .on3_b(lines[4]),
    .on4(lines[3]), .on4_b(lines[2]),
    .bias_en(lines[1]), .rail_en(lines[0])
  );

  // Count every output that is x or z after the inputs settle
  task automatic check(input string step);
    #1;
    checks++;
    for (int bit_index = 0; bit_index < $bits(lines); bit_index++) begin
      if ($isunknown(lines[bit_index])) begin
        unknowns++;
        $display("ctrl_reset_tb: output %0d is %b at %s (en=%b range_hi=%b rail_ok=%b)", bit_index, lines[bit_index], step, en, range_hi, rail_ok);
      end
    end
  endtask

  initial begin
    // Power-up: en held low, range_hi and rail_ok not yet driven
    en = 1'b0;
    check("power-up");
    range_hi = 1'bz;
    rail_ok = 1'bz;
    check("power-up, range_hi and rail_ok floating");
    range_hi = 1'b1;
    check("power-up, range high");
    range_hi = 1'b0;
    rail_ok = 1'b1;
    check("power-up, range low, rail_ok high");

    // Every transition between the eight input states
    for (int from = 0; from < 8; from++) begin
      for (int to = 0; to < 8; to++) begin
        {en, range_hi, rail_ok} = from[2:0];
        check($sformatf("state %0d", from));
        {en, range_hi, rail_ok} = to[2:0];
        check($sformatf("state %0d to %0d", from, to));
      end
    end

    // Back to reset from each state, range_hi and rail_ok released
    for (int from = 0; from < 8; from++) begin
      {en, range_hi, rail_ok} = from[2:0];
      check($sformatf("state %0d", from));
      en = 1'b0;
      range_hi = 1'bx;
      rail_ok = 1'bx;
      check($sformatf("reset from state %0d", from));
    end

    $display("ctrl_reset_tb: %0d checks", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
