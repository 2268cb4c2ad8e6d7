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

* The coupling capacitor as the cell draws it, alone
XCcoupling coupling 0 CCG_DEVICE
Vcoupling coupling 0 0 ac 1

.control
* Injection needs a DC return at the operating point, as in loop_ac
alter ncharge rleak = 1e6
ac lin 1 10meg 10meg
let gate_share = mag(v(xcell.fg))
let ccg_ff = mag(i(vcoupling)) / (2 * pi * 10e6) * 1e15
print gate_share ccg_ff
.endc
