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

* Injection and tunnelling are off: the retention path can't return them at DC
.include charge_model.spice
.model cell_hold fgcharge beta=1e-30 area=0
Ncharge xcell.fg xcell.cg xcell.chan xcell.src drn vtun qmon cell_hold vstore=-1.7 rleak=1e9

.control
* The stored charge that passes iprog (1 uA) in Minj, as the loop sets it
* during a write, by halving a bracket of V(fg, cg); each step is one
* operating point, so values are kept as variables
set low = -2.2
set high = -1.2
repeat 20
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter ncharge vstore = $middle
  op
  if -i(vsrcbus) gt 1u
    set low = "$middle"
  else
    set high = "$middle"
  end
end
let stored = ($low + $high) / 2
set stored = "$&stored"
alter ncharge vstore = $stored
op
let fg_v = v(xcell.fg)
let minj_ua = -i(vsrcbus) * 1e6
print fg_v minj_ua

ac lin 1 1meg 1meg
let gate_share = mag(v(xcell.fg))
print gate_share
.endc

.end
