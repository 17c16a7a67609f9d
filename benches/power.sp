Jorsa whole converter: supply power at 5 MS/s over 6 conversions of a -1 dBFS sine near fs/10

* The logic runs in d_cosim and draws nothing, while the kit cells between it and the analog
* blocks stay on transistors on DVDD. benches/power.py adds OpenSTA's figure for the routed logic.
.include converter.inc
.include ../rtl/jorsa_logic_cosim.sp
.include cosim.inc

* the sine bench's input, so the CDAC switches over a spread of codes
.param amplitude={vref*10**(-1/20)}
vinp sinp 0 sin({vcm} {amplitude/2} 468.75k 0 0 17)
vinn sinn 0 sin({vcm} {-amplitude/2} 468.75k 0 0 17)
ven EN 0 pwl(0 0 20n 0 20.1n {dvdd})

.save i(vvdd) i(vvref) i(vdvdd) v(vdd_source) v(vref_source) v(dvdd_source) v(DONE)
.tran 0.5n 1.45u 0 2n

.include power_window.inc
.end
