`timescale 1ns / 1ps

// Offset bench: successive-approximation search of the comparator threshold.
// The first window starts at the StartWait-th rising clock edge and each lasts
// Settle + Bits clocks, starting from mid-code. A decision of 1 means that the
// input was above the threshold, so the trial bit is cleared. The bench reads
// the decisions and the input back from the waveform, so the code is only a
// stimulus. Without Final a window ends one clock sooner, at the edge that
// reads its last decision, and the final code is never applied: the trials
// already hold it and the code above it, so it adds no decision.
module threshold_search #(
  parameter int Bits      = 9,
  parameter int StartWait = 2,
  parameter int Settle    = 2,
  parameter bit Final     = 1'b1
) (
  input  logic            clk,
  input  logic            decision,
  output logic [Bits-1:0] code
);

  localparam logic [Bits-1:0] Middle = 1 << (Bits - 1);

  initial begin
    code = Middle;
    repeat (StartWait) @(posedge clk);

    forever begin
      code <= Middle;
      repeat (Settle) @(posedge clk);

      for (int b = Bits - 1; b >= 0; b--) begin
        if (decision === 1'b1) code[b] <= 1'b0;
        if (b > 0) code[b - 1] <= 1'b1;
        if (b > 0 || Final) @(posedge clk);
      end
    end
  end

endmodule
