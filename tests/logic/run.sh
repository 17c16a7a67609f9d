#!/bin/bash
# Usage: tests/logic/run.sh [build folder]
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
build=${1:-$root/build/logic}
mkdir -p "$build"
iverilog -g2012 -Wall -Wno-timescale -o "$build/jorsa_sar_tb.vvp" "$root/rtl/jorsa_sar.sv" "$root/tests/logic/jorsa_sar_tb.sv"
vvp -n "$build/jorsa_sar_tb.vvp" | tee "$build/jorsa_sar_tb.log"

# Mapped netlist with unresolved decisions
# The kit's flop models are swapped for our resolving ones, and its specify
# blocks are stripped because Icarus rejects their edge-sensitive paths.
: "${PDK_ROOT:?}"
"$root/flow/synth_logic.sh" "$root/rtl/jorsa_sar.sv" "$build"
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
awk '
  /^module / { name = $2; sub(/[ (].*/, "", name); drop = name ~ /^sg13g2_(dfrbp|dlh|dll|sdf|lgcp|slgcp|sighold)/ }
  /^[ \t]*specify/ { spec = 1 }
  !drop && !spec { print }
  /^[ \t]*endspecify/ { spec = 0 }
  /^endmodule/ { drop = 0 }
' "$kit/sg13g2_stdcell.v" > "$build/kit_gates.v"
iverilog -g2012 -Wall -Wno-timescale -o "$build/jorsa_gate_tb.vvp" "$root/tests/logic/jorsa_gate_tb.sv" \
  "$root/tests/logic/kit_flop_model.v" "$build/jorsa_logic.v" "$build/kit_gates.v" "$kit/sg13g2_udp.v"
vvp -n "$build/jorsa_gate_tb.vvp" +seed=1 | tee "$build/jorsa_gate_tb.log"
