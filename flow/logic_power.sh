#!/bin/bash
# Usage: flow/logic_power.sh ODB_OR_OUTDIR VCD SCOPE
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
test $# -eq 3 || { echo "usage: flow/logic_power.sh ODB_OR_OUTDIR VCD SCOPE" >&2; exit 1; }
: "${FLOW_HOME:?}"

fail() {
  echo "logic_power: $*" >&2
  exit 1
}

# Routed design and its extraction
if [ -d "$1" ]; then
  odb=$1/results/ihp-sg13g2/jorsa_sar/base/6_final.odb
else
  odb=$1
fi
spef=${odb%.odb}.spef
test -s "$odb" || fail "no routed design at $odb"
test -s "$spef" || fail "no extracted parasitics at $spef"
test -s "$2" || fail "no VCD at $2"

# OpenSTA separates the levels of a scope with slashes, and testbenches
# write them with dots.
scope=${3//./\/}

log=$(mktemp)
trap 'rm -f "$log"' EXIT
report=${odb%.odb}_power.rpt
JORSA_ODB=$odb JORSA_SPEF=$spef JORSA_VCD=$2 JORSA_SCOPE=$scope JORSA_REPORT=$report \
  JORSA_LIBERTY=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
  JORSA_SDC=$root/flow/jorsa_sar.sdc \
  openroad -no_init -no_splash -exit -threads 2 "$root/flow/power.tcl" > "$log" 2>&1 \
  || { cat "$log" >&2; fail "OpenSTA failed"; }

for name in vcd_annotated_pins logic_internal_mw logic_switching_mw logic_leakage_mw logic_mw; do
  line=$(grep -E "^$name = [0-9.e+-]+$" "$log") || { cat "$log" >&2; fail "no $name"; }
  echo "$line"
done
