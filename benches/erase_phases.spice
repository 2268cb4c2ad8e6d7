* Erase bench: the writes and first readbacks, then the erase
save v(xdut.cgbus) v(vtun) v(inj_en) v(sel2) v(sel5) v(qmon2) v(qmon5) v(vdd) v(stopped)
+ v(xdut.xcolumn.xcell0_fg) v(xdut.xcolumn.xcell0_cg) v(xdut.xcolumn.xcell1_fg) v(xdut.xcolumn.xcell1_cg) v(xdut.xcolumn.xcell2_fg) v(xdut.xcolumn.xcell2_cg) v(xdut.xcolumn.xcell3_fg) v(xdut.xcolumn.xcell3_cg) v(xdut.xcolumn.xcell4_fg) v(xdut.xcolumn.xcell4_cg) v(xdut.xcolumn.xcell5_fg) v(xdut.xcolumn.xcell5_cg) v(xdut.xcolumn.xcell6_fg) v(xdut.xcolumn.xcell6_cg) v(xdut.xcolumn.xcell7_fg) v(xdut.xcolumn.xcell7_cg)

* The run has three phases, each from its own operating point: the writes
* and first readbacks, the erase asleep, and the second readbacks. ngspice
* never steps past the tran step, so the erase takes 1 ms steps and the
* others 50 ns. Between phases every cell's retention path is set to the
* V(fg, cg) that the phase before ended on, asleep as the next one starts,
* so the charge carries over. Each phase's operating point takes the
* retention paths at 1 Gohm, and the first nanosecond restores 1e15 ohm,
* because at 1e15 ohm the gates' rows of the matrix are near singular and
* operating points failed at ss_cold. With no other DC current into a gate
* the solution is the same.

* Starting charge well below target, as in the program bench
alter ncharge2 vstore = -1.30
alter ncharge5 vstore = -1.60

* Each preset pins V(fg, cg) through 300 kohm for 1 us, so that V_cg sits at
* the target itself at injection bias, and inj_en falls 10 ns later: the cell
* then holds the charge of a write that stopped at target.
.include retention_hold.spice
tran 50n 18u
.include retention_release.spice
stop when time > 3.8u
resume
let gate = v(xdut.xcolumn.xcell2_fg)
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
let gate = v(xdut.xcolumn.xcell5_fg)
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

* Erase: asleep, vtun at vtun_erase (10 V in the erase bench) for 1 s with
* 10 us edges
.include erase_carry.spice
let supply = v(vdd)
let high = supply[0]
set high = "$&high"
let top = vtun_erase
set top = "$&top"
alter vpd pwl = [ 0 $high 1 $high ]
alter vsel2 pwl = [ 0 0 1 0 ]
alter vsel5 pwl = [ 0 0 1 0 ]
alter vinj_en pwl = [ 0 0 1 0 ]
alter vvtun pwl = [ 0 0 10u 0 20u $top 1.00002 $top 1.00003 0 ]
.include retention_hold.spice
tran 1m 1.00005
.include retention_release.spice
resume
wrdata erase_sleep.txt vtun qmon2 qmon5 vdd

