#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}
: "${FLOW_HOME:?FLOW_HOME must name OpenROAD-flow-scripts}"
for tool in yosys openroad sta klayout make; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# STOCK FLOW
# Yosys's abc hangs under a long TMPDIR.
work=$out/orfs
rm -rf "$work"
mkdir -p "$work"
export TMPDIR=/tmp PROJECT_ROOT=$root
TIMEFORMAT='%R %U %S'
if ! { time make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
    >"$out/flow.log" 2>&1; } 2>"$out/flow.time"; then
  echo "the flow failed; see $out/flow.log" >&2
  tail -n 20 "$out/flow.log" >&2
  exit 1
fi
read -r wall user system <"$out/flow.time"

results=$work/results/ihp-sg13g2/test_ctrl/base
reports=$work/reports/ihp-sg13g2/test_ctrl/base
logs=$work/logs/ihp-sg13g2/test_ctrl/base
for file in "$results/6_final.v" "$results/6_final.spef" "$results/6_final.odb" "$logs/5_2_route.log"; do
  [[ -s $file ]] || { echo "the flow left no $file" >&2; exit 1; }
done

# SIGN-OFF TIMING
# one Liberty corner a session
for corner in slow fast; do
  lib=$(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    print-"${corner^^}"_LIB_FILES | sed -n "s/^${corner^^}_LIB_FILES: *//p")
  [[ -f $lib ]] || { echo "no $corner Liberty: '$lib'" >&2; exit 1; }
  LIBERTY=$lib NETLIST=$results/6_final.v SPEF=$results/6_final.spef SDC=$root/flow/test_ctrl.sdc \
    sta -no_init -exit "$root/flow/sta.tcl" >"$out/sta_$corner.log" 2>&1 \
    || { echo "OpenSTA failed at $corner; see $out/sta_$corner.log" >&2; exit 1; }
  setup=$(sed -n 's/^worst slack max \(.*\)$/\1/p' "$out/sta_$corner.log")
  hold=$(sed -n 's/^worst slack min \(.*\)$/\1/p' "$out/sta_$corner.log")
  [[ $setup =~ ^-?[0-9.]+(e[-+]?[0-9]+)?$ && $hold =~ ^-?[0-9.]+(e[-+]?[0-9]+)?$ ]] \
    || { echo "no slack read at $corner; see $out/sta_$corner.log" >&2; exit 1; }
  echo "setup_slack_${corner}_ns = $setup"
  echo "hold_slack_${corner}_ns = $hold"
  echo "slack_${corner}_ns = $(awk -v a="$setup" -v b="$hold" 'BEGIN { print (a < b ? a : b) }')"
done

# ROUTE VIOLATIONS
# The detailed router leaves its report empty when no violation remains, so the last count
# in its log is read as well, and the larger of the two is taken.
logged=$(grep -o 'Number of violations = [0-9]*' "$logs/5_2_route.log" | tail -n 1 | grep -o '[0-9]*$' || true)
[[ -n $logged ]] || { echo "no violation count in $logs/5_2_route.log" >&2; exit 1; }
[[ -f $reports/5_route_drc.rpt ]] || { echo "the flow left no $reports/5_route_drc.rpt" >&2; exit 1; }
reported=$(grep -c '^ *violation type' "$reports/5_route_drc.rpt" || true)
if [[ -s $reports/5_route_drc.rpt && $reported -eq 0 ]]; then
  echo "$reports/5_route_drc.rpt holds no violation that could be read" >&2
  exit 1
fi
echo "route_violations = $(( reported > logged ? reported : logged ))"

# SIZE AND RUN TIME
cells=$(grep -cE '^ *sg13g2_\w+ ' "$results/6_final.v" || true)
echo "routed_cells = $cells"
echo "flow_wall_s = $wall"
echo "flow_cpu_s = $(awk -v u="$user" -v s="$system" 'BEGIN { print u + s }')"
