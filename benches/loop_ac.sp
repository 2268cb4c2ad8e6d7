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

* References and controls: cell 2 selected, drain on vneg. vtarg sits 40 mV
* over the highest case, so that the comparator is off its trip point in every
* case, as it is through a write's ramp. At V_cg = vtarg the operating point
* lands anywhere on the trip, and within 2 mV of it the margin moved by 5 degrees.
Vtarg vtarg_source 0 1.24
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
* The retention path is lowered so that the injection current has a DC return
* at the operating point; at 1 Mohm it moves the gate by under 1 mV and its
* zero sits far below the crossover.
alter ncharge2 rleak = 1e6

* The unselected cells' retention paths at 1 Gohm, which moves no gate,
* because at 1e15 ohm the gates' rows of the matrix are near singular
foreach cell 0 1 3 4 5 6 7
  alter ncharge{$cell} rleak = 1e9
end

* A write ramps V_cg from 40 mV below its target, so the loop runs anywhere
* from 0.86 to 1.2 V. The loop holds V_fg, so V_cg follows the stored charge
* one for one, and one operating point gives the charge of every case.
alter ncharge2 vstore = -1.7
op
let drain_v = v(drn)
print drain_v
let gate_level = v(cgbus) - 1.7
set gate_level = "$&gate_level"

set worst_margin = 360
set lowest_crossover = 1e12
set landed = 1
foreach case 086 088 090 095 100 110 120
  let target = $case / 100
  set target = "$&target"
  let stored = $gate_level - $target
  set stored = "$&stored"
  alter ncharge2 vstore = $stored
  alter vprobe ac = 0
  alter iprobe ac = 0
  op
  let vcg_now = v(cgbus)
  let vcg_{$case}_v = vcg_now
  print vcg_{$case}_v
  let off_target = abs(vcg_now - $target) gt 2e-3
  if off_target
    set landed = 0
  end
  set case_vcg = "$&vcg_now"

  * Middlebrook's double injection at the break
  alter vprobe ac = 1
  ac dec 40 1k 1g
  let voltage_ratio = -v(ota_out) / v(cgbus)
  set voltage_plot = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 40 1k 1g
  let current_ratio = i(vprobe) / (1 - i(vprobe))
  let loop_gain = ({$voltage_plot}.voltage_ratio * current_ratio - 1) / ({$voltage_plot}.voltage_ratio + current_ratio + 2)
  let loop_db = db(loop_gain)
  let loop_deg = 180 / pi * cph(loop_gain)
  meas ac crossover when loop_db = 0 fall = 1
  meas ac phase_at_crossover find loop_deg at = crossover
  meas ac phase_at_1k find loop_deg at = 1k

  * Count the margin from the low-frequency phase, whatever turn cph starts on
  let margin = 180 + phase_at_crossover - 360 * floor(phase_at_1k / 360 + 0.5)
  let crossover_now = crossover / 1e6
  let phase_margin_{$case}_deg = margin
  let crossover_{$case}_mhz = crossover_now
  print phase_margin_{$case}_deg crossover_{$case}_mhz

  * The worst case's loop gain is kept for the datasheet's plot
  if margin lt $worst_margin
    set worst_margin = "$&margin"
    set worst_margin_vcg = "$case_vcg"
    let vcg = 0 * loop_db + $case_vcg
    set wr_singlescale
    set wr_vecnames
    wrdata loop_gain.txt loop_db loop_deg vcg
  end
  if crossover_now lt $lowest_crossover
    set lowest_crossover = "$&crossover_now"
    set lowest_crossover_vcg = "$case_vcg"
  end
end

* The worst over every case, and its V_cg. A case whose operating point
* missed its V_cg voids them.
if $landed
  let phase_margin_deg = $worst_margin
  let phase_margin_vcg_v = $worst_margin_vcg
  let crossover_mhz = $lowest_crossover
  let crossover_vcg_v = $lowest_crossover_vcg
  print phase_margin_deg phase_margin_vcg_v crossover_mhz crossover_vcg_v
else
  echo "loop_ac: an operating point missed its V_cg by over 2 mV, so no worst case is printed"
end
.endc

.end
