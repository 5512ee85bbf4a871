* ==============================================================================
* mixer_top_model.spice : the model in place of mixer_top
* ==============================================================================
* The including deck gives the card mixer_fit. The test-mode pins, the leg
* enables and the supply do not reach the model, which takes the GAIN code as
* a parameter of its card.
.subckt mixer_top VDD VSS RF_P RF_N LO_P LO_N IF_P IF_N LO_SEL TEST_P TEST_N LEG_ON_A LEG_ON_B LEG_ON_C
Nmixer  RF_P RF_N LO_P LO_N IF_P IF_N load VSS  mixer_fit
.ends mixer_top
