Jorsa comparator, input-referred offset by bisection
.param vdd=1.2
.param vcm=0.56
.param vdiff=0
.options method=gear reltol=1e-4

* The offset is taken at 0.56 V, the middle of the common mode's fall over a conversion.
* Each step of the search is a fresh transient of three evaluations at one differential
* input, so no decision remembers the last one and hysteresis drops out.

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
xloadp outload out vdd 0 sg13g2_buf_1
xloadn outbload outb vdd 0 sg13g2_buf_1

.control
set num_threads=1

* The offset is where the decision turns, so the bracket's ends must decide apart.
* 16 halvings of 100 mV leave 1.5 uV.
let low = -0.05
let high = 0.05
let steps = 0
while steps < 18
  if steps = 0
    let trial = low
  else
    if steps = 1
      let trial = high
    else
      let trial = (low + high) / 2
    end
  end
  alterparam vdiff = $&trial
  reset
  tran 20p 36n
  let differenceout = -10
  let decided = v(out) - v(outb)
  meas tran differenceout find decided at=35.8n > /dev/null
  if abs(differenceout) > 2
    echo "ERROR: decision at $&trial V not measured"
    quit 1
  end
  if abs(differenceout) < 0.5
    echo "ERROR: no decision at $&trial V (OUT - OUTB = $&differenceout V)"
    quit 1
  end
  if steps = 0
    if differenceout > 0
      echo "ERROR: the comparator decides high at the bottom of the bracket"
      quit 1
    end
  else
    if steps = 1
      if differenceout < 0
        echo "ERROR: the comparator decides low at the top of the bracket"
        quit 1
      end
    else
      if differenceout > 0
        let high = trial
      else
        let low = trial
      end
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
