* Floating-gate cell: injection and read pFETs on one gate
.subckt fgcell cgbus vcg_read srcbus drn vread vtun iout sel vdd vss

* Control-gate coupling, gate on the top plate
XCcg fg cg sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* Injection device, its n-well on src
XMinj drn fg chan src sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Probe between Minj's source and its well, about 100 ohm: the benches' charge
* overlay reads the channel current across it
Rprobe chan src sky130_fd_pr__res_generic_l1 w=0.3 l=2.4

* Tunnelling capacitor: 2 x 2 um of gate, its source, drain and n-well on vtun
XMtun vtun fg vtun vtun sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Read device, long for a low subthreshold current
XMread iout fg vread vread sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Control gate to cgbus when selected, else to vcg_read
XMcgn cgbus sel cg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Drawn as four fingers of 1 um: cgbus on three S/D strips, cg on two. Its
* well sits on cg: on vdd, the body effect leaves it barely on with cg near
* 0.86 V at ss_cold, and the switch's pole into Ccg nears the loop's crossover.
XMcgp cgbus sel_b cg cg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.87 as=0.58 pd=7.74 ps=5.16
XMrdn vcg_read sel_b cg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrdp vcg_read sel cg vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Injection source to srcbus when selected, else to vss. Msrc is narrow: all
* eight cells of a column hang its drain on srcbus, and at 1 uA the selected
* one drops only 3 to 7 mV, inside the loop.
XMsrc srcbus sel src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMgnd vss sel_b src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Select inverter
XMselp sel_b sel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMseln sel_b sel vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends fgcell
