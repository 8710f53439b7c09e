#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow
set -euo pipefail

root="$(pwd)"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
work="${SIGNOFF_DIR:?SIGNOFF_DIR is unset}/orfs"

# check the tools and the flow
for tool in openroad yosys make python3; do
  command -v "$tool" >/dev/null || { echo "seq_flow: missing tool: $tool" >&2; exit 1; }
done
[ -f "$flow_home/Makefile" ] || { echo "seq_flow: no OpenROAD flow at $flow_home" >&2; exit 1; }
[ -f "$root/flow/config.mk" ] || { echo "seq_flow: run from the project root" >&2; exit 1; }

# start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# run the flow to its final report, echoing each stage
echo "seq_flow: stock flow on sky130hd in $work"
start=$(date +%s)
set +e
make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" SEQ_FLOW_ROOT="$root" NUM_CORES=2 finish 2>&1 \
  | tee "$work/flow.log" | grep --line-buffered -E '^Running ' | sed -u 's/^/seq_flow: /'
status=${PIPESTATUS[0]}
set -e
if [ "$status" -ne 0 ]; then
  tail -n 30 "$work/flow.log" >&2
  echo "seq_flow: the flow stopped with status $status; log in $work/flow.log" >&2
  exit 1
fi
echo "seq_flow: flow finished in $(( $(date +%s) - start )) s"

# read the figures from the flow's reports
python3 tools/seq_flow.py "$work"
