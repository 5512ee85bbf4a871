// =============================================================================
// mixer_logic.sv : digital block beside the analog IP
// =============================================================================
`timescale 1ns / 1ps

module mixer_logic (
  input  logic       test_clk,
  input  logic       test_en,
  input  logic [1:0] gain,
  output logic       lo_sel,
  output logic       test_p,
  output logic       test_n,
  output logic [2:0] leg_on
);

  test_seq sequencer (
    .test_clk,
    .test_en,
    .lo_sel,
    .test_p,
    .test_n
  );

  gain_decoder decoder (
    .gain,
    .test_en,
    .leg_on
  );

endmodule
