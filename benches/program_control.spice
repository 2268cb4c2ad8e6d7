.control
set wr_singlescale
set wr_vecnames
save v(xdut.cgbus) v(vtarg) v(stopped) v(inj_en) v(sel2) v(sel5) v(qmon2) v(qmon5) v(done) v(at_target) v(timeout)
+ i(vdut) i(vvneg) i(viout2) i(viout5) v(vdd) v(vcg_read) v(xdut.xcolumn.xcell2_fg) v(xdut.xcolumn.xcell5_fg)

* Starting charge: a guess well below target, so that no corner trips at arm
alter ncharge2 vstore = -1.30
alter ncharge5 vstore = -1.60

* The operating point takes every retention path at 1 Gohm, because at
* 1e15 ohm the gates' rows of the matrix are near singular
.include retention_hold.spice
tran 50n 100u
.include retention_release.spice

* Each write is armed at 2.75 us and 54.75 us. 0.6 us later the bench presets
* the cell's charge so that V_cg sits 40 mV below target at injection bias:
* it reads the gate voltage that the loop holds, and lowers the retention
* resistance for 1 us so that the stored charge moves to that value.
stop when time > 3.35u
resume
let gate = v(xdut.xcolumn.xcell2_fg)
let store = gate[length(gate) - 1] - (0.9 - 0.040)
alter ncharge2 vstore = $&store
alter ncharge2 rleak = 3e5
delete all
stop when time > 4.35u
resume
alter ncharge2 rleak = 1e15
delete all

* A ramp_goal above zero (V/s) scales the cells' injection beta at 6 us, once
* the first write ramps steadily, so that it and the second write ramp at that
* rate. The circuit is not changed.
if ramp_goal > 0
  stop when time > 6u
  resume
  meas tran ramp_from find v(xdut.cgbus) at = 5u
  meas tran ramp_to find v(xdut.cgbus) at = 6u
  let ramp_found = (ramp_to - ramp_from) / 1u
  if ramp_found <= 0
    echo "program: cgbus does not ramp up before 6 us, so the injection rate can't be set"
    quit 1
  end
  let scale = ramp_goal / ramp_found
  print ramp_found scale
  let beta_fast = @cell_charge[beta] * scale
  altermod cell_charge beta = $&beta_fast
  delete all
end

stop when time > 55.35u
resume
let gate = v(xdut.xcolumn.xcell5_fg)
let store = gate[length(gate) - 1] - (1.2 - 0.040)
alter ncharge5 vstore = $&store
alter ncharge5 rleak = 3e5
delete all
stop when time > 56.35u
resume
alter ncharge5 rleak = 1e15
delete all
resume

let cgbus = v(xdut.cgbus)
let supply_current = abs(i(vdut)) + abs(i(vvneg))
let iout2 = i(viout2)
let iout5 = i(viout5)
wrdata program_waves.txt cgbus vtarg vcg_read stopped inj_en sel2 sel5 qmon2 qmon5 done at_target timeout supply_current iout2 iout5 vdd
.endc
