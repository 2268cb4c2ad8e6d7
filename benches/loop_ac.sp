alyinject loop_ac: programming loop broken at the OTA output, at injection bias

.include macro.spice
.include references.spice
.include overlay_column.spice

Vcg_read vcg_read_source 0 1.5
Rcg_read vcg_read_source vcg_read 100

* Supplies
Vvdd vdd 0 {vdd}
Vvneg vneg 0 {vneg}
Vvtun vtun_source 0 0
Rvtun vtun_source vtun 100

* References and controls: cell 2 selected, drain on vneg
Vtarg vtarg_source 0 1.2
Rtarg vtarg_source vtarg 1k
Vpd pd_source 0 0
Rpd pd_source pd 1k
Vsel sel_on 0 {vdd}
Rsel sel_on sel2 1k

* The drain switch driven on from the bench. The stop latch holds either state
* with inj_en high, and the operating point (found by source stepping) leaves
* it set, with the drain parked.
Vdrive drive_source 0 {vdd}
Rdrive drive_source drive 1k
Vdrive_b drive_b_source 0 {vneg}
Rdrive_b drive_b_source drive_b 1k

* The macro as in alyinject, with the probe between the OTA and cgbus
Xbias pd ota_ibias comp_ibias srcbus vsref vdd 0 bias
Xota vsref srcbus ota_out ota_ibias pd vdd 0 ota
Xcomp cgbus vtarg comp comp_ibias pd vdd 0 comparator
Xdrain drive drive_b drn vdd 0 vneg drain_switch
Xdrain_wells vdd 0 vneg drain_switch_wells
Xcolumn cgbus vcg_read srcbus drn vread vtun iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7
+ 0 0 sel2 0 0 0 0 0 vdd 0 column

* srcbus from the column's tap to the OTA and bias, at its 5 fF budget: the
* drawn macro's extraction has 4.1 fF of wire there
Cwire_srcbus srcbus 0 5f

* Next-stage loads of the unused outputs
Ccomp_load comp 0 5f

* Middlebrook double injection at the break
Vprobe cgbus ota_out dc 0 ac 0
Iprobe 0 cgbus dc 0 ac 0

.control
* The stored charge puts V_cg mid-range. The retention path is lowered so that
* the injection current has a DC return at the operating point; at 1 Mohm it
* moves the gate by under 1 mV and its zero sits far below the crossover.
alter ncharge2 vstore = -1.7
alter ncharge2 rleak = 1e6

* The unselected cells' retention paths at 1 Gohm, which moves no gate,
* because at 1e15 ohm the gates' rows of the matrix are near singular
foreach cell 0 1 3 4 5 6 7
  alter ncharge{$cell} rleak = 1e9
end

op
let drain_v = v(drn)
print drain_v

alter vprobe ac = 1
ac dec 40 1k 1g
let voltage_ratio = -v(ota_out) / v(cgbus)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1k 1g
let current_ratio = i(vprobe) / (1 - i(vprobe))
let loop_gain = (ac1.voltage_ratio * current_ratio - 1) / (ac1.voltage_ratio + current_ratio + 2)
let loop_db = db(loop_gain)
let loop_deg = 180 / pi * cph(loop_gain)
meas ac crossover when loop_db = 0 fall = 1
meas ac phase_at_crossover find loop_deg at = crossover
meas ac dc_loop_gain_db find loop_db at = 1k
meas ac phase_at_1k find loop_deg at = 1k

* Count the margin from the low-frequency phase, whatever turn cph starts on
let phase_margin_deg = 180 + phase_at_crossover - 360 * floor(phase_at_1k / 360 + 0.5)
let crossover_mhz = crossover / 1e6
print phase_margin_deg crossover_mhz
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt loop_db loop_deg
.endc

.end
