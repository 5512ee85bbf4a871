* ==============================================================================
* mixer_core.spice : resistively degenerated Gilbert cell
* ==============================================================================

.subckt mixer_core VDD VSS RF_P RF_N LOB_P LOB_N IBIAS RFCM OUT_P OUT_N LEG_A LEG_B LEG_C

* ------------------------------------------------------------------------------
* Gate attenuator
* ------------------------------------------------------------------------------
* Rsh/(Rg + Rsh) is 0.77 per side: the attenuation buys input IP3 dB for dB
* from the gain margin, and the noise estimate at the slow hot crossing sets
* how far.
XRG1  RF_P   gate_p VSS sky130_fd_pr__res_high_po w=5.73 l=1.4  $ 150 ohm, two in parallel give Rg = 75 ohm
XRG2  RF_P   gate_p VSS sky130_fd_pr__res_high_po w=5.73 l=1.4  $ 150 ohm
XRG3  RF_N   gate_n VSS sky130_fd_pr__res_high_po w=5.73 l=1.4  $ 150 ohm
XRG4  RF_N   gate_n VSS sky130_fd_pr__res_high_po w=5.73 l=1.4  $ 150 ohm
XRSH1 gate_p RFCM   VSS sky130_fd_pr__res_high_po w=5.73 l=3.13 $ 250 ohm, half of Rsh; as wide as Rg so both track
XRSH2 gate_n RFCM   VSS sky130_fd_pr__res_high_po w=5.73 l=3.13 $ 250 ohm, half of Rsh; as wide as Rg so both track

* ------------------------------------------------------------------------------
* Transconductor
* ------------------------------------------------------------------------------
XM1 gm_p gate_p src_p VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=0.5 nf=20 ad=58 as=58 pd=411.6 ps=411.6 $ W L of 100 um2 for offset, 2 mA at Vdsat near 0.17 V
XM2 gm_n gate_n src_n VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=0.5 nf=20 ad=58 as=58 pd=411.6 ps=411.6 $ matches XM1

* degeneration, Rs = 8 x 424 ohm per side, 53 ohm: M7 keeps 50 mV at its
* least-headroom crossing
XRS1  src_p tail VSS sky130_fd_pr__res_high_po w=5.73 l=6.20 $ eight wide segments hold Rs mismatch near 0.2 mV
XRS2  src_p tail VSS sky130_fd_pr__res_high_po w=5.73 l=6.20
XRS3  src_p tail VSS sky130_fd_pr__res_high_po w=5.73 l=6.20
XRS4  src_p tail VSS sky130_fd_pr__res_high_po w=5.73 l=6.20
XRS5  src_p tail VSS sky130_fd_pr__res_high_po w=5.73 l=6.20
XRS6  src_p tail VSS sky130_fd_pr__res_high_po w=5.73 l=6.20
XRS7  src_p tail VSS sky130_fd_pr__res_high_po w=5.73 l=6.20
XRS8  src_p tail VSS sky130_fd_pr__res_high_po w=5.73 l=6.20
XRS9  src_n tail VSS sky130_fd_pr__res_high_po w=5.73 l=6.20
XRS10 src_n tail VSS sky130_fd_pr__res_high_po w=5.73 l=6.20
XRS11 src_n tail VSS sky130_fd_pr__res_high_po w=5.73 l=6.20
XRS12 src_n tail VSS sky130_fd_pr__res_high_po w=5.73 l=6.20
XRS13 src_n tail VSS sky130_fd_pr__res_high_po w=5.73 l=6.20
XRS14 src_n tail VSS sky130_fd_pr__res_high_po w=5.73 l=6.20
XRS15 src_n tail VSS sky130_fd_pr__res_high_po w=5.73 l=6.20
XRS16 src_n tail VSS sky130_fd_pr__res_high_po w=5.73 l=6.20

* ------------------------------------------------------------------------------
* Tail and bias
* ------------------------------------------------------------------------------
* Currents here are for 50 uA at IBIAS. The reference gives 53.75 uA, so the
* tail runs at 4.3 mA and the bleed at 1.18 mA a side.
*
* The tail sits at about 0.25 V against 0.55 V on the diode, so it carries 88
* times the diode finger rather than 80 to reach 4 mA. It is three instances
* because a low Vdsat is needed at ff_hot with the RF common mode at 1.05 V,
* and each instance stays under the 1010 um top of the model bins, which
* ngspice checks on total W without its hsa behaviour.
XM8  IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=33.75 L=0.5 nf=3  ad=9.7875 as=9.7875 pd=69.24   ps=69.24   $ 50 uA input diode, three fingers
XM7  tail  IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=990   L=0.5 nf=88 ad=287.1  as=287.1  pd=2031.04 ps=2031.04 $ a third of the 4 mA tail
XM7B tail  IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=990   L=0.5 nf=88 ad=287.1  as=287.1  pd=2031.04 ps=2031.04 $ second third
XM7C tail  IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=990   L=0.5 nf=88 ad=287.1  as=287.1  pd=2031.04 ps=2031.04 $ last third, Vdsat near 0.07 V
XCB IBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, holds the mirror gate against tail ripple at 2 LO

* ------------------------------------------------------------------------------
* Switching quad
* ------------------------------------------------------------------------------
XM3 OUT_N LOB_P gm_p VSS sky130_fd_pr__nfet_01v8_lvt W=150 L=0.35 nf=15 ad=43.5 as=43.5 pd=308.7 ps=308.7 $ W 150 trades LO and IF node load against XM1 headroom
XM4 OUT_P LOB_N gm_p VSS sky130_fd_pr__nfet_01v8_lvt W=150 L=0.35 nf=15 ad=43.5 as=43.5 pd=308.7 ps=308.7 $ matches XM3
XM5 OUT_P LOB_P gm_n VSS sky130_fd_pr__nfet_01v8_lvt W=150 L=0.35 nf=15 ad=43.5 as=43.5 pd=308.7 ps=308.7 $ matches XM3
XM6 OUT_N LOB_N gm_n VSS sky130_fd_pr__nfet_01v8_lvt W=150 L=0.35 nf=15 ad=43.5 as=43.5 pd=308.7 ps=308.7 $ matches XM3

* ------------------------------------------------------------------------------
* Loads and bleed sources
* ------------------------------------------------------------------------------
XRL1 VDD OUT_P VSS sky130_fd_pr__res_high_po w=5.73 l=7.53 $ 500 ohm, 0.9 mA
XRL2 VDD OUT_N VSS sky130_fd_pr__res_high_po w=5.73 l=7.53 $ 500 ohm, 0.9 mA

* The bleed sources see only the drop across RL, and the IF peaks take 0.17 V
* of it. L=0.35 is the compromise between their output resistance, which
* shunts RL (at L=0.25 it cost 1.7 dB of gain at ff_hot), and their Vdsat.
* RL carries the difference of the gm current and the bleed current, so its
* drop moves with the tail current. The bleed keeps at least 80 mV above
* Vdsat at every corner and RF common mode, the least at ff_hot and 1.05 V.
XM9  OUT_P bleed VDD VDD sky130_fd_pr__pfet_01v8     W=562.5 L=0.35 nf=75 ad=163.125 as=163.125 pd=1168.5  ps=1168.5  $ 1.10 mA, 25 times XM12
XM10 OUT_N bleed VDD VDD sky130_fd_pr__pfet_01v8     W=562.5 L=0.35 nf=75 ad=163.125 as=163.125 pd=1168.5  ps=1168.5  $ matches XM9
XM12 bleed bleed VDD VDD sky130_fd_pr__pfet_01v8     W=22.5  L=0.35 nf=3   ad=6.525   as=6.525   pd=46.74  ps=46.74  $ 50 uA diode
XM11 bleed IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=33.75 L=0.5  nf=3   ad=9.7875  as=9.7875  pd=69.24  ps=69.24  $ 50 uA, copy of XM8
XCP  bleed VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF bypass for the bleed gate

* ------------------------------------------------------------------------------
* Attenuator bank
* ------------------------------------------------------------------------------
* Each leg is a MIM stack on each gate, AC-coupling an NMOS switch whose
* terminals a 50k hold keeps at VSS. bank_bias drives the switch gates to a level that
* holds a replica finger at a res_high_po resistance, so a leg's resistance
* follows Rg over the corners. The MIMs' reactance is 30% of a leg's at
* 1.4 GHz. Each stack is a MIM2 on a MIM1 in parallel, so the switch node,
* which takes the MIM1's bottom plate, carries half the plate area of one MIM. The legs are sized
* against the 1.4 GHz gain, where the gate capacitance already attenuates.
XCA1  gate_p sa_p   sky130_fd_pr__cap_mim_m3_1 w=27.03 l=27.03 $ leg A, 2.9 pF a side in one stack
XCA2  sa_p   gate_p sky130_fd_pr__cap_mim_m3_2 w=26.63 l=26.63 $ MIM2 on XCA1
XCA3  gate_n sa_n   sky130_fd_pr__cap_mim_m3_1 w=27.03 l=27.03
XCA4  sa_n   gate_n sky130_fd_pr__cap_mim_m3_2 w=26.63 l=26.63
XMSA  sa_p   LEG_A  sa_n VSS sky130_fd_pr__nfet_01v8 W=6.03 L=0.15 nf=3 ad=1.1658 as=1.1658 pd=9.2 ps=9.2 $ leg A, about 270 ohm at VON
XRHA1 sa_p   VSS    VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ 50k hold
XRHA2 sa_n   VSS    VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ 50k hold

XCB1  gate_p sb_p   sky130_fd_pr__cap_mim_m3_1 w=22.48 l=22.48 $ leg B, 4.0 pF a side in two stacks
XCB2  sb_p   gate_p sky130_fd_pr__cap_mim_m3_2 w=22.08 l=22.08 $ MIM2 on XCB1
XCB3  gate_p sb_p   sky130_fd_pr__cap_mim_m3_1 w=22.48 l=22.48
XCB4  sb_p   gate_p sky130_fd_pr__cap_mim_m3_2 w=22.08 l=22.08
XCB5  gate_n sb_n   sky130_fd_pr__cap_mim_m3_1 w=22.48 l=22.48
XCB6  sb_n   gate_n sky130_fd_pr__cap_mim_m3_2 w=22.08 l=22.08
XCB7  gate_n sb_n   sky130_fd_pr__cap_mim_m3_1 w=22.48 l=22.48
XCB8  sb_n   gate_n sky130_fd_pr__cap_mim_m3_2 w=22.08 l=22.08
XMSB  sb_p   LEG_B  sb_n VSS sky130_fd_pr__nfet_01v8 W=8.44 L=0.15 nf=4 ad=1.2238 as=1.8357 pd=9.6 ps=14.4 $ leg B, about 190 ohm
XRHB1 sb_p   VSS    VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ 50k hold
XRHB2 sb_n   VSS    VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ 50k hold

XCC1  gate_p sc_p   sky130_fd_pr__cap_mim_m3_1 w=26.51 l=26.51 $ leg C, 5.5 pF a side in two stacks
XCC2  sc_p   gate_p sky130_fd_pr__cap_mim_m3_2 w=26.11 l=26.11 $ MIM2 on XCC1
XCC3  gate_p sc_p   sky130_fd_pr__cap_mim_m3_1 w=26.51 l=26.51
XCC4  sc_p   gate_p sky130_fd_pr__cap_mim_m3_2 w=26.11 l=26.11
XCC5  gate_n sc_n   sky130_fd_pr__cap_mim_m3_1 w=26.51 l=26.51
XCC6  sc_n   gate_n sky130_fd_pr__cap_mim_m3_2 w=26.11 l=26.11
XCC7  gate_n sc_n   sky130_fd_pr__cap_mim_m3_1 w=26.51 l=26.51
XCC8  sc_n   gate_n sky130_fd_pr__cap_mim_m3_2 w=26.11 l=26.11
XMSC  sc_p   LEG_C  sc_n VSS sky130_fd_pr__nfet_01v8 W=11.8 L=0.15 nf=5 ad=2.0532 as=2.0532 pd=15.9 ps=15.9 $ leg C, about 137 ohm
XRHC1 sc_p   VSS    VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ 50k hold
XRHC2 sc_n   VSS    VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ 50k hold

.ends mixer_core
