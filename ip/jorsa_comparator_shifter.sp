* Jorsa comparator output level shifter, VDD to DVDD

.subckt jorsa_comparator_shifter D DB X XB DVDD DVSS

* pull-downs from the comparator's complementary outputs
* Each side is driven from VDD, which may sit 0.24 V below DVDD, so the pull-downs are
* four times the pair's width and still win at VDD 1.08 V against DVDD 1.32 V.
xdown XB D DVSS DVSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xdownb X DB DVSS DVSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* cross-coupled pair on DVDD
xup XB X DVDD DVDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xupb X XB DVDD DVDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends jorsa_comparator_shifter
