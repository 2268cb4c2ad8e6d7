* Beta-multiplier bias with start-up, power-down and output mirrors
.subckt bias pd ota_ibias comp_ibias iprog vsref vdd vss

* Power-down inverter, long against leakage
XIP pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIN pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PMOS mirror, five 1 uA units a side
* Equal units keep the ratios exact. A single wide device lands in another
* model bin and copies about 25 % high.
XMP1_1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_3 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_4 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_5 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_5 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS 1 : 4, 5 uA units at Vov 0.2 V
* The wide side sits on the resistor. At this Vov the units' Vgs barely
* moves with temperature, which vsref relies on.
XMN1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2_1 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2_2 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2_3 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2_4 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 17 kohm sets 5 uA at tt, two strips
* Resistors are written strip by strip, as drawn. Each strip has its own heads
* (about 720 ohm) and 0.25 um of extra length, so we set each strip's length
* on its own instead of dividing a total.
XR1_1 degen r1_mid vss sky130_fd_pr__res_high_po w=0.35 l=7.765
XR1_2 r1_mid vss vss sky130_fd_pr__res_high_po w=0.35 l=7.765

* Power-down clamps, long against leakage
XPD1 pbias pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPD2 nbias pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Start-up kick
* kick is charged to vdd during power-down. On release it pulls pbias down
* once, and nbias rising then discharges it, so the start-up draws nothing
* while the core runs. The kick needs pd high at some point after power-up,
* which the sequencer's reset state gives.
XS1 pbias kick kick_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 kick_tail pd_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 kick pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS4 kick nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* vsref, 0.68 of an NMOS diode voltage
* Four 1 uA units, of which the divider takes about 2 uA. The diode's Vgs
* then holds within about 10 mV over corners and temperature, because the
* core current rises with temperature just enough to offset its falling Vth.
XMP3_1 divider_top pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3_2 divider_top pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3_3 divider_top pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3_4 divider_top pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3 divider_top divider_top vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Divider of 96 and 205 kohm in 7 and 15 strips
XRA_1 divider_top ra_1 vss sky130_fd_pr__res_high_po w=0.35 l=12.745
XRA_2 ra_1 ra_2 vss sky130_fd_pr__res_high_po w=0.35 l=12.745
XRA_3 ra_2 ra_3 vss sky130_fd_pr__res_high_po w=0.35 l=12.745
XRA_4 ra_3 ra_4 vss sky130_fd_pr__res_high_po w=0.35 l=12.745
XRA_5 ra_4 ra_5 vss sky130_fd_pr__res_high_po w=0.35 l=12.745
XRA_6 ra_5 ra_6 vss sky130_fd_pr__res_high_po w=0.35 l=12.745
XRA_7 ra_6 vsref vss sky130_fd_pr__res_high_po w=0.35 l=12.745
XRB_1 vsref rb_1 vss sky130_fd_pr__res_high_po w=0.35 l=12.765
XRB_2 rb_1 rb_2 vss sky130_fd_pr__res_high_po w=0.35 l=12.765
XRB_3 rb_2 rb_3 vss sky130_fd_pr__res_high_po w=0.35 l=12.765
XRB_4 rb_3 rb_4 vss sky130_fd_pr__res_high_po w=0.35 l=12.765
XRB_5 rb_4 rb_5 vss sky130_fd_pr__res_high_po w=0.35 l=12.765
XRB_6 rb_5 rb_6 vss sky130_fd_pr__res_high_po w=0.35 l=12.765
XRB_7 rb_6 rb_7 vss sky130_fd_pr__res_high_po w=0.35 l=12.765
XRB_8 rb_7 rb_8 vss sky130_fd_pr__res_high_po w=0.35 l=12.765
XRB_9 rb_8 rb_9 vss sky130_fd_pr__res_high_po w=0.35 l=12.765
XRB_10 rb_9 rb_10 vss sky130_fd_pr__res_high_po w=0.35 l=12.765
XRB_11 rb_10 rb_11 vss sky130_fd_pr__res_high_po w=0.35 l=12.765
XRB_12 rb_11 rb_12 vss sky130_fd_pr__res_high_po w=0.35 l=12.765
XRB_13 rb_12 rb_13 vss sky130_fd_pr__res_high_po w=0.35 l=12.765
XRB_14 rb_13 rb_14 vss sky130_fd_pr__res_high_po w=0.35 l=12.765
XRB_15 rb_14 vss vss sky130_fd_pr__res_high_po w=0.35 l=12.765

* iprog, one 1 uA unit
* Add units to raise iprog. A unit adds about 2 fF on srcbus.
XMP4 iprog pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ota_ibias two units, comp_ibias one
XMN4_1 ota_ibias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4_2 ota_ibias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN5 comp_ibias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias
