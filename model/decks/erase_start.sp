model erase_start: floating gate of a cell written to 1.2 V, asleep, as vtun steps up

* target and erase_charge come with each run
.include blocks.spice
.include ../../benches/references.spice
.include ../../spice/column.spice
.include ../../benches/overlay_column.spice

* The loop closed on cell 5 with the stop latch held clear; the comparator
* itself on a light load
Vota_inp ota_inp vsref 0
Vota_out ota_out cgbus 0
Xcolumn cgbus vcg_read srcbus drn vread vtun iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7
+ 0 0 0 0 0 sel5 0 0 vdd 0 column
Xdrain drive drive_b drn vdd 0 vneg drain_switch
Xdrain_wells vdd 0 vneg drain_switch_wells
Vstop stop_in 0 0
Ccomp comp 0 5f
Vcg_read vcg_read_source 0 1.5
Rcg_read vcg_read_source vcg_read 100

* Cell 5 selected until the macro sleeps at 5 us
Vsel5 sel5_source 0 PWL(0 {vdd} 5u {vdd} 5.002u 0)
Rsel5 sel5_source sel5 1k

* vtun through the host's 1 kohm: 9.5 V by 17 us as the erase bench's 10 us
* edge, then 10.5 V from 26 us and 10 V from 31 us
Vvtun vtun_source 0 PWL(0 0 7u 0 17u 9.5 25u 9.5 26u 10.5 30u 10.5 31u 10)
Rvtun vtun_source vtun 1k

* The charge of an erase from 1.2 V to 0.85 V, pushed onto the gate from 36 us
* to 37 us, gives C_T at erase bias over the erase's own span. We take it from
* a transient because an AC probe needs the retention path made stiff for its
* operating point, and that read C_T 1 to 2 % low.
Ierase 0 xcolumn.xcell5_fg PWL(0 0 36u 0 36.01u {erase_charge / 1u} 37u {erase_charge / 1u} 37.01u 0)

.csparam supply = {vdd}

.control
save v(xcolumn.xcell5_fg) v(cgbus) v(vtun) v(qmon5) v(pd) v(vdd)

* Awake from 0.2 us, armed from 2.2 us to 3.81 us, asleep from 5 us
alter vpd pwl = [ 0 $&supply 0.2u $&supply 0.21u 0 5u 0 5.002u $&supply ]
alter vinj_en pwl = [ 0 0 2.2u 0 2.21u $&supply 3.81u $&supply 3.812u 0 ]

* Starting charge near the 1.2 V write, so that the preset has little to move
alter ncharge5 vstore = -1.75

* The preset as in the erase bench: V(fg, cg) pinned through 300 kohm for
* 1 us from 2.8 us, so that V_cg sits at the target at injection bias, and
* inj_en falls 10 ns after it ends
stop when time > 2.8u
tran 10n 40u
let gate = v(xcolumn.xcell5_fg)
let store = gate[length(gate) - 1] - target
alter ncharge5 vstore = $&store
alter ncharge5 rleak = 3e5
delete all
stop when time > 3.8u
resume
alter ncharge5 rleak = 1e15
delete all
resume

* Levels at each step
meas tran written_v find v(cgbus) at = 3.805u
meas tran pd_asleep find v(pd) at = 6.9u
meas tran fg_asleep find v(xcolumn.xcell5_fg) at = 6.9u
meas tran fg_95 find v(xcolumn.xcell5_fg) at = 25u
meas tran vtun_95 find v(vtun) at = 25u
meas tran fg_105 find v(xcolumn.xcell5_fg) at = 30u
meas tran vtun_105 find v(vtun) at = 30u
meas tran fg_100 find v(xcolumn.xcell5_fg) at = 35.9u
meas tran vtun_100 find v(vtun) at = 35.9u
meas tran fg_moved find v(xcolumn.xcell5_fg) at = 40u

* Charge that tunnels, from the cell's monitor (1 V for 10 fC): before the
* gate is read at 10 V, and while the erase's charge is pushed on
meas tran charge_asleep find v(qmon5) at = 6.9u
meas tran charge_read find v(qmon5) at = 35.9u
meas tran charge_moved find v(qmon5) at = 40u
let tunnelled_fc = (charge_asleep - charge_read) * 10
let moved_fc = erase_charge * 1e15 + (charge_read - charge_moved) * 10
let total_ff = moved_fc / (fg_moved - fg_100)
print written_v pd_asleep fg_asleep fg_95 vtun_95 fg_105 vtun_105 fg_100 vtun_100 fg_moved
print tunnelled_fc moved_fc total_ff
.endc
