Jorsa whole converter: 64 samples of a -1 dBFS sine over 31 cycles, near Nyquist

.include converter.inc
.include ../rtl/jorsa_logic_cosim.sp
.include cosim.inc
.include waves.inc

* 31 cycles in 64 conversions of 200 ns: 2.421875 MHz
.param amplitude={vref*10**(-1/20)}
vinp sinp 0 sin({vcm} {amplitude/2} 2.421875meg 0 0 17)
vinn sinn 0 sin({vcm} {-amplitude/2} 2.421875meg 0 0 17)
ven EN 0 pwl(0 0 20n 0 20.1n {dvdd})

.tran 0.5n 12.87u 0 2n
.end
