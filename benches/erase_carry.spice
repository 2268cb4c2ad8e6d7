* Each cell's charge into the next phase: see erase_phases.spice
foreach cell 0 1 2 3 4 5 6 7
  let held = v(xdut.xcolumn.xcell{$cell}.fg) - v(xdut.xcolumn.xcell{$cell}.cg)
  let held_end = held[length(held) - 1]
  alter ncharge{$cell} vstore = $&held_end
end
