`timescale 1ns / 1ps

// Conversion control for the 8-bit FlipDAC SAR. A 4-bit cycle counter runs the
// 16-cycle conversion: four sampling cycles, the d7 decision, a cycle of its
// own for FLIP with a strobe whose decision is not used, C6..C0 switched one a
// cycle with d6..d0 strobed on the low clock phase, the result in cycle 13 and
// two idle cycles. EN low resets everything at once, and its rise is
// synchronised and followed by an 8-cycle wake delay.
module sar_ctrl (
  input  logic       clk,
  input  logic       en,
  input  logic       test,
  input  logic       cmp,
  output logic       sample,
  output logic       dacrst,
  output logic       flip,
  output logic       latch,
  output logic [6:0] sel_rh,
  output logic [6:0] sel_rl,
  output logic [7:0] dout,
  output logic       dvalid,
  output logic       dtest
);

  localparam logic [3:0] WakeStart   = 4'd7;
  localparam logic [3:0] LastCycle   = 4'd15;
  localparam logic [3:0] MsbCycle    = 4'd4;
  localparam logic [3:0] FlipCycle   = 4'd5;
  localparam logic [3:0] LsbCycle    = 4'd12;
  localparam logic [3:0] ResultCycle = 4'd13;

  // Enable synchroniser
  // Asserted asynchronously, released two clock edges after en rises. Its
  // output is the reset of every other flop.
  logic [1:0] en_sync;
  logic       rst_n;

  always_ff @(posedge clk or negedge en)
    if (!en) en_sync <= 2'b00;
    else     en_sync <= {en_sync[0], 1'b1};

  assign rst_n = en_sync[1];

  // Cycle counter, wake delay and test state
  // The counter starts at 7 and counts 8..15 with run low as the wake delay.
  // Test mode holds the counter at 0 with run low, a state the wake never
  // reaches, so the strobe enable needs no flop of its own. Leaving test
  // changes two bits and restarts the conversion at cycle 1.
  logic [3:0] cycle;
  logic       run;
  logic       testing;

  assign testing = !run && cycle == 4'd0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycle <= WakeStart;
      run   <= 1'b0;
    end else if (test && (run || testing || cycle == LastCycle)) begin
      cycle <= 4'd0;
      run   <= 1'b0;
    end else begin
      cycle <= cycle + 4'd1;
      if (cycle == LastCycle || testing) run <= 1'b1;
    end

  logic tracking;
  logic deciding;

  assign tracking = cycle[3:2] == 2'b00;
  assign deciding = testing || (run && cycle >= MsbCycle && cycle <= LsbCycle);

  // Latch strobe
  // A clock gate on the inverted clock samples the enable while the clock is
  // high, so LATCH carries whole low phases only. EN low ends a strobe at once.
  logic strobe;

  clock_gate strobe_gate (
    .clk    (!clk),
    .enable (deciding),
    .gclk   (strobe)
  );

  assign latch = strobe && rst_n;

  // Decision register and DAC switch state
  // d7 waits in flipped through cycle 5, and at the edge that ends cycle 5 it
  // becomes the switch state of C6. At the edge that ends cycle 11 - k, the
  // decision of that cycle becomes the switch state of C(k). Everything is
  // cleared at the start of cycle 0 and on entering test mode.
  logic [6:0] rail_high;
  logic [6:0] rail_low;
  logic       flipped;
  logic       sar_load;
  logic       sar_clk;

  assign sar_load = testing || (run && (test || cycle == LastCycle
                    || (cycle >= MsbCycle && cycle <= LsbCycle - 4'd1)));

  clock_gate sar_gate (
    .clk    (clk),
    .enable (sar_load),
    .gclk   (sar_clk)
  );

  always_ff @(posedge sar_clk or negedge rst_n)
    if (!rst_n) begin
      rail_high <= '0;
      rail_low  <= '0;
      flipped   <= 1'b0;
    end else if (test || testing || cycle == LastCycle) begin
      rail_high <= '0;
      rail_low  <= '0;
      flipped   <= 1'b0;
    end else if (cycle == MsbCycle) begin
      flipped <= !cmp;
    end else if (cycle == FlipCycle) begin
      rail_high[6] <= !flipped;
      rail_low[6]  <= flipped;
    end else begin
      for (int k = 0; k < 6; k++)
        if (cycle == 4'(11 - k)) begin
          rail_high[k] <= cmp;
          rail_low[k]  <= !cmp;
        end
    end

  // Output register
  logic dout_load;
  logic dout_clk;

  assign dout_load = run && !test && cycle == LsbCycle;

  clock_gate dout_gate (
    .clk    (clk),
    .enable (dout_load),
    .gclk   (dout_clk)
  );

  always_ff @(posedge dout_clk or negedge rst_n)
    if (!rst_n) dout <= '0;
    else        dout <= {rail_high, cmp};

  // Analog controls
  // Test forces the DAC to zero and both samplers to VCM without waiting for
  // a clock edge, whatever cycle the conversion was in. TEST has no
  // synchroniser, so it must change clear of the rising clock edge.
  assign sample = (run || testing) && (test || tracking);
  assign dacrst = !run || test || tracking;
  assign sel_rh = test ? 7'd0 : rail_high;
  assign sel_rl = test ? 7'd0 : rail_low;
  assign flip   = !test && flipped;

  assign dvalid = run && !test && cycle == ResultCycle;
  assign dtest  = (run || testing) && cmp;

endmodule
