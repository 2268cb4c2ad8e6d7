model stop_path: charge that the cell takes after comp rises

* target comes with each run
.include blocks.spice
.include ../../benches/references.spice
.include ../../spice/column.spice
.include ../../benches/overlay_column.spice

* The loop closed on cell 2 as in alyinject; comp steps up at 4 us from the
* bench with the comparator's own edge, the comparator itself on a light load
Vota_inp ota_inp vsref 0
Vota_out ota_out cgbus 0
Xcolumn cgbus vcg_read srcbus drn vread vtun iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7
+ 0 0 vdd 0 0 0 0 0 vdd 0 column
Xdrain drive drive_b drn vdd 0 vneg drain_switch
Xdrain_wells vdd 0 vneg drain_switch_wells
Vvtun vtun 0 0
Vcg_read vcg_read_source 0 1.5
Rcg_read vcg_read_source vcg_read 100
Ccomp comp 0 5f
Vstop stop_source 0 PWL(0 0 4u 0 4.002u {vdd})
Rstop stop_source stop_in 1k

.control
* Stored charge that puts V_cg mid-range once the loop closes
alter ncharge2 vstore = -1.7
save v(qmon2) v(stop_in) v(vdd) v(drn) v(cgbus)
tran 0.5n 5u

let supply = v(vdd)
let half = supply[0] / 2
meas tran drain_armed find v(drn) at = 3.9u
meas tran cgbus_armed find v(cgbus) at = 3.9u
meas tran charge_early find v(qmon2) at = 3.0u
meas tran charge_late find v(qmon2) at = 3.9u
let injection_rate = (charge_late - charge_early) / 0.9u
meas tran edge when v(stop_in) = $&half rise = 1
meas tran charge_edge find v(qmon2) at = edge
meas tran charge_end find v(qmon2) at = 4.95u
meas tran charge_tail find v(qmon2) at = 4.9u

* Charge after the edge as time at the steady rate; the last 50 ns must add
* under 1 % of it
let stop_delay_ns = (charge_end - charge_edge) / injection_rate * 1e9
let tail_share = (charge_end - charge_tail) / (charge_end - charge_edge)
print drain_armed cgbus_armed injection_rate stop_delay_ns tail_share
.endc
