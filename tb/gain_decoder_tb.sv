// =============================================================================
// gain_decoder_tb.sv : self-checking testbench of the gain decoder
// =============================================================================
`timescale 1ns / 1ps

module gain_decoder_tb;

  localparam real PERIOD = 100.0;

  logic       test_clk = 1'b0;
  logic       test_en;
  logic       clock_on = 1'b0;
  logic [1:0] gain;
  logic       lo_sel, test_p, test_n;
  logic [2:0] leg_on;

  int checks   = 0;
  int failures = 0;

  mixer_logic dut (.test_clk, .test_en, .gain, .lo_sel, .test_p, .test_n, .leg_on);

  // ---------------------------------------------------------------------------
  // Tester clock, stopped unless a test-mode check runs
  // ---------------------------------------------------------------------------
  always begin
    #(PERIOD / 2);
    if (clock_on) test_clk = ~test_clk;
  end

  // ---------------------------------------------------------------------------
  // Reference model
  // ---------------------------------------------------------------------------
  // Code k closes the first k legs, and test mode always runs at code 0.
  function automatic logic [2:0] expected(input logic [1:0] code, input logic enabled);
    if (enabled) return 3'b000;
    return 3'((1 << code) - 1);
  endfunction

  task automatic check(input string what);
    logic [2:0] want;
    want = expected(gain, test_en);
    checks++;
    if (leg_on !== want) begin
      failures++;
      $display("MISMATCH at %0t ns (%s): gain %b test_en %b leg_on %b, expected %b",
               $time, what, gain, test_en, leg_on, want);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  initial begin
    test_en = 1'b0;
    gain    = 2'd0;
    #10;

    // normal operation: sequencer in reset, no clock, every code both ways
    for (int code = 0; code < 4; code++) begin
      gain = 2'(code);
      #10;
      check("TEST_EN low, clock stopped");
    end
    for (int code = 3; code >= 0; code--) begin
      gain = 2'(code);
      #10;
      check("TEST_EN low, clock stopped, falling codes");
    end

    // test mode with the clock running, every code, checked on every step
    clock_on = 1'b1;
    test_en  = 1'b1;
    for (int code = 0; code < 4; code++) begin
      gain = 2'(code);
      repeat (14) begin
        @(negedge test_clk);
        check("TEST_EN high, sequence running");
      end
    end

    // test mode left in code 3: the legs close again at once, clock running
    test_en = 1'b0;
    #1;
    check("TEST_EN fall in code 3");

    // and with the clock stopped
    test_en = 1'b1;
    #(PERIOD * 5);
    clock_on = 1'b0;
    #(PERIOD * 2);
    check("TEST_EN high, clock stopped");
    test_en = 1'b0;
    #1;
    check("TEST_EN fall, clock stopped");

    $display("decoder_failures = %0d", failures);
    $display("decoder_checks = %0d", checks);
    $finish;
  end

endmodule
