* ==============================================================================
* mixer_top.spice : the whole down-conversion mixer
* ==============================================================================
.subckt mixer_top VDD VSS RF_P RF_N LO_P LO_N IF_P IF_N LO_SEL TEST_P TEST_N LEG_ON_A LEG_ON_B LEG_ON_C

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
Xbias   VDD VSS ib_lo ib_core ib_if ib_bank                        bias_ref

* ------------------------------------------------------------------------------
* Signal path
* ------------------------------------------------------------------------------
Xlobuf  VDD VSS LO_P LO_N LO_SEL TEST_P TEST_N rfcm ib_lo lob_p lob_n  lo_buffer
Xcore   VDD VSS RF_P RF_N lob_p lob_n ib_core rfcm out_p out_n leg_a leg_b leg_c  mixer_core
Xifbuf  VDD VSS out_p out_n ib_if IF_P IF_N                       if_buffer

* ------------------------------------------------------------------------------
* Gain control
* ------------------------------------------------------------------------------
Xbank   VDD VSS ib_bank LEG_ON_A LEG_ON_B LEG_ON_C leg_a leg_b leg_c  bank_bias

* ------------------------------------------------------------------------------
* Wire estimates between blocks
* ------------------------------------------------------------------------------
Cwlobp  lob_p   VSS     20f  $ wire estimate, LO buffer to quad, 150 um
Cwlobn  lob_n   VSS     20f  $ wire estimate, LO buffer to quad, 150 um
Cwoutp  out_p   VSS     10f  $ wire estimate, core to IF buffer, 80 um
Cwoutn  out_n   VSS     10f  $ wire estimate, core to IF buffer, 80 um
Cwrfcm  rfcm    VSS     5f   $ wire estimate, RF common-mode sense
Cwiblo  ib_lo   VSS     15f  $ wire estimate, bias line, 200 um
Cwibco  ib_core VSS     15f  $ wire estimate, bias line, 200 um
Cwibif  ib_if   VSS     15f  $ wire estimate, bias line, 200 um
Cwibbk  ib_bank VSS     15f  $ wire estimate, bias line, 200 um

.ends mixer_top
