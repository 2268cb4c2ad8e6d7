* Programming OTA: folded cascode, PMOS input pair
.subckt ota inp inn out ibias pd vdd vss

* Reference diode at ibias and the tail, all PMOS mirrors at L = 0.5
* The tail is 14 diodes wide, so that the ugb stays above 25 MHz at 85 C on
* the 7 uA that the bias block gives at its low end.
XMPD ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPT tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=350 l=0.5 nf=14 ad=50.75 as=58 pd=354.1 ps=404.6

* Input pair, short for gm per fF: inn sees about 9 fF of srcbus. L = 0.18
* rather than 0.15, where the pair's own gds takes a quarter of the signal
* current. Body on the tail, so inp reaches 0.55 V at ss_cold.
XMP1 f1 inp tail tail sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMP2 f2 inn tail tail sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* Folding sinks, mirrored from x; Vdsat 0.12 V
XMN1 f1 x vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMN2 f2 x vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16

* Folding cascodes, 2.25 x the diode current
XMN3 x vbn2 f1 vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMN4 out vbn2 f2 vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58

* Load cascodes, Vdsat under 0.1 V
XMP5 x vbp2 p1 vdd sky130_fd_pr__pfet_01v8 w=45 l=0.5 nf=3 ad=8.7 as=8.7 pd=61.16 ps=61.16
XMP6 out vbp2 p2 vdd sky130_fd_pr__pfet_01v8 w=45 l=0.5 nf=3 ad=8.7 as=8.7 pd=61.16 ps=61.16

* Load sources, 2.25 x the diode; also the slew current into cgbus
XMP7 p1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=56.25 l=0.5 nf=3 ad=10.88 as=10.88 pd=76.16 ps=76.16
XMP8 p2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=56.25 l=0.5 nf=3 ad=10.88 as=10.88 pd=76.16 ps=76.16

* vbn2: weak NMOS diode, about 0.25 V above the cascodes' Vgs
XMPB1 vbn2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNB1 vbn2 vbn2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* vbp2 sink from its own low-overdrive diode, so it stays saturated at ss_cold
XMPB3 nref ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNR nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB2 vbp2 nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbp2: strong PMOS diode, leaves the output cascode 0.16 V at 1.30 V out and 1.62 V supply
XMPB2 vbp2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Power-down. The inverter's pFET is long because a short pfet_01v8 leaks
* about 50 nA per um when off at ff_hot.
XMPI pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNI pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PMOS mirrors and cascodes off
XMSP1 ibias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP2 vbp2 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS cascodes, sinks and the vbp2 sink off
XMSN1 vbn2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSN2 x pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSN4 nref pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cgbus to vss in sleep, under 50 mV in about 20 ns
XMSN3 out pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ota
