* The macro's blocks around the column, wired as alyinject wires them. Each
* deck connects the OTA's output and inputs, cgbus, srcbus, the stop latch's
* input (stop_in), and the drain switch with its load.
Xbias pd ota_ibias comp_ibias srcbus vsref vdd 0 bias
Xota ota_inp srcbus ota_out ota_ibias pd vdd 0 ota
Xcomp cgbus vtarg comp comp_ibias pd vdd 0 comparator
Xstop inj_en stop_in stopped drive drive_b vdd 0 vneg level_shifter
Xstop_wells vdd 0 vneg level_shifter_wells

* Supplies, and the sequencer's pins through 1 kohm: awake from 0.2 us, armed
* at 2.2 us, so the latch is clear when injection starts
Vvdd vdd 0 {vdd}
Vvneg vneg 0 {vneg}
Vpd pd_source 0 PWL(0 {vdd} 0.2u {vdd} 0.21u 0)
Rpd pd_source pd 1k
Vinj_en inj_en_source 0 PWL(0 0 2.2u 0 2.21u {vdd})
Rinj_en inj_en_source inj_en 1k
Cstopped stopped 0 20f

Vtarg vtarg_source 0 {target}
Rtarg vtarg_source vtarg 1k
