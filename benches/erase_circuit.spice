* Erase bench circuit: the macro asleep or awake from bench sources, and its tunnelling pin
.include macro.spice
.include references.spice
.include overlay.spice

* Supplies
Vvdd vdd 0 {vdd}
Vvneg vneg 0 {vneg}

* Tunnelling pin, through the host's 1 kohm; the erase phase steps it to 10 V
Vvtun vtun_source 0 0
Rvtun vtun_source vtun 1k

* Writes: cell 2 selected from 1 us to 8 us, cell 5 from 9 us to 16 us, each
* armed 2.2 us after pd falls, preset, and disarmed 10 ns after its preset
* ends; the loop then holds the cell at parked bias for the readback
Vpd pd_source 0 PWL(0 {vdd} 1u {vdd} 1.002u 0 8u 0 8.002u {vdd} 9u {vdd} 9.002u 0 16u 0 16.002u {vdd})
Rpd pd_source pd 1k
Vsel2 sel2_source 0 PWL(0 0 1u 0 1.002u {vdd} 8u {vdd} 8.002u 0)
Rsel2 sel2_source sel2 1k
Vsel5 sel5_source 0 PWL(0 0 9u 0 9.002u {vdd} 16u {vdd} 16.002u 0)
Rsel5 sel5_source sel5 1k
Vinj_en inj_en_source 0 PWL(0 0 3.2u 0 3.202u {vdd} 4.81u {vdd} 4.812u 0 11.2u 0 11.202u {vdd} 12.81u {vdd} 12.812u 0)
Rinj_en inj_en_source inj_en 1k
Rsel0 sel0 0 1k
Rsel1 sel1 0 1k
Rsel3 sel3 0 1k
Rsel4 sel4 0 1k
Rsel6 sel6 0 1k
Rsel7 sel7 0 1k

* vtarg is held 30 mV above each target, so that the comparator does not park
* the drain in the middle of a preset
Vtarg vtarg_source 0 PWL(0 0.93 8.5u 0.93 8.502u 1.23)
Rtarg vtarg_source vtarg 1k

Vcg_read vcg_read_source 0 1.5
Rcg_read vcg_read_source vcg_read 100

Xdut vdd 0 vneg vtun vtarg vcg_read vread iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7
+ pd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 inj_en stopped alyinject

* The stop path's well junctions, which Magic does not extract, beside the macro
Xstop_wells vdd 0 vneg level_shifter_wells
Xdrain_wells vdd 0 vneg drain_switch_wells
Cstopped stopped 0 20f

