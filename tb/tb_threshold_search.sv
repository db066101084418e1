`timescale 1ns / 1ps

// threshold_search against a comparator whose threshold lies between two codes
module tb_threshold_search;

  localparam real Period    = 62.5;
  localparam int  Bits      = 9;
  localparam int  StartWait = 3;
  localparam int  Settle    = 2;
  localparam int  Window    = Settle + Bits;

  logic            clk = 1'b0;
  logic            decision = 1'b0;
  logic [Bits-1:0] code;

  int passed = 0;
  int failed = 0;

  threshold_search #(.Bits(Bits), .StartWait(StartWait), .Settle(Settle)) search (
    .clk, .decision, .code
  );

  always #(Period / 2.0) clk = !clk;

  // Comparator model: the strobe on the falling edge reads 1 when the code is
  // above the threshold, and the latch holds it until the next strobe.
  int threshold = 0;

  always @(negedge clk) decision <= int'(code) > threshold;

  // Each window ends on the largest code that reads 0, and the next window
  // starts from mid-code.
  task automatic window(int expected);
    threshold = expected;
    repeat (Window - 1) @(posedge clk);
    #1;
    if (code === Bits'(expected)) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL threshold %0d: the window ended on code %0d", expected, code);
    end
    @(posedge clk);
    #1;
    if (code === Bits'(1 << (Bits - 1))) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL the window after threshold %0d started from code %0d", expected, code);
    end
  endtask

  // Without Final a window is one clock shorter, and its trials alone must
  // hold the largest code that reads 0 and the one above it.
  localparam int ShortWindow = Settle + Bits - 1;

  logic            short_decision = 1'b0;
  logic [Bits-1:0] short_code;
  int              short_threshold = 0;
  int              highest_zero, lowest_one;
  bit              counting = 1'b0;

  threshold_search #(.Bits(Bits), .StartWait(StartWait), .Settle(Settle), .Final(1'b0)) short_search (
    .clk, .decision(short_decision), .code(short_code)
  );

  always @(negedge clk) begin
    short_decision <= int'(short_code) > short_threshold;
    if (counting && int'(short_code) > short_threshold && int'(short_code) < lowest_one) lowest_one = short_code;
    if (counting && int'(short_code) <= short_threshold && int'(short_code) > highest_zero) highest_zero = short_code;
  end

  // The first strobe of a window only settles, so counting starts a clock in.
  task automatic short_window(int expected);
    short_threshold = expected;
    highest_zero    = -1;
    lowest_one      = 1 << Bits;
    @(posedge clk);
    #1;
    counting = 1'b1;
    repeat (ShortWindow - 1) @(posedge clk);
    #1;
    counting = 1'b0;
    if (highest_zero == expected && lowest_one == expected + 1) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL threshold %0d without Final: trials read 0 up to %0d and 1 from %0d",
               expected, highest_zero, lowest_one);
    end
    if (short_code === Bits'(1 << (Bits - 1))) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL the short window after threshold %0d started from code %0d", expected, short_code);
    end
  endtask

  bit long_done = 1'b0;

  initial begin
    repeat (StartWait) @(posedge clk);
    #1;
    window(171);
    window(256);
    window(255);
    window(0);
    window(510);
    window(3);
    long_done = 1'b1;
  end

  initial begin
    repeat (StartWait) @(posedge clk);
    #1;
    short_window(171);
    short_window(256);
    short_window(255);
    short_window(1);
    short_window(510);
    short_window(3);
    wait (long_done);
    $display("tb_threshold_search: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
