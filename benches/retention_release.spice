* Retention back to minutes once the operating point is found
foreach cell 0 1 2 3 4 5 6 7
  alter ncharge{$cell} rleak = 1e15
end
delete all
