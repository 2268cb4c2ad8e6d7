* Corner multipliers of the kit's p-well to deep n-well junction without its
* series resistance. The combined models define them for no corner, so they
* are set to the typical values of the kit's ngspice corner files.
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = 0.982
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = 0.963


* The schematics instantiate every kit device as a subcircuit, so the kit's
* diode model is called through one of the same name
.subckt sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor well deep_nwell area=1 pj=1
Djunction well deep_nwell sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area={area} pj={pj}
.ends sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor
