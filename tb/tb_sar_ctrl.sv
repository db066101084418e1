`timescale 1ns / 1ps

// sar_ctrl against an ideal comparator and CDAC
module tb_sar_ctrl;

  localparam real Period   = 62.5;
  localparam real Lsb      = 0.6 / 128.0;
  localparam real HighTime = 5.0;
  localparam real LowTime  = Period / 2.0 + 5.0;

  logic       clk  = 1'b0;
  logic       en   = 1'b1;
  logic       test = 1'b0;
  logic       cmp  = 1'b0;
  logic       sample, dacrst, flip, latch, dvalid, dtest;
  logic [6:0] sel_rh, sel_rl;
  logic [7:0] dout;

  int passed = 0;
  int failed = 0;

  sar_ctrl dut (
    .clk, .en, .test, .cmp,
    .sample, .dacrst, .flip, .latch, .sel_rh, .sel_rl, .dout, .dvalid, .dtest
  );

  always #(Period / 2.0) clk = !clk;

  // Ideal sampler, CDAC and comparator
  // The physical DAC is the seen value with the rails exchanged by flip. It
  // must never go negative, which catches a missing or late flip. The second
  // strobe after sampling (cycle 5) returns the wrong decision on purpose,
  // because the controller must not use it.
  real vin          = 0.0;
  real offset       = 0.0;
  real held         = 0.0;
  int  strobes      = 0;
  int  flip_errors  = 0;
  int  flip_rises   = 0;
  int  since_sample = 0;

  always @(sample or vin)
    if (sample) held = vin;

  always @(posedge sample)
    since_sample = 0;

  // FLIP may only rise while every bottom plate is on VCM
  always @(posedge flip) begin
    flip_rises++;
    if ((sel_rh | sel_rl) !== 7'd0) flip_errors++;
  end

  function automatic real dac_seen();
    real v = 0.0;
    for (int k = 0; k < 7; k++)
      v += (real'(sel_rh[k]) - real'(sel_rl[k])) * (2.0 ** k) * Lsb;
    return dacrst ? 0.0 : v;
  endfunction

  always @(posedge latch) begin
    real dac, physical;
    bit  decision;
    dac      = dac_seen();
    physical = flip ? -dac : dac;
    strobes++;
    if (physical < -1.0e-9) flip_errors++;
    decision = held + offset - dac > 0.0;
    if (!sample && since_sample == 1) decision = !decision;
    if (!sample) since_sample++;
    cmp <= #3 decision;
  end

  // Reference quantiser and decisions
  function automatic int ideal_code(input real v);
    int code;
    code = $rtoi($floor((v + 0.6) / Lsb));
    if (code < 0) code = 0;
    if (code > 255) code = 255;
    return code;
  endfunction

  function automatic logic [7:0] ideal_decisions(input real v);
    logic [7:0] d;
    real        dac;
    dac  = 0.0;
    d[7] = v > 0.0;
    for (int k = 6; k >= 0; k--) begin
      dac += (d[k + 1] ? 1.0 : -1.0) * (2.0 ** k) * Lsb;
      d[k] = v > dac;
    end
    return d;
  endfunction

  task automatic report(input string name, input int errors);
    if (errors == 0) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s (%0d errors)", name, errors);
    end
  endtask

  task automatic high_phase();
    @(posedge clk);
    #(HighTime);
  endtask

  // Returns in the high phase of cycle 13, or gives up after 40 cycles
  task automatic wait_result(output bit found);
    found = 1'b0;
    for (int n = 0; n < 40 && !found; n++) begin
      high_phase();
      found = dvalid;
    end
  endtask

  task automatic convert(input real v, output int code);
    bit found;
    wait_result(found);
    vin = v;
    wait_result(found);
    code = found ? int'(dout) : -1;
  endtask

  task automatic check_code(input string name, input real v, input int expected);
    int code;
    convert(v, code);
    if (code != expected)
      $display("  %s: vin %0.6f V gave %0d, expected %0d", name, v, code, expected);
    report(name, code != expected);
  endtask

  // Icarus 13 gives a false $isunknown on this concatenation, so the
  // reduction XOR is used instead.
  function automatic bit any_unknown();
    return (^{sample, dacrst, flip, latch, sel_rh, sel_rl, dout, dvalid, dtest}) === 1'bx;
  endfunction

  function automatic int power_down_errors();
    return int'(any_unknown()) + int'(sample !== 1'b0) + int'(dacrst !== 1'b1)
         + int'(flip !== 1'b0) + int'(latch !== 1'b0) + int'(sel_rh !== 7'd0)
         + int'(sel_rl !== 7'd0) + int'(dout !== 8'd0) + int'(dvalid !== 1'b0)
         + int'(dtest !== 1'b0);
  endfunction

  // One full conversion, checked in both clock phases of every cycle
  task automatic check_table(input string name, input real v);
    int         errors;
    bit         found;
    logic [7:0] d, previous;
    logic [6:0] switched, expected_rh, expected_rl;
    int         cycle;

    errors = 0;
    d      = ideal_decisions(v);
    wait_result(found);
    if (!found) errors++;
    previous = dout;
    vin      = v;

    for (int step = 14; step <= 29; step++) begin
      cycle = step % 16;
      for (int phase = 0; phase < 2; phase++) begin
        if (phase == 0) high_phase();
        else #(LowTime - HighTime);

        switched = '0;
        if (step >= 16 && cycle >= 6)
          for (int k = 0; k < 7; k++)
            switched[k] = (k >= 12 - cycle);
        expected_rh = switched & d[7:1];
        expected_rl = switched & ~d[7:1];

        if (any_unknown()) errors++;
        if (sample !== (cycle <= 3)) errors++;
        if (dacrst !== (cycle <= 3)) errors++;
        if (latch !== (phase == 1 && cycle >= 4 && cycle <= 12)) errors++;
        if (dvalid !== (cycle == 13)) errors++;
        if (dtest !== cmp) errors++;
        if (step >= 16) begin
          if (sel_rh !== expected_rh || sel_rl !== expected_rl) errors++;
          if (flip !== (cycle >= 5 && !d[7])) errors++;
        end
        if (cycle == 13 && dout !== d) errors++;
        if (cycle != 13 && dout !== previous) errors++;
      end
    end
    report(name, errors);
  endtask

  // TEST rises in the high phase of the given cycle of a conversion of v,
  // decides every cycle for eight cycles, and falls again. The conversion
  // after it must restart at cycle 1 and read -0.1 V as 106.
  task automatic test_entry(input string name, input int entry_cycle, input real v);
    int errors;
    bit found;

    errors = 0;
    wait_result(found);
    vin = v;
    repeat (entry_cycle + 3) high_phase();
    if (flip !== (entry_cycle >= 5 && v < 0.0)) errors++;
    #15;
    test = 1'b1;
    #1;
    if (sample !== 1'b1 || dacrst !== 1'b1 || sel_rh !== 7'd0 || sel_rl !== 7'd0
        || flip !== 1'b0)
      errors++;
    offset = 3.0e-3;
    vin    = 0.0;
    for (int n = 0; n < 8; n++) begin
      if (n == 4) offset = -2.0e-3;
      high_phase();
      if (sample !== 1'b1 || dacrst !== 1'b1 || dvalid !== 1'b0) errors++;
      if (sel_rh !== 7'd0 || sel_rl !== 7'd0 || flip !== 1'b0) errors++;
      if (n >= 2 && dtest !== (n < 5)) errors++;
      #(LowTime - HighTime);
      if (latch !== 1'b1) errors++;
    end

    offset = 0.0;
    vin    = -0.1;
    high_phase();
    #10;
    test = 1'b0;
    for (int n = 1; n <= 13; n++) begin
      high_phase();
      if (sample !== (n <= 3)) errors++;
      if (flip !== (n >= 5)) errors++;
      if (dvalid !== (n == 13)) errors++;
      if (n == 13 && dout !== 8'd106) errors++;
      #(LowTime - HighTime);
      if (latch !== (n >= 4 && n <= 12)) errors++;
    end
    report(name, errors);
  endtask

  initial begin
    int errors, code, edges;
    bit found;
    logic [7:0] expected;

    // Reset from an unknown state
    // The flops start unknown with en high, then en falls with the clock
    // running. Outputs must be defined 1 ns later and after one cycle.
    repeat (3) high_phase();
    en = 1'b0;
    #1;
    errors = power_down_errors();
    high_phase();
    errors += power_down_errors();
    report("reset from unknown state, en low", errors);

    // Wake timing
    // en rises 20 ns after a rising edge, and n counts the edges after it.
    #15;
    en = 1'b1;
    errors = 0;
    edges  = 0;
    for (int n = 1; n <= 40 && edges == 0; n++) begin
      high_phase();
      if (n <= 10 && (sample !== 1'b0 || dacrst !== 1'b1 || latch !== 1'b0)) errors++;
      if (n == 11 && sample !== 1'b1) errors++;
      if (dvalid === 1'b1) edges = n;
    end
    if (edges != 24) $display("  first dvalid at edge %0d, expected 24", edges);
    report("first dvalid 24 cycles after en", errors + int'(edges != 24));

    // Cycle table, with and without the flip
    check_table("cycle table at -0.1 V", -0.1);
    check_table("cycle table at +0.25 V", 0.25);
    check_table("cycle table at -0.5 LSB", -0.5 * Lsb);

    // Codes
    check_code("worked example -0.1 V", -0.1, 106);
    check_code("+0.5 LSB", 0.5 * Lsb, 128);
    check_code("-0.5 LSB", -0.5 * Lsb, 127);
    check_code("over-range +0.7 V", 0.7, 255);
    check_code("over-range -0.7 V", -0.7, 0);

    errors = 0;
    for (int k = 0; k < 256; k++) begin
      convert((k + 0.5) * Lsb - 0.6, code);
      if (code != k) begin
        errors++;
        if (errors <= 4) $display("  code centre %0d gave %0d", k, code);
      end
    end
    report("every code centre", errors);

    errors = 0;
    for (int k = 1; k < 256; k++) begin
      convert((k + 0.05) * Lsb - 0.6, code);
      if (code != k) errors++;
      convert((k - 0.05) * Lsb - 0.6, code);
      if (code != k - 1) errors++;
    end
    report("every transition at +-0.05 LSB", errors);

    // Test mode entered mid-conversion, then left
    test_entry("test mode entered in cycle 7", 7, 0.25);
    test_entry("test mode entered in cycle 5 with FLIP high", 5, -0.1);

    // Power-down in mid-conversion with FLIP high, then a second wake
    repeat (8) high_phase();
    errors = int'(flip !== 1'b1);
    en = 1'b0;
    #1;
    errors += power_down_errors();
    #20;
    en = 1'b1;
    edges = 0;
    for (int n = 1; n <= 40 && edges == 0; n++) begin
      high_phase();
      if (dvalid === 1'b1) edges = n;
    end
    if (edges != 24) $display("  first dvalid at edge %0d, expected 24", edges);
    report("power-down mid-conversion and second wake", errors + int'(edges != 24));

    $display("  %0d strobes, %0d FLIP rises, %0d with the physical DAC negative or FLIP rising on a rail",
             strobes, flip_rises, flip_errors);
    report("physical DAC never negative, FLIP rises with every plate on VCM",
           flip_errors + int'(strobes == 0) + int'(flip_rises == 0));

    $display("tb_sar_ctrl: %0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #20ms;
    $display("tb_sar_ctrl: timeout");
    $display("tb_sar_ctrl: %0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
