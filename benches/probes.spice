* ==============================================================================
* probes.spice : bias copies of core devices for the benches
* ==============================================================================
* Each probe is a kit transistor whose four terminals follow the nets of one
* core device through unity VCVS, so it carries that device's bias and current
* while loading nothing. Benches read the probe because the extracted core
* renumbers its own devices. Every size here must equal the core device's
* (tests/test_probes.py compares them). Under mismatch a probe draws its own
* threshold, so read probes in nominal runs only.

* ------------------------------------------------------------------------------
* gm pair, XM1 and XM2
* ------------------------------------------------------------------------------
.subckt probe_gm D G S B
Ed  drain  0  D  0  1
Eg  gate   0  G  0  1
Es  source 0  S  0  1
Eb  body   0  B  0  1
XM  drain gate source body sky130_fd_pr__nfet_01v8_lvt W=200 L=0.5 nf=20 ad=58 as=58 pd=411.6 ps=411.6
.ends probe_gm

* ------------------------------------------------------------------------------
* Switching quad, XM3 to XM6
* ------------------------------------------------------------------------------
.subckt probe_quad D G S B
Ed  drain  0  D  0  1
Eg  gate   0  G  0  1
Es  source 0  S  0  1
Eb  body   0  B  0  1
XM  drain gate source body sky130_fd_pr__nfet_01v8_lvt W=150 L=0.35 nf=15 ad=43.5 as=43.5 pd=308.7 ps=308.7
.ends probe_quad

* ------------------------------------------------------------------------------
* Tail, one of its equal instances
* ------------------------------------------------------------------------------
.subckt probe_tail D G S B
Ed  drain  0  D  0  1
Eg  gate   0  G  0  1
Es  source 0  S  0  1
Eb  body   0  B  0  1
XM  drain gate source body sky130_fd_pr__nfet_01v8_lvt W=990 L=0.5 nf=88 ad=287.1 as=287.1 pd=2031.04 ps=2031.04
.ends probe_tail

* ------------------------------------------------------------------------------
* Bleed sources, XM9 and XM10
* ------------------------------------------------------------------------------
.subckt probe_bleed D G S B
Ed  drain  0  D  0  1
Eg  gate   0  G  0  1
Es  source 0  S  0  1
Eb  body   0  B  0  1
XM  drain gate source body sky130_fd_pr__pfet_01v8 W=562.5 L=0.35 nf=75 ad=163.125 as=163.125 pd=1168.5  ps=1168.5
.ends probe_bleed
