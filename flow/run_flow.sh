#!/bin/bash
# Usage: flow/run_flow.sh OUTDIR
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
test $# -eq 1 || { echo "usage: flow/run_flow.sh OUTDIR" >&2; exit 1; }
: "${FLOW_HOME:?}" "${PDK_ROOT:?}"
mkdir -p "$1"
out=$(cd "$1" && pwd)
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
design=ihp-sg13g2/jorsa_sar/base
results=$out/results/$design

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

figure() {
  sed -n "s/^$1 = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p" "$2"
}

# Mapping
rm -rf "$out/synth" "$out"/{logs,objects,reports,results}/ihp-sg13g2/jorsa_sar
"$root/flow/synth_logic.sh" "$root/rtl/jorsa_sar.sv" "$out/synth"

# Stock flow up to the final layout
# The flow's own LVS (make lvs) fails as installed, so it is not run.
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" FLOW_VARIANT=base \
    NUM_CORES=2 finish > "$out/flow.log" 2>&1; then
  tail -40 "$out/flow.log" >&2
  fail "the OpenROAD flow failed, see $out/flow.log"
fi
for file in 6_final.odb 6_final.spef 6_final.v; do
  test -s "$results/$file" || fail "no $file in $results"
done

# Side decode in the routed netlist
yosys -q -p "read_liberty -lib $lib/sg13g2_stdcell_typ_1p20V_25C.lib
  read_verilog $results/6_final.v
  write_json $out/6_final.json"
python3 "$root/flow/check_decode.py" "$out/6_final.json" >&2

# Raw clock
# Every cell on CLK ahead of the gate toggles in power-down.
clock_log=$out/clock_gate.log
python3 "$root/flow/check_clock_gate.py" "$out/6_final.json" > "$clock_log" 2>&1 \
  || { cat "$clock_log" >&2; fail "the pin's clock gate is not the only load on CLK"; }
clk_loads=$(figure clk_loads "$clock_log")
test -n "$clk_loads" || fail "no clk_loads in $clock_log"

# Transistor view
# The powerdown and power benches include this subcircuit, routed capacitance and all.
python3 "$root/flow/write_spice.py" "$out/6_final.json" \
  "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" "$out/jorsa_logic.sp" \
  --spef "$results/6_final.spef" >&2 || fail "no SPICE of the routed logic"

# Router DRC
# The last count in the log must agree with the report of the violations left.
route_log=$out/logs/$design/5_2_route.log
drc_report=$out/reports/$design/5_route_drc.rpt
test -f "$route_log" && test -f "$drc_report" || fail "no detailed-route log or DRC report"
drc=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\..*/\1/p' "$route_log" | tail -1)
test -n "$drc" || fail "no violation count in $route_log"
listed=$(grep -c 'violation type' "$drc_report" || true)
test "$drc" -eq "$listed" || fail "router log gives $drc violations, its report lists $listed"

# Antennas
antenna_log=$out/antennas.log
JORSA_ODB=$results/6_final.odb openroad -no_init -no_splash -exit "$root/flow/check_antennas.tcl" \
  > "$antenna_log" 2>&1 || { cat "$antenna_log" >&2; fail "antenna check failed"; }
antenna=$(sed -n 's/^antenna_violations = \([0-9][0-9]*\)$/\1/p' "$antenna_log")
test -n "$antenna" || fail "no antenna count in $antenna_log"

# Timing at each corner
# One corner per session. The SPEF is the flow's own OpenRCX extraction.
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  log=$out/timing_$corner.log
  JORSA_ODB=$results/6_final.odb JORSA_SPEF=$results/6_final.spef JORSA_LIBERTY=$liberty \
    JORSA_SDC=$root/flow/jorsa_sar.sdc JORSA_REPORT=$out/timing_$corner.rpt \
    openroad -no_init -no_splash -exit -threads 2 "$root/flow/time_corner.tcl" > "$log" 2>&1 \
    || { cat "$log" >&2; fail "timing at the $corner corner failed"; }
  for name in setup_slack_ns latch_setup_slack_ns hold_slack_ns; do
    value=$(figure "$name" "$log")
    test -n "$value" || fail "no $name in $log"
    printf -v "${name%_ns}_$corner" '%s' "$value"
  done
done

cells=$(python3 -c 'import json, sys
print(json.load(open(sys.argv[1]))["finish__design__instance__count__stdcell"])' \
  "$out/logs/$design/6_report.json") || fail "no cell count in the flow's metrics"

worst() {
  python3 -c 'import sys; print(f"{min(map(float, sys.argv[1:])):.4f}")' "$@"
}
echo "setup_slack_slow_ns = $setup_slack_slow"
echo "setup_slack_fast_ns = $setup_slack_fast"
echo "latch_setup_slack_slow_ns = $latch_setup_slack_slow"
echo "latch_setup_slack_fast_ns = $latch_setup_slack_fast"
echo "hold_slack_slow_ns = $hold_slack_slow"
echo "hold_slack_fast_ns = $hold_slack_fast"
echo "route_drc_violations = $drc"
echo "antenna_violations = $antenna"
echo "cells = $cells"
echo "clk_loads = $clk_loads"
echo "setup_slack_ns = $(worst "$setup_slack_slow" "$setup_slack_fast")"
echo "hold_slack_ns = $(worst "$hold_slack_slow" "$hold_slack_fast")"
echo "route_violations = $((drc + antenna))"
