alyinject program bench: cell 2 to 0.9 V, cell 5 to 1.2 V, then both read

* Injection as the cell's model gives it
.csparam ramp_goal = 0

.include program_circuit.spice
.include program_control.spice

.end
