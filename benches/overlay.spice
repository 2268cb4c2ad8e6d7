* Charge overlay: the floating gate's charge in each cell of alyinject, placed by
* hierarchical name on the nets that the cell labels. The benches name the macro
* xdut and its tunnelling pin vtun, and the monitors qmon0 to qmon7 are bench nodes.
.include charge_model.spice

Ncharge0 xdut.xcolumn.xcell0.fg xdut.xcolumn.xcell0.cg xdut.xcolumn.xcell0.chan xdut.xcolumn.xcell0.src xdut.drn vtun qmon0 cell_charge
Ncharge1 xdut.xcolumn.xcell1.fg xdut.xcolumn.xcell1.cg xdut.xcolumn.xcell1.chan xdut.xcolumn.xcell1.src xdut.drn vtun qmon1 cell_charge
Ncharge2 xdut.xcolumn.xcell2.fg xdut.xcolumn.xcell2.cg xdut.xcolumn.xcell2.chan xdut.xcolumn.xcell2.src xdut.drn vtun qmon2 cell_charge
Ncharge3 xdut.xcolumn.xcell3.fg xdut.xcolumn.xcell3.cg xdut.xcolumn.xcell3.chan xdut.xcolumn.xcell3.src xdut.drn vtun qmon3 cell_charge
Ncharge4 xdut.xcolumn.xcell4.fg xdut.xcolumn.xcell4.cg xdut.xcolumn.xcell4.chan xdut.xcolumn.xcell4.src xdut.drn vtun qmon4 cell_charge
Ncharge5 xdut.xcolumn.xcell5.fg xdut.xcolumn.xcell5.cg xdut.xcolumn.xcell5.chan xdut.xcolumn.xcell5.src xdut.drn vtun qmon5 cell_charge
Ncharge6 xdut.xcolumn.xcell6.fg xdut.xcolumn.xcell6.cg xdut.xcolumn.xcell6.chan xdut.xcolumn.xcell6.src xdut.drn vtun qmon6 cell_charge
Ncharge7 xdut.xcolumn.xcell7.fg xdut.xcolumn.xcell7.cg xdut.xcolumn.xcell7.chan xdut.xcolumn.xcell7.src xdut.drn vtun qmon7 cell_charge
