alyinject program_fast bench: the program bench with injection sped up to 5 V/ms

* Each cell's injection beta is raised during the first write until V_cg ramps
* at 5 V/ms, at every corner
.csparam ramp_goal = 5e3

.include program_circuit.spice
.include program_control.spice

.end
