* Each cell's charge into the next phase: see erase_phases.spice. Every name is
* written out, so that the drawn macro's extraction renames it.
let held = v(xdut.xcolumn.xcell0_fg) - v(xdut.xcolumn.xcell0_cg)
let held_end = held[length(held) - 1]
alter ncharge0 vstore = $&held_end
let held = v(xdut.xcolumn.xcell1_fg) - v(xdut.xcolumn.xcell1_cg)
let held_end = held[length(held) - 1]
alter ncharge1 vstore = $&held_end
let held = v(xdut.xcolumn.xcell2_fg) - v(xdut.xcolumn.xcell2_cg)
let held_end = held[length(held) - 1]
alter ncharge2 vstore = $&held_end
let held = v(xdut.xcolumn.xcell3_fg) - v(xdut.xcolumn.xcell3_cg)
let held_end = held[length(held) - 1]
alter ncharge3 vstore = $&held_end
let held = v(xdut.xcolumn.xcell4_fg) - v(xdut.xcolumn.xcell4_cg)
let held_end = held[length(held) - 1]
alter ncharge4 vstore = $&held_end
let held = v(xdut.xcolumn.xcell5_fg) - v(xdut.xcolumn.xcell5_cg)
let held_end = held[length(held) - 1]
alter ncharge5 vstore = $&held_end
let held = v(xdut.xcolumn.xcell6_fg) - v(xdut.xcolumn.xcell6_cg)
let held_end = held[length(held) - 1]
alter ncharge6 vstore = $&held_end
let held = v(xdut.xcolumn.xcell7_fg) - v(xdut.xcolumn.xcell7_cg)
let held_end = held[length(held) - 1]
alter ncharge7 vstore = $&held_end
