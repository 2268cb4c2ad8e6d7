alyinject erase: cells 2 and 5 written to 0.9 V and 1.2 V, then erased at vtun = 10 V for 1 s

.include macro.spice
.include references.spice
.include overlay.spice

* Supplies
Vvdd vdd 0 {vdd}
Vvneg vneg 0 {vneg}

* Tunnelling pin, through the host's 1 kohm; the erase phase steps it to 10 V
Vvtun vtun_source 0 0
Rvtun vtun_source vtun 1k

* Writes: cell 2 selected from 1 us to 8 us, cell 5 from 9 us to 16 us, each
* armed 2.2 us after pd falls, preset, and disarmed 10 ns after its preset
* ends; the loop then holds the cell at parked bias for the readback
Vpd pd_source 0 PWL(0 {vdd} 1u {vdd} 1.002u 0 8u 0 8.002u {vdd} 9u {vdd} 9.002u 0 16u 0 16.002u {vdd})
Rpd pd_source pd 1k
Vsel2 sel2_source 0 PWL(0 0 1u 0 1.002u {vdd} 8u {vdd} 8.002u 0)
Rsel2 sel2_source sel2 1k
Vsel5 sel5_source 0 PWL(0 0 9u 0 9.002u {vdd} 16u {vdd} 16.002u 0)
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
+ v(xdut.xcolumn.xcell0.fg) v(xdut.xcolumn.xcell0.cg) v(xdut.xcolumn.xcell1.fg) v(xdut.xcolumn.xcell1.cg) v(xdut.xcolumn.xcell2.fg) v(xdut.xcolumn.xcell2.cg) v(xdut.xcolumn.xcell3.fg) v(xdut.xcolumn.xcell3.cg) v(xdut.xcolumn.xcell4.fg) v(xdut.xcolumn.xcell4.cg) v(xdut.xcolumn.xcell5.fg) v(xdut.xcolumn.xcell5.cg) v(xdut.xcolumn.xcell6.fg) v(xdut.xcolumn.xcell6.cg) v(xdut.xcolumn.xcell7.fg) v(xdut.xcolumn.xcell7.cg)

* The run has three phases, each from its own operating point: the writes
* and first readbacks, the erase asleep, and the second readbacks. ngspice
* never steps past the tran step, so the erase takes 1 ms steps and the
* others 50 ns. Between phases every cell's retention path is set to the
* V(fg, cg) that the phase before ended on, asleep as the next one starts,
* so the charge carries over. Its resistance is 1 Gohm for the operating
* point and the first nanosecond, because at 1e15 ohm the gate's row of the
* matrix is near singular and the operating point failed at ss_cold; with no
* other DC current into the gate the solution is the same.

* Starting charge well below target, as in the program bench
alter ncharge2 vstore = -1.30
alter ncharge5 vstore = -1.60

* Each preset pins V(fg, cg) through 300 kohm for 1 us, so that V_cg sits at
* the target itself at injection bias, and inj_en falls 10 ns later: the cell
* then holds the charge of a write that stopped at target.
stop when time > 3.8u
tran 50n 18u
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

set wr_singlescale
set wr_vecnames
let cgbus = v(xdut.cgbus)
wrdata erase_write.txt cgbus inj_en sel2 sel5 stopped vdd

* Erase: asleep, vtun at 10 V for 1 s with 10 us edges
foreach cell 0 1 2 3 4 5 6 7
  let held = v(xdut.xcolumn.xcell{$cell}.fg) - v(xdut.xcolumn.xcell{$cell}.cg)
  let held_end = held[length(held) - 1]
  alter ncharge{$cell} vstore = $&held_end
  alter ncharge{$cell} rleak = 1e9
end
let supply = v(vdd)
let high = supply[0]
set high = "$&high"
alter vpd pwl = [ 0 $high 1 $high ]
alter vsel2 pwl = [ 0 0 1 0 ]
alter vsel5 pwl = [ 0 0 1 0 ]
alter vinj_en pwl = [ 0 0 1 0 ]
alter vvtun pwl = [ 0 0 10u 0 20u 10 1.00002 10 1.00003 0 ]
stop when time > 1n
tran 1m 1.00005
foreach cell 0 1 2 3 4 5 6 7
  alter ncharge{$cell} rleak = 1e15
end
delete all
resume
wrdata erase_sleep.txt vtun qmon2 qmon5 vdd

* Second readbacks: cell 2 selected from 1 us to 7 us, cell 5 from 8 us to 14 us
foreach cell 0 1 2 3 4 5 6 7
  let held = v(xdut.xcolumn.xcell{$cell}.fg) - v(xdut.xcolumn.xcell{$cell}.cg)
  let held_end = held[length(held) - 1]
  alter ncharge{$cell} vstore = $&held_end
  alter ncharge{$cell} rleak = 1e9
end
alter vvtun pwl = [ 0 0 1 0 ]
alter vpd pwl = [ 0 $high 1u $high 1.002u 0 7u 0 7.002u $high 8u $high 8.002u 0 14u 0 14.002u $high ]
alter vsel2 pwl = [ 0 0 1u 0 1.002u $high 7u $high 7.002u 0 ]
alter vsel5 pwl = [ 0 0 8u 0 8.002u $high 14u $high 14.002u 0 ]
stop when time > 1n
tran 50n 15u
foreach cell 0 1 2 3 4 5 6 7
  alter ncharge{$cell} rleak = 1e15
end
delete all
resume
let cgbus = v(xdut.cgbus)
wrdata erase_read.txt cgbus sel2 sel5 vdd
.endc

.end
