`timescale 1ns / 1ps

// trim_tester through sar_ctrl against a behavioural comparator with a trim DAC
module tb_trim_tester;

  localparam real Period    = 62.5;
  localparam real TrimStep  = 1.97e-3;
  localparam int  TrimDelay = 3;

  logic       clk = 1'b0;
  logic       en  = 1'b0;
  logic       cmp = 1'b0;
  logic       sample, dacrst, flip, latch, dvalid, dtest, test, done;
  logic [6:0] sel_rh, sel_rl;
  logic [7:0] dout;
  logic [4:0] trim;

  int passed = 0;
  int failed = 0;

  trim_station #(.AutoStart(1'b0)) station (
    .clk, .en, .cmp,
    .sample, .dacrst, .flip, .latch, .sel_rh, .sel_rl, .dout, .dvalid, .dtest,
    .test, .trim, .done
  );

  always #(Period / 2.0) clk = !clk;

  // Comparator model
  // The threshold is (code - 15.5) steps, so untrimmed sits midway between
  // codes 15 and 16. The trim reaches the threshold TrimDelay cycles late to
  // stand in for the trim DAC settling.
  real  offset       = 0.0;
  real  noise_rms    = 0.0;
  bit   cmp_floating = 1'b0;
  int   unsigned state = 32'd12345;
  logic [4:0] trim_pipe [TrimDelay];

  always @(posedge clk) begin
    trim_pipe[0] <= trim;
    for (int i = 1; i < TrimDelay; i++) trim_pipe[i] <= trim_pipe[i - 1];
  end

  function automatic real uniform();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return (real'(state) + 1.0) / 4294967297.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  always @(posedge latch) begin
    real threshold, noise;
    threshold = (real'(trim_pipe[TrimDelay - 1]) - 15.5) * TrimStep;
    noise     = noise_rms > 0.0 ? noise_rms * gaussian() : 0.0;
`ifdef VERILATOR
    cmp <= #3 (offset + noise > threshold);
`else
    if (cmp_floating) cmp <= #3 1'bz;
    else              cmp <= #3 (offset + noise > threshold);
`endif
  end

  function automatic int expected_code(input real v);
    int code;
    code = $rtoi($floor(v / TrimStep + 15.5));
    if (code < 0) code = 0;
    if (code > 31) code = 31;
    return code;
  endfunction

  task automatic report(input string name, input bit ok);
    if (ok) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  task automatic trim_once(input real v, output int code, output bit finished);
    offset = v;
    station.tester.search();
    @(posedge clk);
    finished = done === 1'b1;
    code     = finished ? int'(trim) : -1;
  endtask

  task automatic check_trim(input string name, input real v, input int expected);
    int code;
    bit finished;
    trim_once(v, code, finished);
    if (code != expected)
      $display("  %s: offset %0.2f mV gave code %0d, expected %0d", name, v * 1e3, code, expected);
    report(name, finished && code == expected);
  endtask

  initial begin
    int first, second, code;
    bit finished, ok;

    for (int i = 0; i < TrimDelay; i++) trim_pipe[i] = '0;
    #100;
    en = 1'b1;

    // Known offsets of both signs
    check_trim("+11.3 mV lands on 21", 11.3e-3, 21);
    check_trim("-7.9 mV lands on 11", -7.9e-3, 11);
    if (expected_code(11.3e-3) != 21 || expected_code(-7.9e-3) != 11)
      $display("  reference code formula disagrees with the typed codes");

    // Both orders
    trim_once(11.3e-3, first, finished);
    ok = finished;
    trim_once(-7.9e-3, second, finished);
    ok &= finished;
    report("positive then negative", ok && first == 21 && second == 11);
    trim_once(-7.9e-3, first, finished);
    ok = finished;
    trim_once(11.3e-3, second, finished);
    ok &= finished;
    report("negative then positive", ok && first == 11 && second == 21);

    // Small offsets either side of untrimmed
    check_trim("+0.5 mV lands on 15", 0.5e-3, 15);
    check_trim("-0.4 mV lands on 15", -0.4e-3, 15);
    check_trim("+1.3 mV lands on 16", 1.3e-3, 16);

    // Beyond the trim range
    check_trim("+45 mV ends at 31", 45.0e-3, 31);
    check_trim("-45 mV ends at 0", -45.0e-3, 0);

    // Noise of 0.55 mV rms flips about 20% of the decisions at the last
    // trial of the +11.3 mV case, which sits 0.47 mV from its threshold.
    noise_rms = 0.55e-3;
    check_trim("+11.3 mV with 0.55 mV rms noise", 11.3e-3, 21);
    check_trim("-7.9 mV with 0.55 mV rms noise", -7.9e-3, 11);
    noise_rms = 0.0;

    // Floating DTEST must not produce a code
    // This case runs in Icarus only, since a two-state simulator has no z.
`ifdef VERILATOR
    $display("NOT RUN floating comparator output writes no code (two-state simulator)");
`else
    cmp_floating = 1'b1;
    trim_once(5.0e-3, code, finished);
    report("floating comparator output writes no code", !finished);
    cmp_floating = 1'b0;
`endif

    $display("tb_trim_tester: %0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #5ms;
    $display("tb_trim_tester: timeout");
    $display("tb_trim_tester: %0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
