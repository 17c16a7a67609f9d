#!/bin/bash
# Usage: flow/synth_logic.sh RTL OUTDIR
# Maps jorsa_sar onto sg13g2_stdcell and writes OUTDIR/jorsa_logic.json, .v and .log.
set -euo pipefail
rtl=$1
out=$2
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
test -f "$rtl" || { echo "synth_logic: no RTL at $rtl" >&2; exit 1; }
test -f "$liberty" || { echo "synth_logic: no Liberty at $liberty" >&2; exit 1; }
mkdir -p "$out"

# Cells kept out of the mapping
# No clock-gating latches (the EN gate must stay a plain AND), no fillers,
# decaps, delay lines, tristates or scan flops.
dont_use=""
for cell in '*lgcp*' 'sg13g2_sdf*' 'sg13g2_dlygate*' 'sg13g2_decap*' 'sg13g2_fill*' 'sg13g2_ebufn*' \
    'sg13g2_einvn*' sg13g2_sighold sg13g2_antennanp; do
  dont_use="$dont_use -dont_use $cell"
done

# abc writes its scratch files under TMPDIR
export TMPDIR=/tmp
yosys -q -l "$out/jorsa_logic.log" -p "
  read_liberty -lib $liberty
  read_slang $rtl --top jorsa_sar
  synth -top jorsa_sar -flatten
  dfflibmap -liberty $liberty $dont_use
  abc -liberty $liberty $dont_use
  opt_clean -purge
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
  check -assert -mapped
  tee -o $out/jorsa_logic.stat stat -liberty $liberty
  write_json $out/jorsa_logic.json
  write_verilog -noattr $out/jorsa_logic.v
"
