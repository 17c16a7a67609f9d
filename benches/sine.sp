Jorsa whole converter: 32 samples of a -1 dBFS sine over 3 cycles, near fs/10

.include converter.inc
.include ../rtl/jorsa_logic_cosim.sp
.include cosim.inc
.include waves.inc

* 3 cycles in 32 conversions of 200 ns: 468.75 kHz
.param amplitude={vref*10**(-1/20)}
vinp sinp 0 sin({vcm} {amplitude/2} 468.75k 0 0 17)
vinn sinn 0 sin({vcm} {-amplitude/2} 468.75k 0 0 17)
ven EN 0 pwl(0 0 20n 0 20.1n {dvdd})

.tran 0.5n 6.47u 0 2n
.end
