* Charge overlay: the floating gate's charge in each cell of alyinject, placed by
* hierarchical name on the nets that the cell labels, as the drawn column's
* extraction names them. The benches name the macro xdut and its tunnelling pin
* vtun, and the monitors qmon0 to qmon7 are bench nodes.
.include charge_model.spice

Ncharge0 xdut.xcolumn.xcell0_fg xdut.xcolumn.xcell0_cg xdut.xcolumn.xcell0_chan xdut.xcolumn.xcell0_src xdut.drn vtun qmon0 cell_charge
Ncharge1 xdut.xcolumn.xcell1_fg xdut.xcolumn.xcell1_cg xdut.xcolumn.xcell1_chan xdut.xcolumn.xcell1_src xdut.drn vtun qmon1 cell_charge
Ncharge2 xdut.xcolumn.xcell2_fg xdut.xcolumn.xcell2_cg xdut.xcolumn.xcell2_chan xdut.xcolumn.xcell2_src xdut.drn vtun qmon2 cell_charge
Ncharge3 xdut.xcolumn.xcell3_fg xdut.xcolumn.xcell3_cg xdut.xcolumn.xcell3_chan xdut.xcolumn.xcell3_src xdut.drn vtun qmon3 cell_charge
Ncharge4 xdut.xcolumn.xcell4_fg xdut.xcolumn.xcell4_cg xdut.xcolumn.xcell4_chan xdut.xcolumn.xcell4_src xdut.drn vtun qmon4 cell_charge
Ncharge5 xdut.xcolumn.xcell5_fg xdut.xcolumn.xcell5_cg xdut.xcolumn.xcell5_chan xdut.xcolumn.xcell5_src xdut.drn vtun qmon5 cell_charge
Ncharge6 xdut.xcolumn.xcell6_fg xdut.xcolumn.xcell6_cg xdut.xcolumn.xcell6_chan xdut.xcolumn.xcell6_src xdut.drn vtun qmon6 cell_charge
Ncharge7 xdut.xcolumn.xcell7_fg xdut.xcolumn.xcell7_cg xdut.xcolumn.xcell7_chan xdut.xcolumn.xcell7_src xdut.drn vtun qmon7 cell_charge
