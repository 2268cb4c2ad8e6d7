alyinject drain_switch_tran: drain switch parks drn, from drive_b to the end of injection

.include ../spice/fgcell.spice
.include charge_model.spice

Vvdd vdd 0 {vdd}
Vvneg vneg 0 {vneg}

* Armed until 200 ns, then stopped; the level shifter's swing, 2 ns edges through 1 kohm
Vdrive drive_source 0 PWL(0 {vdd} 200n {vdd} 202n {vneg})
Rdrive drive_source drive 1k
Vdrive_b drive_b_source 0 PWL(0 {vneg} 200n {vneg} 202n {vdd})
Rdrive_b drive_b_source drive_b 1k

Xdut drive drive_b drn vdd 0 vneg drain_switch
Xdut_wells vdd 0 vneg drain_switch_wells

* iprog through the selected cell's channel into drn
Iprog 0 drn 1u

* The column's eight drains, every cell unselected
Vcgbus cgbus 0 1.05
Vcg_read vcg_read 0 1.5
Vsrcbus srcbus 0 0.45
Vread vread 0 0.55
Vvtun vtun 0 0
Vsel sel 0 0
Xcell0 cgbus vcg_read srcbus drn vread vtun iout0 sel vdd 0 fgcell
Xcell1 cgbus vcg_read srcbus drn vread vtun iout1 sel vdd 0 fgcell
Xcell2 cgbus vcg_read srcbus drn vread vtun iout2 sel vdd 0 fgcell
Xcell3 cgbus vcg_read srcbus drn vread vtun iout3 sel vdd 0 fgcell
Xcell4 cgbus vcg_read srcbus drn vread vtun iout4 sel vdd 0 fgcell
Xcell5 cgbus vcg_read srcbus drn vread vtun iout5 sel vdd 0 fgcell
Xcell6 cgbus vcg_read srcbus drn vread vtun iout6 sel vdd 0 fgcell
Xcell7 cgbus vcg_read srcbus drn vread vtun iout7 sel vdd 0 fgcell
Viout0 iout0 0 0
Viout1 iout1 0 0
Viout2 iout2 0 0
Viout3 iout3 0 0
Viout4 iout4 0 0
Viout5 iout5 0 0
Viout6 iout6 0 0
Viout7 iout7 0 0

* Each gate held at its stored charge; injection and tunnelling off
.model cell_hold fgcharge beta=1e-30 area=0
Ncharge0 xcell0.fg xcell0.cg xcell0.chan xcell0.src drn vtun qmon0 cell_hold rleak=1e9
Ncharge1 xcell1.fg xcell1.cg xcell1.chan xcell1.src drn vtun qmon1 cell_hold rleak=1e9
Ncharge2 xcell2.fg xcell2.cg xcell2.chan xcell2.src drn vtun qmon2 cell_hold rleak=1e9
Ncharge3 xcell3.fg xcell3.cg xcell3.chan xcell3.src drn vtun qmon3 cell_hold rleak=1e9
Ncharge4 xcell4.fg xcell4.cg xcell4.chan xcell4.src drn vtun qmon4 cell_hold rleak=1e9
Ncharge5 xcell5.fg xcell5.cg xcell5.chan xcell5.src drn vtun qmon5 cell_hold rleak=1e9
Ncharge6 xcell6.fg xcell6.cg xcell6.chan xcell6.src drn vtun qmon6 cell_hold rleak=1e9
Ncharge7 xcell7.fg xcell7.cg xcell7.chan xcell7.src drn vtun qmon7 cell_hold rleak=1e9

.tran 20p 300n

.meas tran armed_drn_v find v(drn) at=190n
.meas tran drive_b_time when v(drive_b)='(vdd + vneg) / 2' rise=1 td=150n
.meas tran park_time when v(drn)='vneg + 1.15' rise=1 td=150n
.meas tran park_ns param='(park_time - drive_b_time) * 1e9'
.meas tran parked_drn_v find v(drn) at=290n

.end
