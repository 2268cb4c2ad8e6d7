* alyinject: the column and its programmer
.subckt alyinject vdd vss vneg vtun vtarg vcg_read vread iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 pd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 inj_en stopped

Xbias pd ota_ibias comp_ibias srcbus vsref vdd vss bias
Xota vsref srcbus cgbus ota_ibias pd vdd vss ota
Xcomp cgbus vtarg comp comp_ibias pd vdd vss comparator
Xstop inj_en comp stopped drive drive_b vdd vss vneg level_shifter
Xdrain drive drive_b drn vdd vss vneg drain_switch
Xcolumn cgbus vcg_read srcbus drn vread vtun iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd vss column

* Wires between the blocks, estimates until the macro is drawn: srcbus from the
* column's tap to the OTA and bias (its 5 fF budget), cgbus to the OTA and
* comparator, drn from the drain switch to the column
Cwire_srcbus srcbus vss 5f
Cwire_cgbus cgbus vss 50f
Cwire_drn drn vss 50f
.ends alyinject
