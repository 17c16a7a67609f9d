Jorsa comparator, input-referred offset by bisection
.param vdd=1.2 dvdd=1.2
.param vcm=0.56
.param vdiff=0
.options method=gear reltol=1e-4

* The offset is taken at 0.56 V, the middle of the common mode's fall over a conversion.
* Each step of the search is a fresh transient of one evaluation, read after CLK has fallen,
* so no decision remembers the last one and hysteresis drops out.

* supply
vsupply supply 0 {vdd}
rsupply supply supplyl 1
lsupply supplyl vdd 1n

* clock through a kit buffer, CLK high evaluates
vclock clocksource 0 pulse(0 {vdd} 2n 100p 100p 6.15n 12.5n)
xclock clk clocksource vdd 0 sg13g2_buf_2

* inputs, through the source resistance onto stand-ins for the top plates
vinp inpsource 0 {vcm+vdiff/2}
vinn innsource 0 {vcm-vdiff/2}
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

* The offset is where the decision turns. 10 halvings of 102.4 mV leave 0.1 mV, and a bracket
* end is tried only when the search has run into it, because it must decide apart.
let bottom = -0.0512
let top = 0.0512
let low = bottom
let high = top
let halvings = 10
let steps = 0
while steps <= halvings
  let checking = 0
  if steps < halvings
    let trial = (low + high) / 2
  else
    if low = bottom
      let checking = -1
      let trial = bottom
    else
      if high = top
        let checking = 1
        let trial = top
      else
        break
      end
    end
  end

  * one evaluation, read while the SR latch holds it
  alterparam vdiff = $&trial
  reset
  tran 20p 10n
  let differenceout = -10
  let decided = v(out) - v(outb)
  meas tran differenceout find decided at=9.8n > /dev/null
  if abs(differenceout) > 2
    echo "ERROR: decision at $&trial V not measured"
    quit 1
  end
  if abs(differenceout) < 0.5
    echo "ERROR: no decision at $&trial V (OUT - OUTB = $&differenceout V)"
    quit 1
  end

  if checking = -1
    if differenceout > 0
      echo "ERROR: the comparator decides high at the bottom of the bracket"
      quit 1
    end
  end
  if checking = 1
    if differenceout < 0
      echo "ERROR: the comparator decides low at the top of the bracket"
      quit 1
    end
  end
  if checking = 0
    if differenceout > 0
      let high = trial
    else
      let low = trial
    end
  end
  let steps = steps + 1
end
let offset_signed_mv = 500 * (low + high)
let offset_mv = abs(offset_signed_mv)
let resolution_mv = 1000 * (high - low)
echo "offset_signed_mv = $&offset_signed_mv"
echo "offset_mv = $&offset_mv"
echo "resolution_mv = $&resolution_mv"
.endc
.end
