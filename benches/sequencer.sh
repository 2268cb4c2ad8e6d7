#!/usr/bin/env bash
# Sequencer testbench (bench) or reset test (reset) in Icarus, run by signoff
set -euo pipefail

case "${1:-}" in
  bench)
    top=sequencer_tb
    figure=failures
    summary='^sequencer_tb: [0-9]+ passed, ([0-9]+) failed$'
    ;;
  reset)
    top=sequencer_reset_tb
    figure=unknown_outputs
    summary='^sequencer_reset_tb: ([0-9]+) unknown output bits over [0-9]+ clock edges$'
    ;;
  *)
    echo "usage: bash benches/sequencer.sh bench|reset" >&2
    exit 2
    ;;
esac

run_dir=${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}
image="$run_dir/$top.vvp"
log="$run_dir/$top.log"

# compile
if ! iverilog -g2012 -Wall -s "$top" -o "$image" rtl/sequencer.sv "tests/$top.sv" > "$run_dir/$top.compile.log" 2>&1; then
  cat "$run_dir/$top.compile.log" >&2
  echo "$top: compile failed" >&2
  exit 1
fi
tr '=' ':' < "$run_dir/$top.compile.log" >&2

# run
# signoff reads every line with " = ", so the testbench's own figure lines are
# shown with a colon and the figure is printed once, below.
status=0
vvp -n "$image" > "$log" 2>&1 || status=$?
tr '=' ':' < "$log"

# The testbench ends with $finish even when cases fail, so any other exit is a
# crash, a fatal error or the watchdog.
if [ "$status" -ne 0 ]; then
  echo "$top: vvp exited with status $status" >&2
  exit 1
fi

line=$(grep -E "$summary" "$log" | tail -n 1 || true)
if [[ ! $line =~ $summary ]]; then
  echo "$top: no summary line, so the run did not finish" >&2
  exit 1
fi
echo "$figure = ${BASH_REMATCH[1]}"
