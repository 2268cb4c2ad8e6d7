* Injection drain to vneg when armed, parked at vss otherwise
.subckt drain_switch drive drive_b drn vdd vss vneg
* Junctions as drawn, one 0.29 um strip a side: ad = 0.29 w, pd = 2 (w + 0.29)

* Switch gate from drive_b, park gate from drive: each breaks before the other makes
XMgn gsw drive_b vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgp gsw drive_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbn park_b drive vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbp park_b drive vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkn gpk park_b vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMkp gpk park_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Drain switch, small for low leakage; it carries only iprog
XMsw drn gsw vneg vneg sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Park device, pFET so that drn reaches vss exactly
XMpk drn gpk vss vss sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends drain_switch
