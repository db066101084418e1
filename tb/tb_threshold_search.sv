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

  initial begin
    repeat (StartWait) @(posedge clk);
    #1;
    window(171);
    window(256);
    window(255);
    window(0);
    window(510);
    window(3);
    $display("tb_threshold_search: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
