alyinject erase_write: cell 5 written to 1.2 V, erased for 1 s at vtun = 10 V or as a run sets it, then written to 1.2 V again

.include erase_circuit.spice

* Erase voltage, which a run may set: make erase-write VTUN=10.5
.param vtun_erase = 10
.csparam vtun_erase = {vtun_erase}

.control
.include erase_phases.spice

* Write of cell 5 from its erased level: awake and selected from 1 us, armed
* at 3.2 us, disarmed at 1130 us. The stop latch ends injection at the target
* with no clock, as in the macro. The slowest write, after an erase at 10.5 V
* at ss_cold, takes about 850 us, so the disarm leaves it 33 % more time.
* The write steps at 10 ns at most: at 50 ns the trip fell inside one step,
* and at tt after 10.5 V the stop error read 0.09 mV against 0.18 mV at 5 ns.
.include erase_carry.spice
alter vvtun pwl = [ 0 0 1 0 ]
alter vtarg pwl = [ 0 1.2 1 1.2 ]
alter vpd pwl = [ 0 $high 1u $high 1.002u 0 1133u 0 1133.002u $high ]
alter vsel5 pwl = [ 0 0 1u 0 1.002u $high 1133u $high 1133.002u 0 ]
alter vinj_en pwl = [ 0 0 3.2u 0 3.202u $high 1130u $high 1130.002u 0 ]
.include retention_hold.spice
tran 10n 1135u
.include retention_release.spice
resume
let cgbus = v(xdut.cgbus)
let vtarg_now = v(vtarg)
wrdata erase_rewrite.txt cgbus vtarg inj_en sel5 stopped qmon5 vdd
.endc

.end
