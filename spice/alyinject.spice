* alyinject: the column and its programmer
.subckt alyinject vdd vss vneg vtun vtarg vcg_read vread iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 pd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 inj_en stopped

Xbias pd ota_ibias comp_ibias srcbus vsref vdd vss bias
Xota vsref srcbus cgbus ota_ibias pd vdd vss ota
Xcomp cgbus vtarg comp comp_ibias pd vdd vss comparator
Xstop inj_en comp stopped drive drive_b vdd vss vneg level_shifter
Xdrain drive drive_b drn vdd vss vneg drain_switch
Xcolumn cgbus vcg_read srcbus drn vread vtun iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd vss column
.ends alyinject
