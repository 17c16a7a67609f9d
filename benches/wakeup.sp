Jorsa whole converter: power-downs with the input stepped while EN is low, EN dropped in mid-conversion

.include converter.inc
.include ../rtl/jorsa_logic_cosim.sp
.include cosim.inc
.include waves.inc

* code 970, down to code 50 during the long power-down, back to 970 during the short one
.param hi={vcm+(970-511.5)*lsb/2} lo={vcm+(50-511.5)*lsb/2}
.param hin={vcm-(970-511.5)*lsb/2} lon={vcm-(50-511.5)*lsb/2}
vinp sinp 0 pwl(0 {hi} 700n {hi} 702n {lo} 3450n {lo} 3452n {hi})
vinn sinn 0 pwl(0 {hin} 700n {hin} 702n {lon} 3450n {lon} 3452n {hin})

* EN falls in cycle 8 of a conversion, stays low 2 us and then 1 us, and rises 0.9 ns
* and 7.0 ns into a CLK period; each stretch holds at least three codes
ven EN 0 pwl(0 0 20n 0 20.1n {dvdd} 553.3n {dvdd} 553.4n 0 2563.3n 0 2563.4n {dvdd}
+ 3303.3n {dvdd} 3303.4n 0 4306.9n 0 4307n {dvdd})

.tran 0.5n 4.96u 0 2n
.end
