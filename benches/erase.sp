alyinject erase: cells 2 and 5 written to 0.9 V and 1.2 V, then erased at vtun = 10 V for 1 s

.include erase_circuit.spice
.csparam vtun_erase = 10

.control
.include erase_phases.spice

* Second readbacks: cell 2 selected from 1 us to 7 us, cell 5 from 8 us to 14 us
.include erase_carry.spice
alter vvtun pwl = [ 0 0 1 0 ]
alter vpd pwl = [ 0 $high 1u $high 1.002u 0 7u 0 7.002u $high 8u $high 8.002u 0 14u 0 14.002u $high ]
alter vsel2 pwl = [ 0 0 1u 0 1.002u $high 7u $high 7.002u 0 ]
alter vsel5 pwl = [ 0 0 8u 0 8.002u $high 14u $high 14.002u 0 ]
.include retention_hold.spice
tran 50n 15u
.include retention_release.spice
resume
let cgbus = v(xdut.cgbus)
wrdata erase_read.txt cgbus sel2 sel5 vdd
.endc

.end
