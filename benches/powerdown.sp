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

* The currents settle within 4 CLK periods at ff_hot and to 0.3 % within 16 at tt, so the
* first 16 periods are left out and the next 16 averaged. At ss_cold the clock gate's internal
* node is still charging at 1.2 us, and this window reads DVDD about 4 % above 0.4 to 1.2 us.
.save i(vvdd) i(vdvdd) i(vvref) i(v.xadc.xlogic.vlogic)
.tran 1n 400n

.control
set num_threads=1
run

* meas clips its window to the run and reads 0 for a window past the end, so the run's own
* end is checked first. A failed meas leaves the vector as it was, so each average starts at
* 1 A and must move.
let last = length(time) - 1
let stopped = time[last]
if stopped < 400e-9 - 1e-12
  echo "ERROR: the transient stopped at $&stopped s"
  quit 1
end
let vdd_average = 1
let dvdd_average = 1
let vref_average = 1
let logic_average = 1
meas tran vdd_average avg i(vvdd) from=200n to=400n
meas tran dvdd_average avg i(vdvdd) from=200n to=400n
meas tran vref_average avg i(vvref) from=200n to=400n
meas tran logic_average avg i(v.xadc.xlogic.vlogic) from=200n to=400n
foreach average vdd_average dvdd_average vref_average logic_average
  if abs($average) > 0.1
    echo "ERROR: $average not measured"
    quit 1
  end
end

let vdd_current_ua = -vdd_average*1e6
let dvdd_current_ua = -dvdd_average*1e6
let vref_current_ua = -vref_average*1e6
let logic_current_ua = logic_average*1e6
let supply_current_ua = vdd_current_ua + dvdd_current_ua + vref_current_ua
print vdd_current_ua dvdd_current_ua logic_current_ua vref_current_ua supply_current_ua
.endc
.end
