// =============================================================================
// mixer_logic_reset_tb.sv : unknown-output test from time zero
// =============================================================================
`timescale 1ns / 1ps

module mixer_logic_reset_tb;

  logic test_clk;
  logic test_en;
  logic [1:0] gain;
  logic lo_sel, test_p, test_n;
  logic [2:0] leg_on;

  logic [5:0] outputs;
  int unknown_outputs = 0;
  int samples         = 0;

  mixer_logic dut (.test_clk, .test_en, .gain, .lo_sel, .test_p, .test_n, .leg_on);

  // ---------------------------------------------------------------------------
  // Power-up stimulus
  // ---------------------------------------------------------------------------
  // The clock is left unknown for the first 250 ns, as a tester that is not
  // yet driving it, while TEST_EN is low from time zero. GAIN is a static pin,
  // driven at code 3 from time zero.
  initial begin
    test_en = 1'b0;
    gain    = 2'd3;
    #250;
    test_clk = 1'b0;
    forever #50 test_clk = ~test_clk;
  end

  initial begin
    #1030;
    test_en = 1'b1;
    #2400;
    test_en = 1'b0;
    #500;
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_samples = %0d", samples);
    $finish;
  end

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  // Every output change is checked, and a sampler every nanosecond from 1 ps
  // catches an output that is unknown from the start and never changes. The
  // 1 ps offset lets the time-zero reset land first. The outputs go
  // through a vector first because Icarus 13 reports $isunknown of a
  // concatenation as 1 whatever its bits are.
  assign outputs = {lo_sel, test_p, test_n, leg_on};

  // At time zero the decoder's outputs settle ahead of the reset's
  // non-blocking updates, so changes count from then on and the sampler
  // covers time zero itself.
  always @(outputs) begin
    if ($time > 0 && $isunknown(outputs)) unknown_outputs++;
  end

  initial begin
    #0.001;
    forever begin
      samples++;
      if ($isunknown(outputs)) unknown_outputs++;
      #1;
    end
  end

endmodule
