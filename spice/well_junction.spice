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

* Junctions of the stop path's deep n-wells, with the drawn area (um2) and
* perimeter (um): the isolated p-well (vneg), the hole of the n-well ring, to
* the deep n-well (vdd), and the deep n-well to the substrate (vss).
* Magic extracts neither, so they stand beside each instance of the level
* shifter and the drain switch, one level up.
.subckt level_shifter_wells vdd vss vneg
XDpw vneg vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=27.72 pj=21.32
XDdn vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=53.92 perim=29.56
.ends level_shifter_wells

.subckt drain_switch_wells vdd vss vneg
XDpw vneg vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=20.44 pj=19.68
XDdn vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=68.06 perim=33.1
.ends drain_switch_wells
