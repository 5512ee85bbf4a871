// =============================================================================
// test_seq_tb.sv : self-checking testbench of the test sequencer
// =============================================================================
`timescale 1ns / 1ps

module test_seq_tb;

  localparam real PERIOD = 100.0;

  logic test_clk = 1'b0;
  logic test_en;
  logic clock_on = 1'b1;
  logic lo_sel, test_p, test_n;

  int checks   = 0;
  int failures = 0;
  int unknowns = 0;

  test_seq dut (.test_clk, .test_en, .lo_sel, .test_p, .test_n);

  // ---------------------------------------------------------------------------
  // Tester clock, 10 MHz, can be stopped
  // ---------------------------------------------------------------------------
  always begin
    #(PERIOD / 2);
    if (clock_on) test_clk = ~test_clk;
  end

  // ---------------------------------------------------------------------------
  // Reference model
  // ---------------------------------------------------------------------------
  // Counts rising clock edges since TEST_EN rose. Two edges pass the release
  // flops, the third shows step 0, and the 12-step series repeats from there.
  int edges_since_enable = 0;

  always @(posedge test_clk or negedge test_en) begin
    if (!test_en) edges_since_enable <= 0;
    else          edges_since_enable <= edges_since_enable + 1;
  end

  function automatic logic [2:0] expected(input int edges, input logic enabled);
    int position;
    if (!enabled || edges < 3) return 3'b000;
    position = (edges - 3) % 12;
    if (position < 4) return 3'b111;
    if (position < 8) return 3'b110;
    return 3'b101;
  endfunction

  task automatic check(input string what);
    logic [2:0] want, got;
    want = expected(edges_since_enable, test_en);
    got  = {lo_sel, test_p, test_n};
    checks++;
    if ($isunknown(got)) unknowns++;
    if (got !== want) begin
      failures++;
      $display("MISMATCH at %0t ns (%s): lo_sel test_p test_n = %b, expected %b", $time, what, got, want);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sampling
  // ---------------------------------------------------------------------------
  // Outputs are compared in the middle of each low clock phase, a quarter
  // period before the next rising edge.
  always @(negedge test_clk) begin
    #(PERIOD / 4);
    check("clock low");
  end

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  task automatic wait_edges(input int count);
    repeat (count) @(posedge test_clk);
  endtask

  task automatic enable_between_edges;
    @(posedge test_clk);
    #(PERIOD * 0.3);
    test_en = 1'b1;
  endtask

  initial begin
    test_en = 1'b0;

    // held in reset with the clock running
    wait_edges(5);

    // first entry: the whole series twice
    enable_between_edges();
    wait_edges(2 + 12 * 2);

    // TEST_EN falls in the middle of POS with the clock running
    wait_edges(6);
    #(PERIOD * 0.2);
    test_en = 1'b0;
    #1;
    check("fall in POS, clock running");
    wait_edges(4);

    // second entry, then a fall in POS with the clock stopped
    enable_between_edges();
    wait_edges(2 + 12 + 5);
    #(PERIOD * 0.3);
    clock_on = 1'b0;
    #(PERIOD * 3);
    check("clock stopped in POS");
    test_en = 1'b0;
    #1;
    check("fall in POS, clock stopped");
    #(PERIOD * 2);
    check("reset, clock stopped");

    // clock back, still in reset
    clock_on = 1'b1;
    wait_edges(4);

    // third entry after the stopped-clock exit
    enable_between_edges();
    wait_edges(2 + 12);
    #(PERIOD * 0.3);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("unknown_samples = %0d", unknowns);
    $finish;
  end

endmodule
