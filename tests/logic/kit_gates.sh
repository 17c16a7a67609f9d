#!/bin/bash
# Usage: tests/logic/kit_gates.sh OUTFILE
# The kit's combinational cell models for Icarus. Its sequential cells are left
# to tests/logic/kit_flop_model.v, and the specify blocks are stripped because
# Icarus rejects their edge-sensitive paths.
set -euo pipefail
test $# -eq 1 || { echo "usage: tests/logic/kit_gates.sh OUTFILE" >&2; exit 1; }
: "${PDK_ROOT:?}"
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
test -s "$kit" || { echo "kit_gates: no cell models at $kit" >&2; exit 1; }
awk '
  /^module / { name = $2; sub(/[ (].*/, "", name); drop = name ~ /^sg13g2_(dfrbp|dlh|dll|sdf|lgcp|slgcp|sighold)/ }
  /^[ \t]*specify/ { spec = 1 }
  !drop && !spec { print }
  /^[ \t]*endspecify/ { spec = 0 }
  /^endmodule/ { drop = 0 }
' "$kit" > "$1"
