* ==============================================================================
* lo_buffer.spice : limiting LO buffer with test mux
* ==============================================================================

.subckt lo_buffer VDD VSS LO_P LO_N LO_SEL TEST_P TEST_N RFCM IBIAS LOB_P LOB_N

* ------------------------------------------------------------------------------
* Bias mirrors
* ------------------------------------------------------------------------------
XMBIAS  IBIAS     IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4   L=0.5 nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 50 uA input diode
XMTAIL1 tail1     IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=32  L=0.5 nf=8  ad=9.28  as=9.28  pd=68.64  ps=68.64  $ 0.4 mA, 8x
XMTAIL2 sink2     IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=48  L=0.5 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96 $ 0.6 mA, 12x
XMTAIL3 sink3     IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=128 L=0.5 nf=32 ad=37.12 as=37.12 pd=274.56 ps=274.56 $ 1.6 mA, 32x
XMTAIL4 tail4     IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=192 L=0.5 nf=48 ad=55.68 as=55.68 pd=411.84 ps=411.84 $ fixed 2.4 mA of the output tail
XMTAILE amp_tail  IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2   L=0.5 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 25 uA error amplifier

* ------------------------------------------------------------------------------
* Termination and AC coupling
* ------------------------------------------------------------------------------
XRTERM  LO_P    LO_N    VSS sky130_fd_pr__res_high_po w=5.73 l=0.51  $ 102 ohm differential, shortest body the rules allow
XCACP   LO_P    gate_p      sky130_fd_pr__cap_mim_m3_1 w=20 l=20     $ 0.8 pF, 10 MHz corner with 20k
XCACN   LO_N    gate_n      sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XRBIASP gate_p  lo_bias VSS sky130_fd_pr__res_high_po w=0.35 l=19.1  $ 20k
XRBIASN gate_n  lo_bias VSS sky130_fd_pr__res_high_po w=0.35 l=19.1  $ 20k
XRDIVT  VDD     lo_bias VSS sky130_fd_pr__res_high_po w=0.35 l=19.1  $ 20k over 52k gives 1.30 V
XRDIVB  lo_bias VSS     VSS sky130_fd_pr__res_high_po w=0.35 l=51.22 $ 52k
XCDEC   lo_bias VSS         sky130_fd_pr__cap_mim_m3_1 w=20 l=20     $ 0.8 pF

* ------------------------------------------------------------------------------
* Input inverters
* ------------------------------------------------------------------------------
XMSELN  select_n LO_SEL   VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSELP  select_n LO_SEL   VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSEL2N select_p select_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSEL2P select_p select_n VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTPN   test_p_n TEST_P   VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTPP   test_p_n TEST_P   VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTNN   test_n_n TEST_N   VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTNP   test_n_n TEST_N   VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Input mux
* ------------------------------------------------------------------------------
* Each test device pulls down the side opposite to its input, so POS gives
* LOB_P high. HOLD turns both off and leaves the stage balanced at VDD.
XMSWLO  lo_source   select_n tail1       VSS sky130_fd_pr__nfet_01v8 W=8  L=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ tail switch, LO path
XMSWTST test_source select_p tail1       VSS sky130_fd_pr__nfet_01v8 W=8  L=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ tail switch, test path
XMLOP   stage1_n    gate_p   lo_source   VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ wide for gain at 0 dBm
XMLON   stage1_p    gate_n   lo_source   VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMTSTP  stage1_p    test_p_n test_source VSS sky130_fd_pr__nfet_01v8 W=4  L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ static levels only
XMTSTN  stage1_n    test_n_n test_source VSS sky130_fd_pr__nfet_01v8 W=4  L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XR1P    VDD         stage1_p VSS sky130_fd_pr__res_high_po w=1.41 l=5.3 $ 1.5k, 0.6 V swing
XR1N    VDD         stage1_n VSS sky130_fd_pr__res_high_po w=1.41 l=5.3

* ------------------------------------------------------------------------------
* Limiting stages
* ------------------------------------------------------------------------------
* HOLD (LO_SEL and both test inputs high) opens these tail switches, so
* stages 2 and 3 idle at VDD and the output pair sees equal gates. A balanced
* stage 2 would otherwise amplify LO coupled through the idle LO pair. The
* select_n switch keeps the tails closed in LO mode whatever the test inputs do.
XMHOLD2S tail2 select_n sink2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ on unless HOLD
XMHOLD2P tail2 test_p_n sink2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMHOLD2N tail2 test_n_n sink2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMHOLD3S tail3 select_n sink3 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 1.6 mA at about 30 mV
XMHOLD3P tail3 test_p_n sink3 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMHOLD3N tail3 test_n_n sink3 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

XM2P    stage2_n stage1_p tail2 VSS sky130_fd_pr__nfet_01v8 W=8  L=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM2N    stage2_p stage1_n tail2 VSS sky130_fd_pr__nfet_01v8 W=8  L=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XR2P    VDD      stage2_p VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1k, 0.6 V swing
XR2N    VDD      stage2_n VSS sky130_fd_pr__res_high_po w=1.41 l=3.13

XM3P    stage3_n stage2_p tail3 VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48
XM3N    stage3_p stage2_n tail3 VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48
XR3P    VDD      stage3_p VSS sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 ohm, 0.8 V swing cuts the output pair off
XR3N    VDD      stage3_n VSS sky130_fd_pr__res_high_po w=2.85 l=3.13

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
XM4P    LOB_N     stage3_p tail4 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ 8 mA tail, sized for the stage 3 swing
XM4N    LOB_P     stage3_n tail4 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
XR4P1   load_top  LOB_P    VSS sky130_fd_pr__res_high_po w=5.73 l=1.81 $ two 175 ohm give 87.5 ohm
XR4P2   load_top  LOB_P    VSS sky130_fd_pr__res_high_po w=5.73 l=1.81
XR4N1   load_top  LOB_N    VSS sky130_fd_pr__res_high_po w=5.73 l=1.81
XR4N2   load_top  LOB_N    VSS sky130_fd_pr__res_high_po w=5.73 l=1.81
XRTOP1  VDD       load_top VSS sky130_fd_pr__res_high_po w=5.73 l=0.51 $ eight 102 ohm in parallel, 12.7 ohm
XRTOP2  VDD       load_top VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRTOP3  VDD       load_top VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRTOP4  VDD       load_top VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRTOP5  VDD       load_top VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRTOP6  VDD       load_top VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRTOP7  VDD       load_top VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRTOP8  VDD       load_top VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
* The loop controls most of the tail. With a fixed 4.8 mA, which the bias
* scales to 7.2 mA at ff and 85 C, the output common mode could not rise to
* RFCM plus 0.27 V at 1.71 V and RF common mode 1.15 V, and M1 kept 21 mV.
XMTAILC tail4     control  VSS VSS sky130_fd_pr__nfet_01v8 W=448 L=0.5 nf=112 ad=129.92 as=129.92 pd=960.96 ps=960.96 $ about 5.6 mA set by the loop

* ------------------------------------------------------------------------------
* Output common-mode loop
* ------------------------------------------------------------------------------
* The loop holds the divided output common mode at RFCM. The divider of like
* resistors (38.8k against 10k) puts LOB at 1.37 V for RFCM at 1.10 V, 0.27 V
* above RFCM, which keeps the gm pair headroom with the 150 um quad.
XRCMP   LOB_P     cm_sense VSS sky130_fd_pr__res_high_po w=0.35 l=19.1  $ 20k
XRCMN   LOB_N     cm_sense VSS sky130_fd_pr__res_high_po w=0.35 l=19.1  $ 20k
XRCMB   cm_sense  VSS      VSS sky130_fd_pr__res_high_po w=0.35 l=38.00 $ 38.8k, centres 1.37 V against the amplifier offset
XMAMPS  amp_mirror cm_sense amp_tail VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ LVT for tail headroom at 1.1 V
XMAMPR  control    RFCM     amp_tail VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate only on RFCM, about 7 fF
XMLOADD amp_mirror amp_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLOADO control    amp_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lo_buffer
