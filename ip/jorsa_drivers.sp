* Jorsa bottom-plate drivers, one side

* A control input high moves its plate: an a half or the plain groups 32, 8 and 2 fall from
* VREF to VSS, a b half or the plain groups 16, 4 and 1 rise from VSS to VREF. All inputs low
* park every plate at its start level.
* Junction areas assume 0.34 um of diffusion beyond the gate.

.subckt jorsa_level_shifter D X XB VDD VREF VSS
* input complement on VDD
xmin DB D VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmip DB D VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* cross-coupled pair on VREF
* Pull-downs are three times the pair, so they win with VDD at 1.08 V against VREF at 1.2 V.
* Both are half the first cut at the same ratio, which takes more leakage out of the
* power-down current than the wider inverters below add.
xmdown XB D VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdownb X DB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmup XB X VREF VREF sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmupb X XB VREF VREF sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends jorsa_level_shifter

.subckt jorsa_drivers D128A D128B D64A D64B D32A D32B D32 D16 D8 D4 D2 D1 B128A B128B B64A B64B B32A B32B B32 B16 B8 B4 B2 B1 VDD VREF VSS

* group 128a: largest group, 0.25 LSB within 4 ns at ss_cold
* Inverters 128 to 16 are about 1.75 times the first cut. The drawn array's bottom plates carry
* about as much parasitic as their MIM (900 fF on a 128 group, 388 fF of it to the other
* half), and a plate kicked by its neighbour must recover as fast as the one that moved.
xls128a D128A X128A XB128A VDD VREF VSS jorsa_level_shifter
xmn128a B128A X128A VSS VSS sg13_lv_nmos w=3.5u l=0.13u as=1.19p ad=1.19p ps=7.68u pd=7.68u
xmp128a B128A X128A VREF VREF sg13_lv_pmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u

* group 128b
xls128b D128B X128B XB128B VDD VREF VSS jorsa_level_shifter
xmn128b B128B XB128B VSS VSS sg13_lv_nmos w=3.5u l=0.13u as=1.19p ad=1.19p ps=7.68u pd=7.68u
xmp128b B128B XB128B VREF VREF sg13_lv_pmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u

* group 64a: half the load, half the width
xls64a D64A X64A XB64A VDD VREF VSS jorsa_level_shifter
xmn64a B64A X64A VSS VSS sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xmp64a B64A X64A VREF VREF sg13_lv_pmos w=3.6u l=0.13u as=1.224p ad=1.224p ps=7.88u pd=7.88u

* group 64b
xls64b D64B X64B XB64B VDD VREF VSS jorsa_level_shifter
xmn64b B64B XB64B VSS VSS sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xmp64b B64B XB64B VREF VREF sg13_lv_pmos w=3.6u l=0.13u as=1.224p ad=1.224p ps=7.88u pd=7.88u

* group 32a
xls32a D32A X32A XB32A VDD VREF VSS jorsa_level_shifter
xmn32a B32A X32A VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmp32a B32A X32A VREF VREF sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u

* group 32b
xls32b D32B X32B XB32B VDD VREF VSS jorsa_level_shifter
xmn32b B32B XB32B VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmp32b B32B XB32B VREF VREF sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u

* group 32
xls32 D32 X32 XB32 VDD VREF VSS jorsa_level_shifter
xmn32 B32 X32 VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmp32 B32 X32 VREF VREF sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u

* group 16, rises from VSS
xls16 D16 X16 XB16 VDD VREF VSS jorsa_level_shifter
xmn16 B16 XB16 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp16 B16 XB16 VREF VREF sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* group 8: smaller groups at minimum size
xls8 D8 X8 XB8 VDD VREF VSS jorsa_level_shifter
xmn8 B8 X8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp8 B8 X8 VREF VREF sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* group 4, rises from VSS
xls4 D4 X4 XB4 VDD VREF VSS jorsa_level_shifter
xmn4 B4 XB4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp4 B4 XB4 VREF VREF sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* group 2
xls2 D2 X2 XB2 VDD VREF VSS jorsa_level_shifter
xmn2 B2 X2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp2 B2 X2 VREF VREF sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* group 1, rises from VSS
xls1 D1 X1 XB1 VDD VREF VSS jorsa_level_shifter
xmn1 B1 XB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp1 B1 XB1 VREF VREF sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends jorsa_drivers
