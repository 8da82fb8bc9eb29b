#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# Print the last 'NAME = N' line of a log, and fail where there is none.
figure() {
  local value
  value=$(sed -n "s/^$1 = \([0-9][0-9]*\)$/\1/p" "$2" | tail -n 1)
  [[ -n $value ]] || { echo "$2 has no '$1 = N' line" >&2; exit 1; }
  echo "$value"
}

# SEQUENCE BENCH
# Two short dwells, one of them odd, and the product dwell through at least one sequence.
total=0
for dwell in 16 5 16384; do
  episodes=40
  [[ $dwell -gt 100 ]] && episodes=6
  iverilog -g2012 -Wall -s test_ctrl_tb -P test_ctrl_tb.DWELL=$dwell -P test_ctrl_tb.EPISODES=$episodes \
    -o "$out/test_ctrl_tb_$dwell.vvp" "$root/rtl/test_ctrl.sv" "$root/verif/test_ctrl_tb.sv" \
    >"$out/compile_$dwell.log" 2>&1 || { cat "$out/compile_$dwell.log" >&2; exit 1; }
  vvp -n "$out/test_ctrl_tb_$dwell.vvp" >"$out/sequence_$dwell.log" 2>&1 \
    || { tail -n 20 "$out/sequence_$dwell.log" >&2; exit 1; }
  count=$(figure failures "$out/sequence_$dwell.log")
  echo "failures_dwell$dwell = $count"
  total=$((total + count))
done
echo "failures = $total"

# RESET TEST
iverilog -g2012 -Wall -s test_ctrl_reset_tb -o "$out/test_ctrl_reset_tb.vvp" \
  "$root/rtl/test_ctrl.sv" "$root/verif/test_ctrl_reset_tb.sv" \
  >"$out/compile_reset.log" 2>&1 || { cat "$out/compile_reset.log" >&2; exit 1; }
vvp -n "$out/test_ctrl_reset_tb.vvp" >"$out/reset.log" 2>&1 || { tail -n 20 "$out/reset.log" >&2; exit 1; }
unknown=$(figure unknown_outputs "$out/reset.log")
echo "unknown_outputs = $unknown"
