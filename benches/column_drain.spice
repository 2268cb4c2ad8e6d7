* The column and its drain switch under the macro's instance names, for benches
* built from the blocks: the charge overlay finds the cells and the drain there
* as it finds them in alyinject, once the bench names this xdut.
.subckt column_drain cgbus vcg_read srcbus vread vtun iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 drive drive_b vdd vss vneg
Xdrain drive drive_b drn vdd vss vneg drain_switch
Xdrain_wells vdd vss vneg drain_switch_wells
Xcolumn cgbus vcg_read srcbus drn vread vtun iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd vss column
.ends column_drain
