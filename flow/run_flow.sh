#!/usr/bin/env bash
# Prindel controller through OpenROAD-flow-scripts
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
cores=2

for variable in FLOW_HOME PDK_ROOT; do
  if [ -z "${!variable:-}" ]; then echo "flow: $variable is not set"; exit 1; fi
done
for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || { echo "flow: missing $tool"; exit 1; }
done

# start from an empty run folder
mkdir -p "$work"
rm -rf "$work/orfs"
mkdir -p "$work/orfs"
echo "flow: ORFS from $FLOW_HOME, run folder $work/orfs"

# Run make from the run folder, so that nothing the tools write lands in FLOW_HOME.
start=$(date +%s)
echo "flow: synthesis to route and final report"
if ! (cd "$work/orfs" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work/orfs" NUM_CORES=$cores finish > "$work/flow.log" 2>&1); then
  tail -n 30 "$work/flow.log"
  echo "flow: make failed, see $work/flow.log"
  exit 1
fi
echo "flow: make finished in $(( $(date +%s) - start )) s"

# time the routed design at both corners
logs="$work/orfs/logs/sky130hd/prindel_ctrl/base"
echo "flow: timing the routed design at slow and fast"
(cd "$work/orfs" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
   WORK_HOME="$work/orfs" NUM_CORES=$cores RUN_SCRIPT="$root/flow/sta.tcl" RUN_LOG_NAME_STEM=sta \
   run > /dev/null 2>&1) || { echo "flow: timing failed, see $logs/sta.log"; exit 1; }
grep -E "^(Warning|Error|\[ERROR|\[WARNING)" "$logs/sta.log" | sed 's/^/flow: sta: /' || true

# read the figures
python3 "$root/analysis/flow_report.py" "$logs" "$logs/sta.log"
echo "flow: done in $(( $(date +%s) - start )) s"
