// =============================================================================
// test_seq.sv : production test sequencer of the mixer
// =============================================================================
`timescale 1ns / 1ps

module test_seq (
  input  logic test_clk,
  input  logic test_en,
  output logic lo_sel,
  output logic test_p,
  output logic test_n
);

  localparam logic [3:0] LAST_STEP = 4'd11;

  logic [1:0] release_sync;
  logic       running;
  logic [3:0] step;

  // ---------------------------------------------------------------------------
  // Reset release
  // ---------------------------------------------------------------------------
  // TEST_EN is asynchronous to the tester clock, so its rise is taken through
  // two flops before anything counts.
  always_ff @(posedge test_clk or negedge test_en) begin
    if (!test_en) release_sync <= 2'b00;
    else          release_sync <= {release_sync[0], 1'b1};
  end

  assign running = release_sync[1];

  // ---------------------------------------------------------------------------
  // Step counter and outputs
  // ---------------------------------------------------------------------------
  // The outputs are registered so that the analog mux never sees a decode
  // glitch between states.
  always_ff @(posedge test_clk or negedge test_en) begin
    if (!test_en) begin
      step   <= 4'd0;
      lo_sel <= 1'b0;
      test_p <= 1'b0;
      test_n <= 1'b0;
    end else if (running) begin
      lo_sel <= 1'b1;
      test_p <= (step < 4'd8);
      test_n <= (step < 4'd4) || (step > 4'd7);
      step   <= (step == LAST_STEP) ? 4'd0 : step + 4'd1;
    end
  end

endmodule
