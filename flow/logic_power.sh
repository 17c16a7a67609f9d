#!/bin/bash
# Usage: flow/logic_power.sh FLOW_OUTDIR RUNDIR
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
test $# -eq 2 || { echo "usage: flow/logic_power.sh FLOW_OUTDIR RUNDIR" >&2; exit 1; }
: "${FLOW_HOME:?}" "${PDK_ROOT:?}"
results=$1/results/ihp-sg13g2/jorsa_sar/base
run=$2
mkdir -p "$run"

fail() {
  echo "logic_power: $*" >&2
  exit 1
}

figure() {
  sed -n "s/^$1 = \([0-9][0-9]*\)$/\1/p" "$2"
}

for file in 6_final.v 6_final.odb 6_final.spef; do
  test -s "$results/$file" || fail "no $file in $results, run make flow first"
done

# Activity
# The routed netlist itself converts around the ideal model, on the kit's
# gate models and our flop and latch models, so every net gets its own toggles.
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
"$root/tests/logic/kit_gates.sh" "$run/kit_gates.v"
vcd=$run/jorsa_power.vcd
sim_log=$run/jorsa_power_tb.log
rm -f "$vcd"
iverilog -g2012 -Wall -Wno-timescale -o "$run/jorsa_power_tb.vvp" "$root/tests/logic/jorsa_power_tb.sv" \
  "$root/model/jorsa_adc_model.sv" "$root/tests/logic/kit_flop_model.v" "$results/6_final.v" \
  "$run/kit_gates.v" "$kit/sg13g2_udp.v" > "$sim_log" 2>&1 || { cat "$sim_log" >&2; fail "Icarus could not build the gate-level bench"; }
vvp -n "$run/jorsa_power_tb.vvp" +vcd="$vcd" >> "$sim_log" 2>&1 || { cat "$sim_log" >&2; fail "the gate-level bench failed"; }
conversions=$(figure power_conversions "$sim_log")
failures=$(figure power_code_failures "$sim_log")
test -n "$conversions" && test -n "$failures" || { cat "$sim_log" >&2; fail "the gate-level bench printed no figures"; }
test "$conversions" -gt 0 || fail "the gate-level bench dumped no conversions"
test "$failures" -eq 0 || fail "the routed logic gave $failures wrong codes, see $sim_log"
test -s "$vcd" || fail "no VCD at $vcd"

# Power
# The second run reads the Liberty without the default internal-power groups
# that OpenSTA counts on top of the conditional ones (flow/conditional_power.py).
liberty=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
python3 "$root/flow/conditional_power.py" "$liberty" "$run/typ_conditional.lib" > /dev/null \
  || fail "no Liberty without the default groups"
for kind in stock conditional; do
  case $kind in
    stock) lib=$liberty ;;
    conditional) lib=$run/typ_conditional.lib ;;
  esac
  JORSA_ODB=$results/6_final.odb JORSA_SPEF=$results/6_final.spef JORSA_VCD=$vcd \
    JORSA_SCOPE=jorsa_power_tb/adc/sar JORSA_REPORT=$run/logic_power_$kind.rpt JORSA_LIBERTY=$lib \
    JORSA_SDC=$root/flow/jorsa_sar.sdc \
    openroad -no_init -no_splash -exit -threads 2 "$root/flow/power.tcl" > "$run/logic_power_$kind.log" 2>&1 \
    || { cat "$run/logic_power_$kind.log" >&2; fail "OpenSTA failed"; }
done

echo "power_conversions = $conversions"
for name in vcd_annotated_pins logic_clock_mw logic_sequential_mw \
    logic_combinational_mw logic_internal_mw logic_switching_mw logic_leakage_mw logic_mw; do
  line=$(grep -E "^$name = [0-9.e+-]+$" "$run/logic_power_stock.log") \
    || { cat "$run/logic_power_stock.log" >&2; fail "no $name"; }
  echo "$line"
done
value=$(sed -n 's/^logic_mw = \([0-9.e+-]*\)$/\1/p' "$run/logic_power_conditional.log")
test -n "$value" || { cat "$run/logic_power_conditional.log" >&2; fail "no logic_mw without the default groups"; }
echo "logic_conditional_mw = $value"
