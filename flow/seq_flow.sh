#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# flow/seq_flow.sh  ldo_seq through the stock OpenROAD flow on sky130hd; prints
#   route_violations = N, setup_slack_ns = X, hold_slack_ns = Y
# from the flow's own final reports (flow/flow_figures.py). Run from anywhere;
# everything is written under $SIGNOFF_DIR/flow when set, else build/flow.
# Needs: make, yosys, openroad, klayout, python3, $FLOW_HOME, $PDK_ROOT.
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
if [[ -n "${SIGNOFF_DIR:-}" ]]; then work="$SIGNOFF_DIR/flow"; else work="$root/build/flow"; fi

fail() { echo "seq_flow: $*" >&2; exit 1; }

[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || fail "FLOW_HOME is unset or has no Makefile"
[[ -n "${PDK_ROOT:-}" && -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ]] \
  || fail "PDK_ROOT is unset or has no sky130_fd_sc_hd Liberty"
for tool in make yosys openroad klayout python3; do
  command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

# The tools on PATH, not ORFS's tools/install, which is empty here.
export OPENROAD_EXE YOSYS_EXE
OPENROAD_EXE=$(command -v openroad)
YOSYS_EXE=$(command -v yosys)
# Yosys's abc can hang with TERM unset or a long TMPDIR.
export TMPDIR=/tmp TERM="${TERM:-xterm}"

# A fresh run each time: make would take an old result for a new config.mk.
rm -rf "$work"
mkdir -p "$work/run"
log="$work/flow.log"

# make runs in $work/run, not in $FLOW_HOME: the final report's extraction
# writes a scratch file into the current folder.
set +e
( cd "$work/run" && make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
    WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" \
    OPENROAD_EXE="$OPENROAD_EXE" YOSYS_EXE="$YOSYS_EXE" \
    finish ) > "$log" 2>&1
status=$?
set -e
if (( status != 0 )); then
  tail -n 30 "$log" >&2
  fail "the flow stopped with exit code $status; its log is $log"
fi

python3 "$root/flow/flow_figures.py" \
  "$work/logs/sky130hd/ldo_seq/base" "$work/reports/sky130hd/ldo_seq/base"
