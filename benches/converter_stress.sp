Jorsa whole converter: stress-relief devices' drain-source peak with the inputs at their absolute maximum

.include converter.inc
.include ../rtl/jorsa_logic_cosim.sp

* Hold edges at 100, 300, 500 and 700 ns. INP tracks 1.25 V and INN -0.05 V before the first
* and third, and the other way round before the second and fourth, each set while the previous
* conversion holds.
vinp sinp 0 pwl(0 1.25 150n 1.25 152n -0.05 350n -0.05 352n 1.25 550n 1.25 552n -0.05)
vinn sinn 0 pwl(0 -0.05 150n -0.05 152n 1.25 350n 1.25 352n -0.05 550n -0.05 552n 1.25)
ven EN 0 pwl(0 0 20n 0 20.1n {dvdd})

.save v(xadc.xbsp.xbootstrap.gate) v(xadc.xbsp.relief) v(xadc.xbsn.xbootstrap.gate) v(xadc.xbsn.relief)

* the converter benches' solver settings (benches/waves.inc)
.options abstol=1e-10

.control
set num_threads=1
set xtrtol=2
tran 0.5n 0.72u
let relief_vds_p_v = vecmax(abs(v(xadc.xbsp.xbootstrap.gate) - v(xadc.xbsp.relief)))
let relief_vds_n_v = vecmax(abs(v(xadc.xbsn.xbootstrap.gate) - v(xadc.xbsn.relief)))
print relief_vds_p_v
print relief_vds_n_v
.endc
.end
