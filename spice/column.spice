* Column of eight cells on cgbus, srcbus and drn
.subckt column cgbus vcg_read srcbus drn vread vtun iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd vss

* Cells
Xcell0 cgbus vcg_read srcbus drn vread vtun iout0 sel0 vdd vss fgcell
Xcell1 cgbus vcg_read srcbus drn vread vtun iout1 sel1 vdd vss fgcell
Xcell2 cgbus vcg_read srcbus drn vread vtun iout2 sel2 vdd vss fgcell
Xcell3 cgbus vcg_read srcbus drn vread vtun iout3 sel3 vdd vss fgcell
Xcell4 cgbus vcg_read srcbus drn vread vtun iout4 sel4 vdd vss fgcell
Xcell5 cgbus vcg_read srcbus drn vread vtun iout5 sel5 vdd vss fgcell
Xcell6 cgbus vcg_read srcbus drn vread vtun iout6 sel6 vdd vss fgcell
Xcell7 cgbus vcg_read srcbus drn vread vtun iout7 sel7 vdd vss fgcell

* Loop compensation, 5 x 1.27 pF, puts the crossover near 11 MHz. The fifth
* unit keeps it well below the source-node pole, which the drawn cells' srcbus
* lowers, down to slow silicon with the MIM capacitance low.
XCcomp0 cgbus vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCcomp1 cgbus vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCcomp2 cgbus vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCcomp3 cgbus vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCcomp4 cgbus vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends column
