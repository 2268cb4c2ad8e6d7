alyinject level_shifter_tran: stop latch and level shifter, comp to drive_b

.include ../spice/drain_switch.spice

Vvdd vdd 0 {vdd}
Vvneg vneg 0 {vneg}

* Armed at 200 ns, comp rises at 500 ns; 2 ns edges through 1 kohm
Vinj_en inj_en_source 0 PWL(0 0 200n 0 202n {vdd})
Rinj_en inj_en_source inj_en 1k
Vcomp comp_source 0 PWL(0 0 500n 0 502n {vdd})
Rcomp comp_source comp 1k

Xdut inj_en comp stopped drive drive_b vdd 0 vneg level_shifter
Xdut_wells vdd 0 vneg level_shifter_wells
Cstopped stopped 0 20f

* Next stage: the drain switch, its drain on the column's wire
Xdrain drive drive_b drn vdd 0 vneg drain_switch
Xdrain_wells vdd 0 vneg drain_switch_wells
Cdrn drn 0 100f

.tran 20p 700n

* Armed and injecting before the stop: drive_b at vneg, drn pulled to vneg
.meas tran armed_drive_b_v find v(drive_b) at=480n
.meas tran armed_drn_v find v(drn) at=480n

.meas tran comp_time when v(comp)='vdd / 2' rise=1 td=400n
.meas tran drive_b_time when v(drive_b)='(vdd + vneg) / 2' rise=1 td=400n
.meas tran delay_ns param='(drive_b_time - comp_time) * 1e9'
.meas tran stopped_v find v(stopped) at=690n

.end
