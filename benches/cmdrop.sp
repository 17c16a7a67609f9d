Jorsa whole converter: comparator common mode over conversions near both ends and mid-scale

.include converter.inc
.include ../rtl/jorsa_logic_cosim.sp
.include cosim.inc
.include waves.inc

* codes 970, 50 and 515, each set while the previous conversion holds
vinp sinp 0 pwl(0 {vcm+(970-511.5)*lsb/2} 150n {vcm+(970-511.5)*lsb/2} 152n {vcm+(50-511.5)*lsb/2}
+ 350n {vcm+(50-511.5)*lsb/2} 352n {vcm+(515-511.5)*lsb/2})
vinn sinn 0 pwl(0 {vcm-(970-511.5)*lsb/2} 150n {vcm-(970-511.5)*lsb/2} 152n {vcm-(50-511.5)*lsb/2}
+ 350n {vcm-(50-511.5)*lsb/2} 352n {vcm-(515-511.5)*lsb/2})
ven EN 0 pwl(0 0 20n 0 20.1n {dvdd})

.tran 0.5n 0.66u 0 2n
.end
