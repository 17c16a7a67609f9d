Jorsa whole converter: 32-level DC staircase from code 50 to code 970

.include converter.inc
.include ../rtl/jorsa_logic_cosim.sp
.include staircase_input.inc
.include cosim.inc
.include waves.inc

ven EN 0 pwl(0 0 20n 0 20.1n {dvdd})

.tran 0.5n 6.47u 0 2n
.end
