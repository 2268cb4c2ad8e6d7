model cell: control-gate coupling of the cell and its share of the floating gate

* The cell selected, at injection bias, its source held at the loop's level
Xcell cgbus vcg_read srcbus drn vread vtun iout vdd vdd 0 fgcell
.include ../../benches/charge_model.spice
Ncharge xcell.fg xcell.cg xcell.chan xcell.src drn vtun qmon cell_charge
Vvdd vdd 0 {vdd}
Vcgbus cgbus 0 1.05 ac 1
Vcg_read vcg_read 0 1.5
Vsrcbus srcbus 0 0.45
Vdrn drn 0 {vneg}
Vvtun vtun 0 0
Vread vread 0 0.55
Viout iout 0 0

* The gate's AC ground for the coupling run, open in the first. It takes in
* the drawn cell's wiring between the control gate and the gate, which adds
* to the MIM itself.
Vgate_probe xcell.fg gate_hold 0
Cgate_hold gate_hold 0 1e-21

.control
* Injection needs a DC return at the operating point, as in loop_ac. Both
* figures are taken against the control gate itself, because with the gate
* held at AC ground the select switch drops several percent of cgbus's step
* at ss_cold.
alter ncharge rleak = 1e6
ac lin 1 10meg 10meg
let share = mag(v(xcell.fg) / v(xcell.cg))
set share = "$&share"

* Coupling: the capacitive current into the gate held at AC ground
alter cgate_hold = 1
ac lin 1 10meg 10meg
let gate_share = $share
let ccg_ff = imag(i(vgate_probe) / v(xcell.cg)) / (2 * pi * 10e6) * 1e15
print gate_share ccg_ff
.endc
