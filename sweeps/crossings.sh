#!/usr/bin/env bash
# Each bench of sweeps/crossings.toml at every crossing, benches in parallel,
# corners one after another (runs of one bench share a folder).
set -uo pipefail
cd "$(dirname "$0")/.."

config=sweeps/crossings.toml
out=build/crossings
corners="ss_hot ff_hot_low ff_cold_high ss_cold_rc_low ff_hot_rc_high"
benches="${*:-ota_ac comparator_tran bias_start level_shifter_tran drain_switch_tran fgcell_ac column_ac loop_ac wake powerdown program erase}"
mkdir -p "$out"

for bench in $benches; do
    (
        : > "$out/$bench.log"
        for corner in $corners; do
            if [ "$bench" = loop_ac ]; then
                for temp in -20 85; do
                    signoff sim $config loop_ac --corner "$corner" --at temp=$temp >> "$out/$bench.log" 2>&1 \
                        || echo "FAILED: $bench $corner temp=$temp" >> "$out/$bench.log"
                done
            else
                signoff sim $config "$bench" --corner "$corner" --samples 0 >> "$out/$bench.log" 2>&1 \
                    || echo "FAILED: $bench $corner" >> "$out/$bench.log"
            fi
        done
    ) &
done
wait

status=0
for bench in $benches; do
    grep -h "^$bench \|FAILED\|rror" "$out/$bench.log"
    grep -q FAILED "$out/$bench.log" && status=1
done
exit $status
