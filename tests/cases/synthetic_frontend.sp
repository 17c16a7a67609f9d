* Synthetic blocks for the converter fixture: a 2 kohm sampling switch that leaks through
* 1 Gohm, 1 fF units, ideal drivers and a comparator whose threshold on its plates is 3.3 mV

.subckt jorsa_bootstrap IN OUT SAMPLE VDD VSS SWITCH_WELL RELIEF
sswitch IN OUT SAMPLE VSS synthetic_switch
rleak IN OUT 1g
.model synthetic_switch sw vt=0.6 vh=0.05 ron=2k roff=1e15
.ends jorsa_bootstrap

* The wells' junctions of jorsa_sampler come from the kit's diode library, which this
* case runs without: an open stands in.
.subckt isolbox ISOSUB NWELL BN l=3u w=3u
risolbox ISOSUB BN 1e15
.ends isolbox

* 1 fF units
.subckt jorsa_cdac TOPP TOPN P128A P128B P64A P64B P32A P32B P32 P16 P8 P4 P2 P1
+ N128A N128B N64A N64B N32A N32B N32 N16 N8 N4 N2 N1 VREF VSS
cp128a TOPP P128A 128f
cp128b TOPP P128B 128f
cp64a TOPP P64A 64f
cp64b TOPP P64B 64f
cp32a TOPP P32A 32f
cp32b TOPP P32B 32f
cp32 TOPP P32 32f
cp16 TOPP P16 16f
cp8 TOPP P8 8f
cp4 TOPP P4 4f
cp2 TOPP P2 2f
cp1 TOPP P1 1f
cpdummy TOPP VSS 1f
cn128a TOPN N128A 128f
cn128b TOPN N128B 128f
cn64a TOPN N64A 64f
cn64b TOPN N64B 64f
cn32a TOPN N32A 32f
cn32b TOPN N32B 32f
cn32 TOPN N32 32f
cn16 TOPN N16 16f
cn8 TOPN N8 8f
cn4 TOPN N4 4f
cn2 TOPN N2 2f
cn1 TOPN N1 1f
cndummy TOPN VSS 1f
.ends jorsa_cdac

* a halves and the plain groups 32, 8 and 2 fall when their input rises, b halves and 16, 4 and 1 rise
.subckt jorsa_drivers D128A D128B D64A D64B D32A D32B D32 D16 D8 D4 D2 D1
+ B128A B128B B64A B64B B32A B32B B32 B16 B8 B4 B2 B1 VDD VREF VSS
b128a B128A VSS v = v(VREF) * (0.5 - 0.5 * tanh(40 * (v(D128A) - 0.6)))
b128b B128B VSS v = v(VREF) * (0.5 + 0.5 * tanh(40 * (v(D128B) - 0.6)))
b64a B64A VSS v = v(VREF) * (0.5 - 0.5 * tanh(40 * (v(D64A) - 0.6)))
b64b B64B VSS v = v(VREF) * (0.5 + 0.5 * tanh(40 * (v(D64B) - 0.6)))
b32a B32A VSS v = v(VREF) * (0.5 - 0.5 * tanh(40 * (v(D32A) - 0.6)))
b32b B32B VSS v = v(VREF) * (0.5 + 0.5 * tanh(40 * (v(D32B) - 0.6)))
b32 B32 VSS v = v(VREF) * (0.5 - 0.5 * tanh(40 * (v(D32) - 0.6)))
b16 B16 VSS v = v(VREF) * (0.5 + 0.5 * tanh(40 * (v(D16) - 0.6)))
b8 B8 VSS v = v(VREF) * (0.5 - 0.5 * tanh(40 * (v(D8) - 0.6)))
b4 B4 VSS v = v(VREF) * (0.5 + 0.5 * tanh(40 * (v(D4) - 0.6)))
b2 B2 VSS v = v(VREF) * (0.5 - 0.5 * tanh(40 * (v(D2) - 0.6)))
b1 B1 VSS v = v(VREF) * (0.5 + 0.5 * tanh(40 * (v(D1) - 0.6)))
.ends jorsa_drivers

* decides while CLK is high and holds the decision while it is low
.subckt jorsa_comparator INP INN CLK OUT OUTB VDD VSS
cinp INP VSS 10f
cinn INN VSS 10f
bdecide decided VSS v = v(VDD) * (0.5 + 0.5 * tanh(1e5 * (v(INP) - v(INN) - 3.3m)))
shold decided OUT CLK VSS synthetic_latch
.model synthetic_latch sw vt=0.6 vh=0.05 ron=1k roff=1e15
chold OUT VSS 10f
bout OUTB VSS v = v(VDD) - v(OUT)
.ends jorsa_comparator

* shifts nothing, as the kit cell stand-ins below
.subckt jorsa_comparator_shifter D DB X XB DVDD DVSS
efollow X DVSS D DVSS 1
efollowb XB DVSS DB DVSS 1
.ends jorsa_comparator_shifter

.subckt sg13g2_buf_1 X A VDD VSS
efollow X VSS A VSS 1
.ends sg13g2_buf_1

.subckt sg13g2_buf_2 X A VDD VSS
efollow X VSS A VSS 1
.ends sg13g2_buf_2

.subckt sg13g2_buf_4 X A VDD VSS
efollow X VSS A VSS 1
.ends sg13g2_buf_4
