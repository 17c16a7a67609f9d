Jorsa whole converter: supply power at 5 MS/s with the routed logic on transistors

* A record beside OpenSTA's figure for the logic (make corners). The routed netlist's cells draw
* DVDD through its 0 V source vlogic, so the logic's own share is read apart from the kit cells'.
.include converter.inc
.include ../build/flow/jorsa_logic.sp

* At the default reltol the switch well's isolbox diode stopped this deck on "Timestep too
* small" at 1.007 us, as it had stopped two of the characterisation's runs.
.options reltol=1e-4

* the sine bench's input, so the CDAC switches over a spread of codes
.param amplitude={vref*10**(-1/20)}
vinp sinp 0 sin({vcm} {amplitude/2} 468.75k 0 0 17)
vinn sinn 0 sin({vcm} {-amplitude/2} 468.75k 0 0 17)
ven EN 0 pwl(0 0 20n 0 20.1n {dvdd})

.save i(vvdd) i(vvref) i(vdvdd) v(vdd_source) v(vref_source) v(dvdd_source) v(DONE)
+ i(v.xadc.xlogic.vlogic) v(DVDD)
.tran 0.5n 1.45u

.include power_window.inc

* the logic's own share of DVDD, over the same window
.control
let dvdd_logic_power = v(DVDD) * i(v.xadc.xlogic.vlogic)
let dvdd_logic_average = -1
meas tran dvdd_logic_average avg dvdd_logic_power from=$&start to=$&stop > /dev/null
if dvdd_logic_average < 0
  echo "ERROR: the logic's DVDD power not measured"
  quit 1
end
let dvdd_logic_mw = dvdd_logic_average * 1e3
echo "dvdd_logic_mw = $&dvdd_logic_mw"
.endc
.end
