#!/usr/bin/env bash
set -u -o pipefail

cd "$(dirname "$0")/.."
: "${FLOW_HOME:?FLOW_HOME must name the folder of the OpenROAD flow}"

root=$PWD

# the SDC sources signoff's helpers for port budgets, which lie beside the installed command
signoff_sdc=$(dirname "$(realpath "$(command -v signoff)")")/../sdc.tcl
[ -f "$signoff_sdc" ] || { echo "run_flow: signoff's sdc.tcl not found beside the signoff command" >&2; exit 1; }
export PHELDO_SIGNOFF_SDC=$(realpath "$signoff_sdc")
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
results=$work/results/ihp-sg13g2/pheldo_ctrl/base
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

fail() {
  echo "run_flow: $1" >&2
  exit 1
}

# make would otherwise keep the steps of an earlier run
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results} "$work"/figures
mkdir -p "$work/figures"

if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "the flow stopped, see $work/flow.log"
fi

# density rules hold for the whole chip after its fill, so a block is checked without them
if ! klayout -b -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" \
    -rd in_gds="$results/6_final.gds" -rd report_file="$work/figures/drc.lyrdb" \
    -rd densityRules=false -rd threads=1 > "$work/figures/drc.log" 2>&1; then
  tail -n 20 "$work/figures/drc.log" >&2
  fail "KLayout DRC failed"
fi

if ! PHELDO_REPORT="$work/figures/violations.txt" "${orfs[@]}" run \
    RUN_SCRIPT="$root/flow/violations.tcl" RUN_LOG_NAME_STEM=violations > /dev/null 2>&1; then
  fail "counting violations failed, see $work/logs/ihp-sg13g2/pheldo_ctrl/base/violations.log"
fi

for corner in slow fast; do
  if ! PHELDO_CORNER=$corner PHELDO_REPORT="$work/figures/slack_$corner.txt" "${orfs[@]}" run \
      RUN_SCRIPT="$root/flow/slack.tcl" RUN_LOG_NAME_STEM="slack_$corner" > /dev/null 2>&1; then
    fail "timing at the $corner corner failed, see $work/logs/ihp-sg13g2/pheldo_ctrl/base/slack_$corner.log"
  fi
done

python3 flow/figures.py "$work/figures/violations.txt" "$work/figures/drc.lyrdb" \
  "$work/figures/slack_slow.txt" "$work/figures/slack_fast.txt"
