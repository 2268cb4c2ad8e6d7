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
Ncharge0 xcolumn.xcell0_fg xcolumn.xcell0_cg xcolumn.xcell0_chan xcolumn.xcell0_src drn vtun qmon0 cell_hold vstore=-1.7 rleak=1e9
Ncharge1 xcolumn.xcell1_fg xcolumn.xcell1_cg xcolumn.xcell1_chan xcolumn.xcell1_src drn vtun qmon1 cell_hold vstore=-1.7 rleak=1e9
Ncharge2 xcolumn.xcell2_fg xcolumn.xcell2_cg xcolumn.xcell2_chan xcolumn.xcell2_src drn vtun qmon2 cell_hold vstore=-1.7 rleak=1e9
Ncharge3 xcolumn.xcell3_fg xcolumn.xcell3_cg xcolumn.xcell3_chan xcolumn.xcell3_src drn vtun qmon3 cell_hold vstore=-1.7 rleak=1e9
Ncharge4 xcolumn.xcell4_fg xcolumn.xcell4_cg xcolumn.xcell4_chan xcolumn.xcell4_src drn vtun qmon4 cell_hold vstore=-1.7 rleak=1e9
Ncharge5 xcolumn.xcell5_fg xcolumn.xcell5_cg xcolumn.xcell5_chan xcolumn.xcell5_src drn vtun qmon5 cell_hold vstore=-1.7 rleak=1e9
Ncharge6 xcolumn.xcell6_fg xcolumn.xcell6_cg xcolumn.xcell6_chan xcolumn.xcell6_src drn vtun qmon6 cell_hold vstore=-1.7 rleak=1e9
Ncharge7 xcolumn.xcell7_fg xcolumn.xcell7_cg xcolumn.xcell7_chan xcolumn.xcell7_src drn vtun qmon7 cell_hold vstore=-1.7 rleak=1e9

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
let fg_v = v(xcolumn.xcell2_fg)
let minj_ua = -i(vsrcbus) * 1e6
print fg_v minj_ua

ac lin 1 1meg 1meg
let source_cap_ff = -imag(i(vsrcbus)) / (2 * pi * 1e6) * 1e15
print source_cap_ff
.endc

.end
