* ==============================================================================
* bias_ref.spice : beta-multiplier current reference with start-up
* ==============================================================================

.subckt bias_ref VDD VSS IB_LO IB_CORE IB_IF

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
XMP5 mid5    pbias VDD   VDD sky130_fd_pr__pfet_01v8     W=80   L=2   nf=8 ad=23.2   as=23.2   pd=164.64 ps=164.64 $ 50 uA, 1:1 with XMP2
XMC5 IB_CORE pcasc mid5  VDD sky130_fd_pr__pfet_01v8_lvt W=30   L=0.5 nf=3 ad=8.7    as=8.7    pd=61.74  ps=61.74  $ compliance to about 1.2 V
XMP6 mid6    pbias VDD   VDD sky130_fd_pr__pfet_01v8     W=80   L=2   nf=8 ad=23.2   as=23.2   pd=164.64 ps=164.64 $ 50 uA, 1:1 with XMP2
XMC6 IB_IF   pcasc mid6  VDD sky130_fd_pr__pfet_01v8_lvt W=30   L=0.5 nf=3 ad=8.7    as=8.7    pd=61.74  ps=61.74  $ compliance to about 1.2 V

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* XMS3 pushes current into nbias while the core is dead. Once nbias rises, XMS2
* pulls sense to VSS and XMS3 is left with a negative gate-source voltage.
XMS1 sense   VSS   VDD   VDD sky130_fd_pr__pfet_01v8     W=0.42 L=10  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak pull-up, about 1 uA
XMS2 sense   nbias VSS   VSS sky130_fd_pr__nfet_01v8     W=4    L=2   nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ can sink 10 uA, holds sense near 12 mV
XMS3 VDD     sense nbias VSS sky130_fd_pr__nfet_01v8     W=1    L=1   nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ start-up injector

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw1  pbias   VSS   20f                                                                                                 $ wire estimate
Cw2  pcasc   VSS   20f                                                                                                 $ wire estimate

.ends bias_ref
