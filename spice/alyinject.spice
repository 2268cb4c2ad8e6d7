* alyinject: the column and its programmer
.subckt alyinject vdd vss vneg vtun vtarg vcg_read vread iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 pd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 inj_en stopped

Xbias pd ota_ibias comp_ibias srcbus vsref vdd vss bias
Xota vsref srcbus cgbus ota_ibias pd vdd vss ota
Xcomp cgbus vtarg comp comp_ibias pd vdd vss comparator
Xstop inj_en comp stopped drive drive_b vdd vss vneg level_shifter
Xdrain drive drive_b drn vdd vss vneg drain_switch
Xcolumn cgbus vcg_read srcbus drn vread vtun iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd vss column

* Antenna diodes on the inputs that reach only gates: 0.58 um square of n+
* diffusion in the substrate, as drawn. vneg and drn get none: they go below
* ground, where the diode would conduct.
Xant_pd vss pd sky130_fd_pr__diode_pw2nd_05v5 area=0.3364 perim=2.32
Xant_inj_en vss inj_en sky130_fd_pr__diode_pw2nd_05v5 area=0.3364 perim=2.32
Xant_vtarg vss vtarg sky130_fd_pr__diode_pw2nd_05v5 area=0.3364 perim=2.32
Xant_sel0 vss sel0 sky130_fd_pr__diode_pw2nd_05v5 area=0.3364 perim=2.32
Xant_sel1 vss sel1 sky130_fd_pr__diode_pw2nd_05v5 area=0.3364 perim=2.32
Xant_sel2 vss sel2 sky130_fd_pr__diode_pw2nd_05v5 area=0.3364 perim=2.32
Xant_sel3 vss sel3 sky130_fd_pr__diode_pw2nd_05v5 area=0.3364 perim=2.32
Xant_sel4 vss sel4 sky130_fd_pr__diode_pw2nd_05v5 area=0.3364 perim=2.32
Xant_sel5 vss sel5 sky130_fd_pr__diode_pw2nd_05v5 area=0.3364 perim=2.32
Xant_sel6 vss sel6 sky130_fd_pr__diode_pw2nd_05v5 area=0.3364 perim=2.32
Xant_sel7 vss sel7 sky130_fd_pr__diode_pw2nd_05v5 area=0.3364 perim=2.32
.ends alyinject
