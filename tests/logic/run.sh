#!/bin/bash
# Usage: tests/logic/run.sh [build folder]
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
build=${1:-$root/build/logic}
mkdir -p "$build"

# A failed check is a figure for sign-off, not an error, but a run that ends
# without printing its figures has crashed.
expect_figures() {
  local log=$1
  shift
  for name in "$@"; do
    grep -Eq "^$name = [0-9]+$" "$log" || { echo "run.sh: $log has no $name" >&2; exit 1; }
  done
}

iverilog -g2012 -Wall -Wno-timescale -o "$build/jorsa_sar_tb.vvp" "$root/rtl/jorsa_sar.sv" "$root/tests/logic/jorsa_sar_tb.sv"
vvp -n "$build/jorsa_sar_tb.vvp" | tee "$build/jorsa_sar_tb.log"
expect_figures "$build/jorsa_sar_tb.log" reset_unknown_outputs en_fall_failures wake_test_failures

# Logic around the ideal model
iverilog -g2012 -Wall -Wno-timescale -o "$build/jorsa_bench_tb.vvp" "$root/rtl/jorsa_sar.sv" \
  "$root/model/jorsa_adc_model.sv" "$root/tests/logic/jorsa_bench_tb.sv"
vvp -n "$build/jorsa_bench_tb.vvp" | tee "$build/jorsa_bench_tb.log"
expect_figures "$build/jorsa_bench_tb.log" bench_failures

# Routed netlist with unresolved decisions
# The kit's sequential cells are swapped for our resolving models.
: "${PDK_ROOT:?}"
routed=${JORSA_ROUTED:-$root/build/flow/results/ihp-sg13g2/jorsa_sar/base/6_final.v}
test -s "$routed" || { echo "run.sh: no routed netlist at $routed, run make flow first" >&2; exit 1; }
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
"$root/tests/logic/kit_gates.sh" "$build/kit_gates.v"
iverilog -g2012 -Wall -Wno-timescale -o "$build/jorsa_gate_tb.vvp" "$root/tests/logic/jorsa_gate_tb.sv" \
  "$root/tests/logic/kit_flop_model.v" "$routed" "$build/kit_gates.v" "$kit/sg13g2_udp.v"
vvp -n "$build/jorsa_gate_tb.vvp" +seed=1 | tee "$build/jorsa_gate_tb.log"
expect_figures "$build/jorsa_gate_tb.log" split_decision_failures gate_code_failures
