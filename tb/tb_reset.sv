`timescale 1ns / 1ps

// Reset test: every output of sar_ctrl is known once EN has been low
module tb_reset;
  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       test = 1'b0;
  logic       cmp = 1'b0;
  logic       sample, dacrst, flip, latch, dvalid, dtest;
  logic [6:0] sel_rh, sel_rl;
  logic [7:0] dout;

  sar_ctrl dut (.*);

  always #31.25 clk = ~clk;

  function automatic int unknown_outputs();
    int count = 0;
    logic [27:0] outputs;
    outputs = {sample, dacrst, flip, latch, sel_rh, sel_rl, dout, dvalid, dtest};
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  int worst = 0;
  int seed = 7;

  initial begin
    // EN low for two clock cycles, with the flops starting unknown
    repeat (2) @(posedge clk);
    #1 worst = unknown_outputs();
    $display("after reset: %0d unknown outputs", worst);

    // then a whole wake and three conversions, checked on every edge
    en = 1'b1;
    repeat (10 + 3 * 16) begin
      @(negedge clk) cmp = $urandom(seed) & 1;
      @(posedge clk) #1 if (unknown_outputs() > worst) worst = unknown_outputs();
    end
    $display("unknown_outputs = %0d", worst);
    $finish;
  end
endmodule
