alyinject erase_write: cell 5 written to 1.2 V, erased at vtun = 10 V for 1 s, then written to 1.2 V again

.include erase_circuit.spice

.control
.include erase_phases.spice

* Write of cell 5 from its erased level: awake and selected from 1 us, armed
* at 3.2 us, disarmed at 400 us. The stop latch ends injection at the target
* with no clock, as in the macro; the ramp of about 0.5 V takes about 270 us
* at tt.
.include erase_carry.spice
alter vvtun pwl = [ 0 0 1 0 ]
alter vtarg pwl = [ 0 1.2 1 1.2 ]
alter vpd pwl = [ 0 $high 1u $high 1.002u 0 403u 0 403.002u $high ]
alter vsel5 pwl = [ 0 0 1u 0 1.002u $high 403u $high 403.002u 0 ]
alter vinj_en pwl = [ 0 0 3.2u 0 3.202u $high 400u $high 400.002u 0 ]
.include retention_hold.spice
tran 50n 405u
.include retention_release.spice
resume
let cgbus = v(xdut.cgbus)
let vtarg_now = v(vtarg)
wrdata erase_rewrite.txt cgbus vtarg inj_en sel5 stopped qmon5 vdd
.endc

.end
