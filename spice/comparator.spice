* Stop comparator with a resistor-loaded lvt pair and a mirror second stage
.subckt comparator inp inn out ibias pd vdd vss

* Power-down inverter, long against leakage
XIP pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIN pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ibias diode and its 1:1 copy into the NMOS diode
XMB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC nbias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* NMOS diode and tails, 2.5 uA units at Vdsat near 0.1 V
XMNB_1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* First tail, 20 uA
* The stage gain is set by the drop across the loads, so the current only
* scales the load resistance. 20 uA keeps it low enough that the Miller
* current from the second stage does not hold the first stage back.
XMT1_1 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1_2 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1_3 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1_4 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1_5 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1_6 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1_7 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1_8 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Second tail, 10 uA
XMT2_1 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_2 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_3 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2_4 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input pair, 200 um2 a side for an offset sigma of 0.55 mV
* Four units a side, placed common centroid in two rows. W/L 32 keeps the
* pair in weak inversion, for gain and for headroom at inn = 1.25 V.
XM1A first_p inp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1B first_p inp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1C first_p inp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1D first_p inp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2A first_n inn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2B first_n inn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2C first_n inn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2D first_n inn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Loads, 54 kohm, four strips in series a side
* The drop of about 0.5 V keeps the pair's drains above 1 V at ss_cold, yet
* sets the second pair's source low enough for its drain to sit a PMOS diode
* below vdd. Wide for matching. Each strip adds its own head and 0.25 um of
* length, so four strips of 27.415 um come to 54 kohm.
XR1_1 first_p load_p1 vss sky130_fd_pr__res_high_po w=0.69 l=27.415
XR1_2 load_p1 load_p2 vss sky130_fd_pr__res_high_po w=0.69 l=27.415
XR1_3 load_p2 load_p3 vss sky130_fd_pr__res_high_po w=0.69 l=27.415
XR1_4 load_p3 vdd vss sky130_fd_pr__res_high_po w=0.69 l=27.415
XR2_1 first_n load_n1 vss sky130_fd_pr__res_high_po w=0.69 l=27.415
XR2_2 load_n1 load_n2 vss sky130_fd_pr__res_high_po w=0.69 l=27.415
XR2_3 load_n2 load_n3 vss sky130_fd_pr__res_high_po w=0.69 l=27.415
XR2_4 load_n3 vdd vss sky130_fd_pr__res_high_po w=0.69 l=27.415

* Second pair, 8 um2 for matching
XM3 mirror first_p tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 second first_n tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS mirror, four 1.25 uA units a side
* Short and wide for a low Vsg. The second pair's drains sit a Vsg below
* vdd and its sources a first-stage drop plus a Vgs below, which at -20 C
* with the bias at its lowest leaves the pair only about 0.15 V.
XM5_1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM5_2 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM5_3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM5_4 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM6_1 second mirror vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM6_2 second mirror vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM6_3 second mirror vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM6_4 second mirror vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Output inverter, a mirror unit over a 1.25 uA pull-down
* It switches where its PMOS carries a unit's current, that is where second
* equals mirror, which is the balance point of the second stage at every
* corner. A plain inverter's threshold does not track that point.
XM7 out second vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM8 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Power-down clamps, out held low
* The lvt pair then sits above the off tail units, which are standard Vt.
XPD1 ibias pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPD2 nbias pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPD3 second pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPD4 out pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends comparator
