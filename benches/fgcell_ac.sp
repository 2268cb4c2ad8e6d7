alyinject fgcell_ac: the cell's share of the floating gate, at write bias

* Selected, src at the loop's level, drain on vneg, vtun at 0 V
Vvdd vdd 0 {vdd}
Vcgbus cgbus 0 1.05 ac 1
Vcg_read vcg_read 0 1.5
Vsrcbus srcbus 0 0.45
Vdrn drn 0 {vneg}
Vvtun vtun 0 0
Vread vread 0 0.55
Viout iout 0 0
Xcell cgbus vcg_read srcbus drn vread vtun iout vdd vdd 0 fgcell

* The gate at the write's level, near 1 uA in Minj. Injection and
* tunnelling are off: the retention path can't return them at DC.
.include charge_model.spice
.model cell_hold fgcharge beta=1e-30 area=0
Ncharge xcell.fg xcell.cg xcell.chan xcell.src drn vtun qmon cell_hold vstore=-1.7 rleak=1e9

.control
op
let fg_v = v(xcell.fg)
let minj_ua = -i(vsrcbus) * 1e6
print fg_v minj_ua
ac lin 1 1meg 1meg
let gate_share = mag(v(xcell.fg))
print gate_share
.endc

.end
