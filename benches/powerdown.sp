alyinject powerdown: both rails' current in sleep, 20 us after pd rose

.include macro.spice
.include references.spice
.include overlay.spice

Vcg_read vcg_read_source 0 1.5
Rcg_read vcg_read_source vcg_read 100

Vvdd vdd 0 {vdd}
Vvneg vneg 0 {vneg}
Vvtun vtun_source 0 0
Rvtun vtun_source vtun 100

* Target
Vtarg vtarg_source 0 1.2
Rtarg vtarg_source vtarg 1k

* Awake with cell 2 selected for 2 us, then asleep; 2 ns edges through 1 kohm
Vpd pd_source 0 PWL(0 0 2u 0 2.002u {vdd})
Rpd pd_source pd 1k
Vsel sel_source 0 PWL(0 {vdd} 2u {vdd} 2.002u 0)
Rsel sel_source sel2 1k
Vlow low_source 0 0
Rlow low_source low 1k
Rinj_en low_source inj_en 1k

Xdut vdd 0 vneg vtun vtarg vcg_read vread iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7
+ pd low low sel2 low low low low low inj_en stopped alyinject

* The stop path's well junctions, which Magic does not extract, beside the macro
Xstop_wells vdd 0 vneg level_shifter_wells
Xdrain_wells vdd 0 vneg drain_switch_wells
Cstopped stopped 0 20f

.tran 10n 24u
.meas tran vdd_na avg par('-i(vvdd) * 1e9') from=22u to=24u
.meas tran vneg_na avg par('i(vvneg) * 1e9') from=22u to=24u
.meas tran current_na param='abs(vdd_na) + abs(vneg_na)'

.end
