* Retention at 1 Gohm for the operating point and the first nanosecond
foreach cell 0 1 2 3 4 5 6 7
  alter ncharge{$cell} rleak = 1e9
end
stop when time > 1n
