Jorsa top level in power-down: EN low, CLK running, supply currents from a transient

* The logic is the flow's routed netlist on transistors, clock tree and tie cells included,
* so DVDD carries its leakage and whatever the running CLK reaches ahead of the gate.
* The row sweeps vdd at each corner and DVDD stays at the corner's dvdd, so at ff_hot the
* 1.08 V case runs the logic at 1.32 V and at ss_cold the 1.32 V case runs it at 1.08 V.

.include converter.inc
.include ../build/flow/jorsa_logic.sp

vinp sinp 0 {vcm}
vinn sinn 0 {vcm}
ven EN 0 0

.save i(vvdd) i(vdvdd) i(vvref) i(v.xadc.xlogic.vlogic)
.tran 1n 1.2u

.control
set num_threads=1
run
meas tran vdd_average avg i(vvdd) from=0.4u to=1.2u
meas tran dvdd_average avg i(vdvdd) from=0.4u to=1.2u
meas tran vref_average avg i(vvref) from=0.4u to=1.2u
meas tran logic_average avg i(v.xadc.xlogic.vlogic) from=0.4u to=1.2u
let vdd_current_ua = -vdd_average*1e6
let dvdd_current_ua = -dvdd_average*1e6
let vref_current_ua = -vref_average*1e6
let logic_current_ua = logic_average*1e6
let supply_current_ua = vdd_current_ua + dvdd_current_ua + vref_current_ua
print vdd_current_ua dvdd_current_ua logic_current_ua vref_current_ua supply_current_ua
.endc
.end
