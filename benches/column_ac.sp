alyinject column_ac: the column's capacitance at srcbus, cell 2 at write bias

* Cell 2 selected, srcbus at the loop's level, drain on vneg, vtun at 0 V
Vvdd vdd 0 {vdd}
Vcgbus cgbus 0 1.05
Vcg_read vcg_read 0 1.5
Vsrcbus srcbus 0 0.45 ac 1
Vdrn drn 0 {vneg}
Vvtun vtun 0 0
.include references.spice
Vsel2 sel2 0 {vdd}
Xcolumn cgbus vcg_read srcbus drn vread vtun iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7
+ 0 0 sel2 0 0 0 0 0 vdd 0 column

* Injection and tunnelling off: the retention path can't return them at DC
.include charge_model.spice
.model cell_hold fgcharge beta=1e-30 area=0
Ncharge0 xcolumn.xcell0.fg xcolumn.xcell0.cg xcolumn.xcell0.chan xcolumn.xcell0.src drn vtun qmon0 cell_hold vstore=-1.7 rleak=1e9
Ncharge1 xcolumn.xcell1.fg xcolumn.xcell1.cg xcolumn.xcell1.chan xcolumn.xcell1.src drn vtun qmon1 cell_hold vstore=-1.7 rleak=1e9
Ncharge2 xcolumn.xcell2.fg xcolumn.xcell2.cg xcolumn.xcell2.chan xcolumn.xcell2.src drn vtun qmon2 cell_hold vstore=-1.7 rleak=1e9
Ncharge3 xcolumn.xcell3.fg xcolumn.xcell3.cg xcolumn.xcell3.chan xcolumn.xcell3.src drn vtun qmon3 cell_hold vstore=-1.7 rleak=1e9
Ncharge4 xcolumn.xcell4.fg xcolumn.xcell4.cg xcolumn.xcell4.chan xcolumn.xcell4.src drn vtun qmon4 cell_hold vstore=-1.7 rleak=1e9
Ncharge5 xcolumn.xcell5.fg xcolumn.xcell5.cg xcolumn.xcell5.chan xcolumn.xcell5.src drn vtun qmon5 cell_hold vstore=-1.7 rleak=1e9
Ncharge6 xcolumn.xcell6.fg xcolumn.xcell6.cg xcolumn.xcell6.chan xcolumn.xcell6.src drn vtun qmon6 cell_hold vstore=-1.7 rleak=1e9
Ncharge7 xcolumn.xcell7.fg xcolumn.xcell7.cg xcolumn.xcell7.chan xcolumn.xcell7.src drn vtun qmon7 cell_hold vstore=-1.7 rleak=1e9

.control
* Cell 2's stored charge that passes iprog (1 uA) in Minj, by halving a
* bracket of V(fg, cg); each step is one operating point
set low = -2.2
set high = -1.2
repeat 20
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter ncharge2 vstore = $middle
  op
  if -i(vsrcbus) gt 1u
    set low = "$middle"
  else
    set high = "$middle"
  end
end
let stored = ($low + $high) / 2
set stored = "$&stored"
alter ncharge2 vstore = $stored
op
let fg_v = v(xcolumn.xcell2.fg)
let minj_ua = -i(vsrcbus) * 1e6
print fg_v minj_ua

ac lin 1 1meg 1meg
let source_cap_ff = -imag(i(vsrcbus)) / (2 * pi * 1e6) * 1e15
print source_cap_ff
.endc

.end
