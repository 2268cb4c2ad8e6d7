alyinject wake: power-down release to ready, drain parked

.include macro.spice
.include references.spice
.include overlay_column.spice

Vcg_read vcg_read_source 0 1.5
Rcg_read vcg_read_source vcg_read 100

Vvdd vdd 0 {vdd}
Vvneg vneg 0 {vneg}
Vvtun vtun_source 0 0
Rvtun vtun_source vtun 100

* Target above the parked V_cg, as at the start of a write
Vtarg vtarg_source 0 1.2
Rtarg vtarg_source vtarg 1k

* pd falls and cell 2 is selected at 1 us, as the sequencer does; 2 ns edges through 1 kohm
Vpd pd_source 0 PWL(0 {vdd} 1u {vdd} 1.002u 0)
Rpd pd_source pd 1k
Vsel sel_source 0 PWL(0 0 1u 0 1.002u {vdd})
Rsel sel_source sel2 1k
Vlow low_source 0 0
Rlow low_source low 1k
Rinj_en low_source inj_en 1k

* The macro as in alyinject, with an ammeter in the OTA's bias wire
Xbias pd ota_ibias comp_ibias srcbus vsref vdd 0 bias
Vota_ibias ota_ibias ota_ibias_in 0
Xota vsref srcbus cgbus ota_ibias_in pd vdd 0 ota
Xcomp cgbus vtarg comp comp_ibias pd vdd 0 comparator
Xstop inj_en comp stopped drive drive_b vdd 0 vneg level_shifter
Xstop_wells vdd 0 vneg level_shifter_wells
Xdrain drive drive_b drn vdd 0 vneg drain_switch
Xdrain_wells vdd 0 vneg drain_switch_wells
Xcolumn cgbus vcg_read srcbus drn vread vtun iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7
+ low low sel2 low low low low low vdd 0 column

* srcbus from the column's tap to the OTA and bias, at its 5 fF budget: the
* drawn macro's extraction has 4.1 fF of wire there
Cwire_srcbus srcbus 0 5f
Cstopped stopped 0 20f

.control
alter ncharge2 vstore = -1.7
save v(vdd) v(pd) v(cgbus) v(comp) v(stopped) i(vota_ibias)
.include retention_hold.spice
tran 2n 8u
.include retention_release.spice
resume
let bias_current = abs(i(vota_ibias))
let cgbus = v(cgbus)
let supply = v(vdd)
let half = supply[0] / 2
meas tran release when v(pd) = $&half fall = 1
meas tran bias_final find bias_current at = 7.9u
meas tran bias_reached when bias_current = {0.95 * bias_final} rise = 1
meas tran cgbus_final find cgbus at = 7.9u
let settle_error = abs(cgbus - cgbus_final)
meas tran ota_reached when settle_error = 1e-3 fall = last

* comp must be low here, since V_cg settles below the target; it is valid
* from the last instant it was high, or from release if it never was
let comp_high = v(comp) > half
let comp_last_high = vecmax(time * comp_high)
meas tran comp_final find v(comp) at = 7.9u
let bias_start_us = (bias_reached - release) * 1e6
let ota_settle_us = (ota_reached - release) * 1e6
let comp_valid_us = 0
if comp_last_high > release
  let comp_valid_us = (comp_last_high - release) * 1e6
end
let wake_us = bias_start_us
if ota_settle_us > wake_us
  let wake_us = ota_settle_us
end
if comp_valid_us > wake_us
  let wake_us = comp_valid_us
end
print bias_start_us ota_settle_us comp_valid_us wake_us comp_final cgbus_final
.endc

.end
