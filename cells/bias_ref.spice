* ==============================================================================
* bias_ref.spice : beta-multiplier current reference with start-up
* ==============================================================================

.subckt bias_ref VDD VSS IB_LO IB_CORE IB_IF IB_BANK

* ------------------------------------------------------------------------------
* Beta-multiplier core
* ------------------------------------------------------------------------------
XMN1 nbias   nbias VSS   VSS sky130_fd_pr__nfet_01v8     W=20   L=2   nf=2 ad=5.8    as=5.8    pd=41.16  ps=41.16  $ unit device, Vov near 0.17 V
XMN2 pbias   nbias degen VSS sky130_fd_pr__nfet_01v8     W=80   L=2   nf=8 ad=23.2   as=23.2   pd=164.64 ps=164.64 $ K = 4 against XMN1
XR1  degen   VSS   VSS       sky130_fd_pr__res_high_po   w=2.85 l=13.7                                               $ sets 50 uA at tt, about 1.7 kohm

* PMOS mirror, low-voltage cascode
* The mirror devices are regular-threshold PMOS because lvt devices leak tens of
* nA at ff_hot with no gate drive, which starts the core without XMS3.
XMP1 mid1    pbias VDD   VDD sky130_fd_pr__pfet_01v8     W=80   L=2   nf=8 ad=23.2   as=23.2   pd=164.64 ps=164.64 $ long L for matching, Vdsat near 0.18 V
XMC1 nbias   pcasc mid1  VDD sky130_fd_pr__pfet_01v8_lvt W=30   L=0.5 nf=3 ad=8.7    as=8.7    pd=61.74  ps=61.74  $ cascode, Vdsat near 0.16 V
XMP2 mid2    pbias VDD   VDD sky130_fd_pr__pfet_01v8     W=80   L=2   nf=8 ad=23.2   as=23.2   pd=164.64 ps=164.64 $ matches XMP1
XMC2 pbias   pcasc mid2  VDD sky130_fd_pr__pfet_01v8_lvt W=30   L=0.5 nf=3 ad=8.7    as=8.7    pd=61.74  ps=61.74  $ matches XMC1

* cascode bias
XMN3 pcasc   nbias VSS   VSS sky130_fd_pr__nfet_01v8     W=20   L=2   nf=2 ad=5.8    as=5.8    pd=41.16  ps=41.16  $ 50 uA, copy of XMN1
XMP3 pcasc   pcasc VDD   VDD sky130_fd_pr__pfet_01v8_lvt W=8    L=2   nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ leaves 0.46 V across XMP1, 0.28 V over Vdsat

* ------------------------------------------------------------------------------
* Output current sources
* ------------------------------------------------------------------------------
XMP4 mid4    pbias VDD   VDD sky130_fd_pr__pfet_01v8     W=80   L=2   nf=8 ad=23.2   as=23.2   pd=164.64 ps=164.64 $ 50 uA, 1:1 with XMP2
XMC4 IB_LO   pcasc mid4  VDD sky130_fd_pr__pfet_01v8_lvt W=30   L=0.5 nf=3 ad=8.7    as=8.7    pd=61.74  ps=61.74  $ compliance to about 1.2 V

* ------------------------------------------------------------------------------
* Threshold-referenced loop for the core and the IF buffer
* ------------------------------------------------------------------------------
* The loop current is Vgs(XMV1) over XRV. The threshold rises with ss and
* cold as the resistor does, so this current holds within about 5% of tt at
* both corners, where the beta multiplier's moves from 0.7 to 1.5 of it.
XMV1 vdrive  vref   VSS    VSS sky130_fd_pr__nfet_01v8     W=160  L=1   nf=8 ad=46.4   as=46.4   pd=324.64 ps=324.64 $ Vov near 60 mV, Vgs mostly threshold
XMV2 vmirror vdrive vref   VSS sky130_fd_pr__nfet_01v8     W=40   L=0.5 nf=4 ad=11.6   as=11.6   pd=82.32  ps=82.32  $ puts Vgs of XMV1 across XRV
XRV  vref    VSS    VSS        sky130_fd_pr__res_high_po   w=1    l=36                                               $ about 11.8 kohm, 50 uA at tt
XMVA vmirror vmirror VDD   VDD sky130_fd_pr__pfet_01v8_lvt W=80   L=2   nf=8 ad=23.2   as=23.2   pd=164.64 ps=164.64 $ lvt leaves the follower headroom at 1.71 V
XMVB vdrive  vmirror VDD   VDD sky130_fd_pr__pfet_01v8_lvt W=80   L=2   nf=8 ad=23.2   as=23.2   pd=164.64 ps=164.64 $ 1:1 into XMV1
XMV5 IB_CORE vmirror VDD   VDD sky130_fd_pr__pfet_01v8_lvt W=86   L=2   nf=8 ad=24.94  as=24.94  pd=176.64 ps=176.64 $ 53.75 uA, 7.5% more core current
XMV6 IB_IF   vmirror VDD   VDD sky130_fd_pr__pfet_01v8_lvt W=80   L=2   nf=8 ad=23.2   as=23.2   pd=164.64 ps=164.64 $ 50 uA
XMV7 IB_BANK vmirror VDD   VDD sky130_fd_pr__pfet_01v8_lvt W=80   L=2   nf=8 ad=23.2   as=23.2   pd=164.64 ps=164.64 $ 50 uA to bank_bias

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* XMS3 pushes current into nbias while the core is dead. Once nbias rises, XMS2
* pulls sense to VSS and XMS3 is left with a negative gate-source voltage.
XMS1 sense   VSS   VDD   VDD sky130_fd_pr__pfet_01v8     W=0.42 L=10  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak pull-up, about 1 uA
XMS2 sense   nbias VSS   VSS sky130_fd_pr__nfet_01v8     W=4    L=2   nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ can sink 10 uA, holds sense near 12 mV
XMS3 VDD     sense nbias VSS sky130_fd_pr__nfet_01v8     W=1    L=1   nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ start-up injector

* same scheme for the threshold-referenced loop, released by current in XRV
XMS4 vsense  VSS   VDD   VDD sky130_fd_pr__pfet_01v8     W=0.42 L=10  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak pull-up, about 1 uA
XMS5 vsense  vref  VSS   VSS sky130_fd_pr__nfet_01v8_lvt W=4    L=2   nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ lvt, vref is only 0.6 V at ss_cold
XMS6 VDD     vsense vdrive VSS sky130_fd_pr__nfet_01v8   W=1    L=1   nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ start-up injector

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw1  pbias   VSS   20f                                                                                                 $ wire estimate
Cw2  pcasc   VSS   20f                                                                                                 $ wire estimate
Cw3  vmirror VSS   20f                                                                                                 $ wire estimate

.ends bias_ref
