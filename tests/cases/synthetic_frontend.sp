* Synthetic front end: a 2 kohm resistor for each sampling switch, ideal parts elsewhere

.subckt jorsa_bootstrap IN OUT SAMPLE VDD VSS SWITCH_WELL RELIEF
rswitch IN OUT 2k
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

.subckt jorsa_comparator INP INN CLK OUT OUTB VDD VSS
cinp INP VSS 10f
cinn INN VSS 10f
rout OUT VSS 1meg
routb OUTB VSS 1meg
.ends jorsa_comparator

.subckt sg13g2_buf_1 X A VDD VSS
efollow X VSS A VSS 1
.ends sg13g2_buf_1

.subckt sg13g2_buf_2 X A VDD VSS
efollow X VSS A VSS 1
.ends sg13g2_buf_2

.subckt sg13g2_buf_4 X A VDD VSS
efollow X VSS A VSS 1
.ends sg13g2_buf_4
