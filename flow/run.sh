#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/decode_flow}}
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || { echo "decode_flow: missing tool $tool" >&2; exit 1; }
done
test -f "$FLOW_HOME/Makefile" || { echo "decode_flow: no ORFS flow under $FLOW_HOME" >&2; exit 1; }

# a fresh run every time, so no report is left over from an earlier one
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/orfs"
orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" NUM_CORES=2)

step() {
  "${orfs[@]}" "$@" >> "$work/flow.log" 2>&1 || { tail -20 "$work/flow.log" >&2; echo "decode_flow: make $1 failed, see $work/flow.log" >&2; exit 1; }
}
step finish
step drc
step run RUN_SCRIPT="$root/flow/slack.tcl" RUN_LOG_NAME_STEM=decode_slack

base=sky130hd/herdcm_decode/base
python3 "$root/scripts/flow_report.py" "$work/orfs/reports/$base" "$work/orfs/logs/$base"
