// =============================================================================
// gain_decoder.sv : GAIN code to attenuator leg enables
// =============================================================================
`timescale 1ns / 1ps

module gain_decoder (
  input  logic [1:0] gain,
  input  logic       test_en,
  output logic [2:0] leg_on
);

  // No flop here: in normal operation the logic block is held in reset by
  // TEST_EN and has no clock, so a registered code would never load. Test
  // mode forces code 0, because test-mode gain is compared with the full gain.
  // The thermometer is written as equations rather than a case, so that an
  // unknown code shows as unknown legs in simulation.
  logic [2:0] thermometer;

  assign thermometer = {gain[1] & gain[0], gain[1], gain[1] | gain[0]};
  assign leg_on      = test_en ? 3'b000 : thermometer;

endmodule
