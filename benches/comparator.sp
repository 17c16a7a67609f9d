Jorsa comparator, decision time and sign at 1 mV differential
.param vdd=1.2 dvdd=1.2
.param vcm=0.51
.param vdiff=1m
.options method=gear reltol=1e-4

* supply
vsupply supply 0 {vdd}
rsupply supply supplyl 1
lsupply supplyl vdd 1n

* clock through a kit buffer, CLK high evaluates
vclock clocksource 0 pulse(0 {vdd} 2n 100p 100p 6.15n 12.5n)
xclock clk clocksource vdd 0 sg13g2_buf_2

* inputs
* The sign flips each cycle, halfway through the reset phase. Plain 3.24 pF
* capacitors stand in for the CDAC top plates.
vinp inpsource 0 pulse({vcm+vdiff/2} {vcm-vdiff/2} 11n 100p 100p 12.4n 25n)
vinn innsource 0 pulse({vcm-vdiff/2} {vcm+vdiff/2} 11n 100p 100p 12.4n 25n)
rinp inpsource inp 200
rinn innsource inn 200
cinp inp 0 3.24p
cinn inn 0 3.24p

xdut inp inn clk out outb vdd 0 jorsa_comparator

* next stage
xshift out outb outshifted outbshifted dvdd 0 jorsa_comparator_shifter
xloadp outload outshifted dvdd 0 sg13g2_buf_1
xloadn outbload outbshifted dvdd 0 sg13g2_buf_1
vlogic dvdd 0 {dvdd}

.control
set num_threads=1
tran 2p 66n

let supplyvolts = -1
meas tran supplyvolts find v(vdd) at=1n > /dev/null
if supplyvolts < 0
  echo "ERROR: supply not measured"
  quit 1
end
let half = supplyvolts / 2
let kickdiff = v(inp) - v(inn) - v(inpsource) + v(innsource)
let kickcm = (v(inp) + v(inn) - v(inpsource) - v(innsource)) / 2

* Evaluations 2 to 5 alternate negative, positive. The first one only sets
* the SR latch from its unknown power-up state.
let worst = 0
let wrong = 0
let failed = 0
let kickdiffworst = 0
let kickcmworst = 0
let cycle = 2
while cycle <= 5
  let clockedge = -1
  let outedge = -1
  meas tran clockedge when v(clk)=$&half rise=$&cycle > /dev/null
  if clockedge < 0
    let failed = failed + 1
    break
  end

  * sign, at the end of evaluation and again at the end of the reset phase
  let windowend = clockedge + 6n
  let holdend = clockedge + 12.3n
  let signs = 0
  while signs < 2
    let sampled = windowend
    if signs = 1
      let sampled = holdend
    end
    let high = -1
    let low = -1
    if cycle % 2 = 1
      meas tran high find v(out) at=$&sampled > /dev/null
      meas tran low find v(outb) at=$&sampled > /dev/null
    else
      meas tran high find v(outb) at=$&sampled > /dev/null
      meas tran low find v(out) at=$&sampled > /dev/null
    end
    if high < 0
      let failed = failed + 1
    end
    if low < 0
      let failed = failed + 1
    end
    if high < half
      let wrong = wrong + 1
      break
    end
    if low > half
      let wrong = wrong + 1
      break
    end
    let signs = signs + 1
  end
  if failed > 0
    break
  end
  if signs < 2
    let cycle = cycle + 1
    continue
  end

  * decision time
  if cycle % 2 = 1
    meas tran outedge when v(out)=$&half rise=1 td=$&clockedge > /dev/null
  else
    meas tran outedge when v(outb)=$&half rise=1 td=$&clockedge > /dev/null
  end
  if outedge < clockedge
    let failed = failed + 1
    break
  end
  let delay = outedge - clockedge
  if delay > worst
    let worst = delay
  end

  * kickback onto the inputs, differential up to the decision
  let kickdiffmax = -1
  let kickdiffmin = 1
  let kickcmmax = -1
  let kickcmmin = 1
  meas tran kickdiffmax max kickdiff from=$&clockedge to=$&outedge > /dev/null
  meas tran kickdiffmin min kickdiff from=$&clockedge to=$&outedge > /dev/null
  meas tran kickcmmax max kickcm from=$&clockedge to=$&windowend > /dev/null
  meas tran kickcmmin min kickcm from=$&clockedge to=$&windowend > /dev/null
  if kickdiffmax < kickdiffmin
    let failed = failed + 1
    break
  end
  if kickcmmax < kickcmmin
    let failed = failed + 1
    break
  end
  if abs(kickdiffmax) > kickdiffworst
    let kickdiffworst = abs(kickdiffmax)
  end
  if abs(kickdiffmin) > kickdiffworst
    let kickdiffworst = abs(kickdiffmin)
  end
  if abs(kickcmmax) > kickcmworst
    let kickcmworst = abs(kickcmmax)
  end
  if abs(kickcmmin) > kickcmworst
    let kickcmworst = abs(kickcmmin)
  end
  let cycle = cycle + 1
end

if failed > 0
  echo "ERROR: a measure failed in evaluation $&cycle"
  quit 1
end
echo "wrong_decisions = $&wrong"
if wrong > 0
  echo "ERROR: $&wrong of 4 decisions wrong, so no decision time"
  quit 1
end
let decision_ns = worst * 1e9
let kickback_differential_mv = kickdiffworst * 1e3
let kickback_common_mv = kickcmworst * 1e3
echo "decision_ns = $&decision_ns"
echo "kickback_differential_mv = $&kickback_differential_mv"
echo "kickback_common_mv = $&kickback_common_mv"
.endc
.end
