Jorsa whole converter: EN dropped in mid-conversion and raised again, input near either end

.include converter.inc
.include ../rtl/jorsa_logic_cosim.sp
.include waves.inc

* code 970 until the first wake has been sampled, then code 50
vinp sinp 0 pwl(0 {vcm+(970-511.5)*lsb/2} 1050n {vcm+(970-511.5)*lsb/2} 1052n {vcm+(50-511.5)*lsb/2})
vinn sinn 0 pwl(0 {vcm-(970-511.5)*lsb/2} 1050n {vcm-(970-511.5)*lsb/2} 1052n {vcm-(50-511.5)*lsb/2})

* EN falls in cycle 8 of a conversion each time, and rises at two phases of CLK
ven EN 0 pwl(0 0 20n 0 20.1n {vdd} 553.3n {vdd} 553.4n 0 863.3n 0 863.4n {vdd}
+ 1403.3n {vdd} 1403.4n 0 1706.9n 0 1707n {vdd})

.tran 0.5n 1.93u
.end
