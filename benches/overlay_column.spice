* Charge overlay for the benches built from the blocks, which place the drawn
* column at the deck's top level as Xcolumn, its drains on drn and its
* tunnelling pin on vtun. Nets are named as the column's extraction names them.
.include charge_model.spice

Ncharge0 xcolumn.xcell0_fg xcolumn.xcell0_cg xcolumn.xcell0_chan xcolumn.xcell0_src drn vtun qmon0 cell_charge
Ncharge1 xcolumn.xcell1_fg xcolumn.xcell1_cg xcolumn.xcell1_chan xcolumn.xcell1_src drn vtun qmon1 cell_charge
Ncharge2 xcolumn.xcell2_fg xcolumn.xcell2_cg xcolumn.xcell2_chan xcolumn.xcell2_src drn vtun qmon2 cell_charge
Ncharge3 xcolumn.xcell3_fg xcolumn.xcell3_cg xcolumn.xcell3_chan xcolumn.xcell3_src drn vtun qmon3 cell_charge
Ncharge4 xcolumn.xcell4_fg xcolumn.xcell4_cg xcolumn.xcell4_chan xcolumn.xcell4_src drn vtun qmon4 cell_charge
Ncharge5 xcolumn.xcell5_fg xcolumn.xcell5_cg xcolumn.xcell5_chan xcolumn.xcell5_src drn vtun qmon5 cell_charge
Ncharge6 xcolumn.xcell6_fg xcolumn.xcell6_cg xcolumn.xcell6_chan xcolumn.xcell6_src drn vtun qmon6 cell_charge
Ncharge7 xcolumn.xcell7_fg xcolumn.xcell7_cg xcolumn.xcell7_chan xcolumn.xcell7_src drn vtun qmon7 cell_charge
