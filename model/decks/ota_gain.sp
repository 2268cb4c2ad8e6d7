model ota_gain: OTA gain at the programming input, with cgbus at the target

* target comes with each run
.include blocks.spice

* A very slow DC loop sets srcbus so that cgbus sits at the target; at 10 Hz
* the OTA is open
Vota_inp ota_inp vsref 0 ac 1
Vwire ota_out cgbus 0
Ccgbus cgbus 0 5p
Efeedback feedback 0 vol = 'v(vsref) + v(cgbus) - target'
Rfeedback feedback srcbus 1k
Cfeedback srcbus 0 1

Vcomp comp stop_in 0
Xdrain drive drive_b drn vdd 0 vneg drain_switch
Xdrain_wells vdd 0 vneg drain_switch_wells
Cdrn drn 0 100f

.control
alter vpd pwl = [ 0 0 1 0 ]
op
let cgbus_v = v(cgbus)
print cgbus_v
ac dec 5 10 100
meas ac gain_db find vdb(cgbus) at = 10
print gain_db
.endc
