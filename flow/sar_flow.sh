#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/sar_trim/base
logs=$work/logs/sky130hd/sar_trim/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Yosys's abc can hang with TERM unset and a long TMPDIR.
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

rm -rf "$work"
mkdir -p "$work"

# FLOW
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "sar_flow: the OpenROAD flow failed, log in $work/flow.log" >&2
  exit 1
fi

# ROUTING VIOLATIONS
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$logs/5_2_route.json") || {
  echo "sar_flow: no routing violation count in $logs/5_2_route.json" >&2
  exit 1
}

# SLACK
# Each corner is timed in a session of its own, with its own Liberty, on the
# parasitics that the flow extracted from the routed design.
cat > "$work/slack.tcl" <<'TCL'
read_db $::env(SAR_ODB)
read_liberty $::env(SAR_LIB)
read_sdc $::env(SAR_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SAR_SPEF)
puts "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
TCL

corner_slack() {
  SAR_ODB=$results/6_final.odb SAR_LIB=$lib_dir/$2 SAR_SDC=$root/flow/constraint.sdc \
    SAR_SPEF=$results/6_final.spef \
    openroad -no_init -no_splash -exit "$work/slack.tcl" > "$work/slack_$1.log" 2>&1 || {
      tail -n 20 "$work/slack_$1.log" >&2
      echo "sar_flow: timing at the $1 corner failed" >&2
      exit 1
    }
  setup=$(awk '$1 == "setup_slack" {print $2}' "$work/slack_$1.log")
  hold=$(awk '$1 == "hold_slack" {print $2}' "$work/slack_$1.log")
  if [[ -z $setup || -z $hold ]]; then
    echo "sar_flow: no slack at the $1 corner" >&2
    exit 1
  fi
  eval "setup_$1=\$setup hold_$1=\$hold"
}

# The slow corner is the hot slow library; the cold slow one is printed beside it.
corner_slack slow sky130_fd_sc_hd__ss_100C_1v60.lib
corner_slack slow_cold sky130_fd_sc_hd__ss_n40C_1v60.lib
corner_slack fast sky130_fd_sc_hd__ff_n40C_1v95.lib

echo "violations = $violations"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_slow_cold_ns = $setup_slow_cold"
echo "hold_slack_slow_cold_ns = $hold_slow_cold"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
