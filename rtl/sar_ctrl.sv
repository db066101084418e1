`timescale 1ns / 1ps

// Conversion control for the 8-bit FlipDAC SAR. A 4-bit cycle counter runs the
// 16-cycle conversion (four sampling cycles, eight decisions strobed on the low
// clock phase, the result in cycle 12 and three idle cycles). Each decision is
// stored directly as the switch state of its capacitor, so FLIP is the rail-low
// bit of C6 and the DAC controls need no decoding. EN low resets everything
// at once, and its rise is synchronised and followed by an 8-cycle wake delay.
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

  localparam logic [3:0] WakeStart    = 4'd7;
  localparam logic [3:0] LastCycle    = 4'd15;
  localparam logic [3:0] ResultCycle  = 4'd12;

  // Enable synchroniser
  // Asserted asynchronously, released two clock edges after en rises. Its
  // output is the reset of every other flop.
  logic [1:0] en_sync;
  logic       rst_n;

  always_ff @(posedge clk or negedge en)
    if (!en) en_sync <= 2'b00;
    else     en_sync <= {en_sync[0], 1'b1};

  assign rst_n = en_sync[1];

  // Cycle counter and wake delay
  // The counter starts at 7 and counts 8..15 with run low as the wake delay.
  // While test is high it is held at cycle 0, so leaving test changes one bit.
  logic [3:0] cycle;
  logic       run;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycle <= WakeStart;
      run   <= 1'b0;
    end else if (run && test) begin
      cycle <= 4'd0;
    end else begin
      cycle <= cycle + 4'd1;
      if (cycle == LastCycle) run <= 1'b1;
    end

  logic tracking;
  logic deciding_next;

  assign tracking      = cycle[3:2] == 2'b00;
  assign deciding_next = cycle >= 4'd3 && cycle <= 4'd10;

  // Latch strobe
  logic latch_enable;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) latch_enable <= 1'b0;
    else        latch_enable <= run && (test || deciding_next);

  assign latch = !clk && latch_enable;

  // Decision register and DAC switch state
  // At the edge that ends cycle 4 + j, d(7-j) is stored as the switch state
  // of C(6-j). The register is cleared at the start of cycle 0 and at every
  // edge in test mode.
  logic [6:0] rail_high;
  logic [6:0] rail_low;
  logic       sar_load;
  logic       sar_clk;

  assign sar_load = run && (test || cycle == LastCycle || (cycle >= 4'd4 && cycle <= 4'd10));

  clock_gate sar_gate (
    .clk    (clk),
    .enable (sar_load),
    .gclk   (sar_clk)
  );

  always_ff @(posedge sar_clk or negedge rst_n)
    if (!rst_n) begin
      rail_high <= '0;
      rail_low  <= '0;
    end else if (test || cycle == LastCycle) begin
      rail_high <= '0;
      rail_low  <= '0;
    end else begin
      for (int k = 0; k < 7; k++)
        if (cycle == 4'(10 - k)) begin
          rail_high[k] <= cmp;
          rail_low[k]  <= !cmp;
        end
    end

  // Output register
  logic dout_load;
  logic dout_clk;

  assign dout_load = run && !test && cycle == ResultCycle - 4'd1;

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
  assign sample = run && (test || tracking);
  assign dacrst = !run || test || tracking;
  assign sel_rh = test ? 7'd0 : rail_high;
  assign sel_rl = test ? 7'd0 : rail_low;
  assign flip   = !test && rail_low[6];

  assign dvalid = run && !test && cycle == ResultCycle;
  assign dtest  = run && cmp;

endmodule
