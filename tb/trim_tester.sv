`timescale 1ns / 1ps

// Production offset trim: binary search of TRIM by majority vote on DTEST
module trim_tester #(
  parameter int EnterAfter = 0,
  parameter int StartWait = 32,
  parameter int Settle    = 4,
  parameter int Votes     = 7,
  parameter bit AutoStart = 1'b1
) (
  input  logic       clk,
  input  logic       dtest,
  output logic       test,
  output logic [4:0] trim,
  output logic       done
);

  logic input_fault = 1'b0;

  // EnterAfter holds TEST low for that many clocks first, so that a bench can
  // enter test mode in the middle of a running conversion.
  initial begin
    test = EnterAfter == 0;
    trim = 5'd16;
    done = 1'b0;
    if (AutoStart) search();
  end

  // Raising TRIM raises the comparator threshold, so a majority of ones at
  // VCM keeps the trial bit. A vote that reads x or z ends the search with
  // done low, because a floating DTEST would otherwise count as zeros.
  task automatic search();
    logic [4:0] code;
    int         ones;

    done        <= 1'b0;
    input_fault  = 1'b0;
    code         = '0;
    if (EnterAfter > 0) begin
      repeat (EnterAfter) @(posedge clk);
      test <= 1'b1;
    end
    repeat (StartWait) @(posedge clk);

    for (int b = 4; b >= 0; b--) begin
      trim <= code | 5'(1 << b);
      repeat (Settle) @(posedge clk);

      ones = 0;
      repeat (Votes) begin
        @(posedge clk);
        if ($isunknown(dtest)) input_fault = 1'b1;
        else if (dtest) ones++;
      end

      if (input_fault) begin
        $display("trim_tester: DTEST is unknown, no code written");
        return;
      end
      if (2 * ones > Votes) code[b] = 1'b1;
    end

    trim <= code;
    done <= 1'b1;
    $display("trim_code = %0d", code);
  endtask

endmodule

// Controller and tester in one top level. ngspice runs a single Icarus
// d_cosim instance per process, so a transistor deck that trims through
// DTEST needs both in one .vvp.
module trim_station #(
  parameter int EnterAfter = 0,
  parameter int StartWait = 32,
  parameter int Settle    = 4,
  parameter int Votes     = 7,
  parameter bit AutoStart = 1'b1
) (
  input  logic       clk,
  input  logic       en,
  input  logic       cmp,
  output logic       sample,
  output logic       dacrst,
  output logic       flip,
  output logic       latch,
  output logic [6:0] sel_rh,
  output logic [6:0] sel_rl,
  output logic [7:0] dout,
  output logic       dvalid,
  output logic       dtest,
  output logic       test,
  output logic [4:0] trim,
  output logic       done
);

  sar_ctrl controller (
    .clk, .en, .test, .cmp,
    .sample, .dacrst, .flip, .latch, .sel_rh, .sel_rl, .dout, .dvalid, .dtest
  );

  trim_tester #(
    .EnterAfter (EnterAfter),
    .StartWait (StartWait),
    .Settle    (Settle),
    .Votes     (Votes),
    .AutoStart (AutoStart)
  ) tester (
    .clk, .dtest, .test, .trim, .done
  );

endmodule
