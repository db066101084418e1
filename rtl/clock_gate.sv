`timescale 1ns / 1ps

// Latch-based clock gate, the kit's sg13g2_lgcp_1 in synthesis
module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gclk
);

`ifdef SG13G2_CELLS
  sg13g2_lgcp_1 gate (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gclk)
  );
`else
  logic enable_latched;

  // The latch is open while clk is low, so enable may settle at any time in
  // the low phase and gclk never carries a partial pulse.
  always_latch
    if (!clk) enable_latched = enable;

  assign gclk = clk & enable_latched;
`endif

endmodule
