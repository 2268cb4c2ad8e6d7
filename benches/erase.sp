alyinject erase: cells 2 and 5 written to 0.9 V and 1.2 V, then erased at vtun = 10 V for 1 s

.include macro.spice
.include references.spice
.include overlay.spice

* Supplies
Vvdd vdd 0 {vdd}
Vvneg vneg 0 {vneg}

* Tunnelling pin: 10 V for 1 s from 30 us, through the host's 1 kohm with
* 10 us edges
Vvtun vtun_source 0 PWL(0 0 30u 0 40u 10 1.00004 10 1.00005 0)
Rvtun vtun_source vtun 1k

* Writes: cell 2 selected from 1 us to 8 us, cell 5 from 9 us to 16 us, each
* armed 2.2 us after pd falls, preset, and disarmed 10 ns after its preset
* ends; the loop then holds the cell at parked bias for the readback. After
* the erase each cell is selected again, unarmed, for its second readback.
Vpd pd_source 0 PWL(0 {vdd} 1u {vdd} 1.002u 0 8u 0 8.002u {vdd} 9u {vdd} 9.002u 0 16u 0 16.002u {vdd}
+ 1.0001 {vdd} 1.000100002 0 1.000106 0 1.000106002 {vdd} 1.000107 {vdd} 1.000107002 0 1.000113 0 1.000113002 {vdd})
Rpd pd_source pd 1k
Vsel2 sel2_source 0 PWL(0 0 1u 0 1.002u {vdd} 8u {vdd} 8.002u 0
+ 1.0001 0 1.000100002 {vdd} 1.000106 {vdd} 1.000106002 0)
Rsel2 sel2_source sel2 1k
Vsel5 sel5_source 0 PWL(0 0 9u 0 9.002u {vdd} 16u {vdd} 16.002u 0
+ 1.000107 0 1.000107002 {vdd} 1.000113 {vdd} 1.000113002 0)
Rsel5 sel5_source sel5 1k
Vinj_en inj_en_source 0 PWL(0 0 3.2u 0 3.202u {vdd} 4.81u {vdd} 4.812u 0 11.2u 0 11.202u {vdd} 12.81u {vdd} 12.812u 0)
Rinj_en inj_en_source inj_en 1k
Rsel0 sel0 0 1k
Rsel1 sel1 0 1k
Rsel3 sel3 0 1k
Rsel4 sel4 0 1k
Rsel6 sel6 0 1k
Rsel7 sel7 0 1k

* vtarg is held 30 mV above each target, so that the comparator does not park
* the drain in the middle of a preset
Vtarg vtarg_source 0 PWL(0 0.93 8.5u 0.93 8.502u 1.23)
Rtarg vtarg_source vtarg 1k

Vcg_read vcg_read_source 0 1.5
Rcg_read vcg_read_source vcg_read 100

Xdut vdd 0 vneg vtun vtarg vcg_read vread iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7
+ pd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 inj_en stopped alyinject
Cstopped stopped 0 20f

.control
save v(xdut.cgbus) v(vtun) v(inj_en) v(sel2) v(sel5) v(qmon2) v(qmon5) v(vdd) v(stopped)
+ v(xdut.xcolumn.xcell2.fg) v(xdut.xcolumn.xcell5.fg)

* Starting charge well below target, as in the program bench
alter ncharge2 vstore = -1.30
alter ncharge5 vstore = -1.60

* Each preset pins V(fg, cg) through 300 kohm for 1 us, so that V_cg sits at
* the target itself at injection bias, and inj_en falls 10 ns later: the cell
* then holds the charge of a write that stopped at target. The solver may
* step 1 ms through the erase, where nothing moves faster than the charge.
stop when time > 3.8u
tran 1m 1.000115
let gate = v(xdut.xcolumn.xcell2.fg)
let store = gate[length(gate) - 1] - 0.9
alter ncharge2 vstore = $&store
alter ncharge2 rleak = 3e5
delete all
stop when time > 4.8u
resume
alter ncharge2 rleak = 1e15
delete all

stop when time > 11.8u
resume
let gate = v(xdut.xcolumn.xcell5.fg)
let store = gate[length(gate) - 1] - 1.2
alter ncharge5 vstore = $&store
alter ncharge5 rleak = 3e5
delete all
stop when time > 12.8u
resume
alter ncharge5 rleak = 1e15
delete all
resume

let cgbus = v(xdut.cgbus)
set wr_singlescale
set wr_vecnames
wrdata erase_waves.txt cgbus vtun inj_en sel2 sel5 qmon2 qmon5 stopped vdd
.endc

.end
