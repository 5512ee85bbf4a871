* ==============================================================================
* bank_bias.spice : replica gate level and drivers of the attenuator switches
* ==============================================================================

.subckt bank_bias VDD VSS IBIAS LEG_IN_A LEG_IN_B LEG_IN_C LEG_A LEG_B LEG_C

* ------------------------------------------------------------------------------
* Bias mirrors
* ------------------------------------------------------------------------------
XMB1 IBIAS  IBIAS  VSS    VSS sky130_fd_pr__nfet_01v8     W=8    L=2   nf=2 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ 50 uA input diode
XMB2 pdiode IBIAS  VSS    VSS sky130_fd_pr__nfet_01v8     W=8    L=2   nf=2 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ 50 uA into the PMOS diode
XMP1 pdiode pdiode VDD    VDD sky130_fd_pr__pfet_01v8     W=20   L=1   nf=2 ad=5.8   as=5.8   pd=41.16 ps=41.16 $ 50 uA
XMP2 rtop   pdiode VDD    VDD sky130_fd_pr__pfet_01v8     W=40   L=1   nf=4 ad=11.6  as=11.6  pd=82.32 ps=82.32 $ 100 uA through the replica
XMP3 tail   pdiode VDD    VDD sky130_fd_pr__pfet_01v8     W=8    L=1   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ 20 uA amplifier tail
XMP4 VON    pdiode VDD    VDD sky130_fd_pr__pfet_01v8     W=20   L=1   nf=2 ad=5.8   as=5.8   pd=41.16 ps=41.16 $ 50 uA output load

* ------------------------------------------------------------------------------
* Replica
* ------------------------------------------------------------------------------
* The loop holds the replica switch at the resistance of XRREF, so the bank's
* switches, which share its finger width and length, follow res_high_po over
* the corners as Rg does. The replica finger sits in the same model bin (2 to
* 3 um at L 0.15) as every switch finger in mixer_core.
XRREF rtop  rsw    VSS        sky130_fd_pr__res_high_po   w=1.41 l=1.64                                              $ about 646 ohm, which puts VON near 1.15 V at tt
XMREP rsw   VON    VSS    VSS sky130_fd_pr__nfet_01v8     W=2.5  L=0.15 nf=1 ad=0.725 as=0.725 pd=6.58  ps=6.58  $ replica finger, 65 mV across it
XRD1  rtop  rhalf  VSS        sky130_fd_pr__res_high_po   w=0.35 l=50                                                $ about 50 kohm, halves the branch voltage
XRD2  rhalf VSS    VSS        sky130_fd_pr__res_high_po   w=0.35 l=50                                                $ matches XRD1

* ------------------------------------------------------------------------------
* Amplifier, two stages
* ------------------------------------------------------------------------------
* The inputs sit near 65 mV, so the pair is PMOS. A rise at rsw (too much
* on-resistance) raises VON.
XMA1 adiode rhalf  tail   VDD sky130_fd_pr__pfet_01v8     W=10   L=1   nf=2 ad=2.9   as=2.9   pd=21.16 ps=21.16 $ inverting input
XMA2 aout   rsw    tail   VDD sky130_fd_pr__pfet_01v8     W=10   L=1   nf=2 ad=2.9   as=2.9   pd=21.16 ps=21.16 $ non-inverting input
XMA3 adiode adiode VSS    VSS sky130_fd_pr__nfet_01v8_lvt W=2    L=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ mirror load, 10 uA
XMA4 aout   adiode VSS    VSS sky130_fd_pr__nfet_01v8_lvt W=2    L=2   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ matches XMA3
XMA5 VON    aout   VSS    VSS sky130_fd_pr__nfet_01v8_lvt W=10   L=2   nf=2 ad=2.9   as=2.9   pd=21.16 ps=21.16 $ second stage, 50 uA at the density of XMA3

* Miller compensation with a nulling resistor
XCC  VON    comp               sky130_fd_pr__cap_mim_m3_1  w=16   l=16                                                $ 0.5 pF
XRC  comp   aout   VSS        sky130_fd_pr__res_high_po   w=0.69 l=4                                                 $ about 3 kohm, zero near 1/gm of XMA5

* VON supplies the drivers, and its charge covers their switching
XCON VON    VSS                sky130_fd_pr__cap_mim_m3_1  w=45   l=45                                                $ 4 pF against the charge that the switch gates draw

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------
* Supplied from VON, so a switch gate swings from VSS to VON. The input stage
* takes VDD levels, because its PMOS is off with its gate above its source.
XIA1 VON VSS LEG_IN_A drv_a bank_inverter
XIA2 VON VSS drv_a    LEG_A bank_inverter
XIB1 VON VSS LEG_IN_B drv_b bank_inverter
XIB2 VON VSS drv_b    LEG_B bank_inverter
XIC1 VON VSS LEG_IN_C drv_c bank_inverter
XIC2 VON VSS drv_c    LEG_C bank_inverter

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw1  LEG_A  VSS    15f                                                                                                   $ wire estimate, driver to core, 100 um
Cw2  LEG_B  VSS    15f                                                                                                   $ wire estimate, driver to core, 100 um
Cw3  LEG_C  VSS    15f                                                                                                   $ wire estimate, driver to core, 100 um

.ends bank_bias

.subckt bank_inverter SUPPLY VSS IN OUT
XMN OUT IN VSS    VSS    sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP OUT IN SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bank_inverter
