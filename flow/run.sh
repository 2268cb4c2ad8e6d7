#!/usr/bin/env bash
# Sequencer through the stock ORFS flow on sky130hd, slow and fast corners
set -euo pipefail

fail() {
  echo "flow/run.sh: $*" >&2
  exit 1
}

# tools and kit
for tool in make python3 yosys openroad klayout; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
[[ -n ${FLOW_HOME:-} ]] || fail "FLOW_HOME is not set"
[[ -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME ($FLOW_HOME) holds no ORFS Makefile"
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"
[[ -d $PDK_ROOT/sky130A ]] || fail "PDK_ROOT ($PDK_ROOT) holds no sky130A"
[[ -n ${SIGNOFF_DIR:-} ]] || fail "SIGNOFF_DIR is not set"

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
config=$flow_dir/config.mk
mkdir -p "$SIGNOFF_DIR"
run_dir=$(cd "$SIGNOFF_DIR" && pwd)

# Every folder of the flow goes under the run folder, and make starts there
# because the final report drops a scratch file in its working folder.
export WORK_HOME=$run_dir/orfs

# Yosys's abc can hang with a long TMPDIR or without a real terminal type.
if [[ -z ${TERM:-} || $TERM == dumb ]]; then
  export TERM=xterm
fi
export TMPDIR=/tmp

cores=$(nproc)
export NUM_CORES=$(( cores < 4 ? cores : 4 ))
orfs=(make -f "$FLOW_HOME/Makefile" "DESIGN_CONFIG=$config")

# Liberty named by the configuration
cd "$run_dir"
for corner in SLOW FAST; do
  lib=$("${orfs[@]}" -s "print-${corner}_LIB_FILES" | sed -n "s/^${corner}_LIB_FILES: //p") \
    || fail "the flow cannot read $config"
  [[ -n $lib ]] || fail "the configuration names no ${corner}_LIB_FILES"
  for file in $lib; do
    [[ -f $file ]] || fail "Liberty file $file is missing"
  done
done

# synthesis to final report
rm -rf "$WORK_HOME"
log=$run_dir/flow.log
start=$SECONDS
if ! "${orfs[@]}" finish >"$log" 2>&1; then
  tail -n 30 "$log" >&2
  fail "the flow stopped, see $log"
fi
echo "flow wall time: $(( SECONDS - start )) s"

python3 "$flow_dir/figures.py" \
  "$WORK_HOME/logs/sky130hd/sequencer/base" \
  "$WORK_HOME/reports/sky130hd/sequencer/base"
