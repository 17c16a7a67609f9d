* Average supply power over six conversions, for benches/power.py

.control
set num_threads=1
run

* Window
* The window opens on the CLK edge that raises the first DONE and spans exactly six
* conversions, so the first conversion and the operating point stay out of it.
let conversions = 6
let period = 200n
let supply = -1
meas tran supply find v(dvdd_source) at=10n > /dev/null
if supply < 0
  echo "ERROR: DVDD not measured"
  quit 1
end
let half = supply / 2
let edge = -1
let last = -1
meas tran edge when v(DONE)=$&half rise=1 > /dev/null
meas tran last when v(DONE)=$&half rise=7 > /dev/null
if edge < 0
  echo "ERROR: no DONE, so no conversion finished"
  quit 1
end
if last < 0
  echo "ERROR: fewer than 7 DONE pulses in the run"
  quit 1
end
let start = floor(edge / 12.5n) * 12.5n
let stop = start + conversions * period
if abs(last - stop - (edge - start)) > 1n
  echo "ERROR: DONE pulses are not 200 ns apart"
  quit 1
end

* Average power of each source
let vdd_power = -v(vdd_source) * i(vvdd)
let vref_power = -v(vref_source) * i(vvref)
let dvdd_power = -v(dvdd_source) * i(vdvdd)
let vdd_average = -1
let vref_average = -1
let dvdd_average = -1
meas tran vdd_average avg vdd_power from=$&start to=$&stop > /dev/null
meas tran vref_average avg vref_power from=$&start to=$&stop > /dev/null
meas tran dvdd_average avg dvdd_power from=$&start to=$&stop > /dev/null
if vdd_average < 0
  echo "ERROR: VDD power not measured"
  quit 1
end
if vref_average < 0
  echo "ERROR: VREF power not measured"
  quit 1
end
if dvdd_average < 0
  echo "ERROR: DVDD power not measured"
  quit 1
end

let window_start_ns = start * 1e9
let vdd_mw = vdd_average * 1e3
let vref_mw = vref_average * 1e3
let dvdd_mw = dvdd_average * 1e3
echo "window_start_ns = $&window_start_ns"
echo "vdd_mw = $&vdd_mw"
echo "vref_mw = $&vref_mw"
echo "dvdd_mw = $&dvdd_mw"
.endc
