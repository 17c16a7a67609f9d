Jorsa comparator, input-referred noise estimated from .noise
.param vdd=1.2 dvdd=1.2
.param vcm=0.51
.param vdiff=1m
.options method=gear reltol=1e-4

* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so input_noise_mv is an estimate. A transient finds the
* integration window T (CLK rising until the latch nodes have fallen by a
* PMOS threshold). A second copy of the comparator is biased at
* mid-integration, and .noise gives the input-referred density of its
* differential integration current, which is weighted by sinc^2(pi f T).
* Keep the default Sparse solver because KLU breaks .noise.

* supply
vsupply supply 0 {vdd}
rsupply supply supplyl 1
lsupply supplyl vdd 1n

* clocked copy, for the integration window
vclock clocksource 0 pulse(0 {vdd} 1n 100p 100p 6.15n 12.5n)
xclock clk clocksource vdd 0 sg13g2_buf_2
vinp inpsource 0 {vcm+vdiff/2}
vinn innsource 0 {vcm-vdiff/2}
rinp inpsource inp 200
rinn innsource inn 200
cinp inp 0 3.24p
cinn inn 0 3.24p
xdut inp inn clk out outb vdd 0 jorsa_comparator
xshift out outb outshifted outbshifted dvdd 0 jorsa_comparator_shifter
xloadp outload outshifted dvdd 0 sg13g2_buf_1
xloadn outbload outbshifted dvdd 0 sg13g2_buf_1
vlogic dvdd 0 {dvdd}

* PMOS threshold replica
* At 1 uA (0.1 uA per square) the source-gate drop of a latch-sized PMOS
* is within 25 mV of the vth that the kit model reports for it.
xthreshold threshold threshold vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
ithreshold threshold 0 1u

* noise copy on its own supply
vsupplyquiet supplyquiet 0 {vdd}
rsupplyquiet supplyquiet supplyquietl 1
lsupplyquiet supplyquietl vddquiet 1n

* differential drive around the common mode
* The 200 ohm resistors are noiseless here: the figure is the comparator's.
vcommon common 0 {vcm}
vdifference difference 0 dc 0 ac 1
einp quietinpsource common difference 0 0.5
einn quietinnsource common difference 0 -0.5
rquietinp quietinpsource quietinp 200 noisy=0
rquietinn quietinnsource quietinn 200 noisy=0
cquietinp quietinp 0 3.24p
cquietinn quietinn 0 3.24p

* CLK held high, integration nodes held at their mid-integration voltages
xquiet quietinp quietinn vddquiet quietout quietoutb vddquiet 0 jorsa_comparator
xquietshift quietout quietoutb quietoutshifted quietoutbshifted dvdd 0 jorsa_comparator_shifter
xquietloadp quietoutload quietoutshifted dvdd 0 sg13g2_buf_1
xquietloadn quietoutbload quietoutbshifted dvdd 0 sg13g2_buf_1
vholdpairp xquiet.pairp 0 {vdd}
vholdpairn xquiet.pairn 0 {vdd}
vholdlatchp xquiet.latchp 0 {vdd}
vholdlatchn xquiet.latchn 0 {vdd}

* differential integration current, 1 V per A
* Each side sums the current held into its pair and latch nodes, so the
* latch NMOS current, which only moves charge between them, drops out.
hsensepairp sensepairp 0 vholdpairp 1
hsenselatchp sensep sensepairp vholdlatchp 1
hsensepairn sensepairn 0 vholdpairn 1
hsenselatchn sensen sensepairn vholdlatchn 1

.control
set num_threads=1

* An operating point that only a transient could find would be wrong here,
* so the transient fallback is off and a failed op stops the deck.
optran 1 1 1 0 1u 0

* integration window
tran 2p 4n
let supplyvolts = -1
let sourcegate = -1
meas tran supplyvolts find v(vdd) at=0.5n > /dev/null
meas tran sourcegate find v(threshold) at=0.5n > /dev/null
if sourcegate < 0
  echo "ERROR: PMOS threshold not measured"
  quit 1
end
let pmosthreshold = supplyvolts - sourcegate
let half = supplyvolts / 2
let latchend = supplyvolts - pmosthreshold
let latchcommon = (v(xdut.latchp) + v(xdut.latchn)) / 2
let paircommon = (v(xdut.pairp) + v(xdut.pairn)) / 2
let clockedge = -1
let windowend = -1
meas tran clockedge when v(clk)=$&half rise=1 > /dev/null
meas tran windowend when latchcommon=$&latchend fall=1 td=$&clockedge > /dev/null
if clockedge < 0
  echo "ERROR: no clock edge"
  quit 1
end
if windowend < clockedge
  echo "ERROR: latch nodes never fell by a PMOS threshold"
  quit 1
end
let window = windowend - clockedge
let middle = clockedge + window / 2
let latchvolts = -1
let pairvolts = -1
meas tran latchvolts find latchcommon at=$&middle > /dev/null
meas tran pairvolts find paircommon at=$&middle > /dev/null
if pairvolts < 0
  echo "ERROR: mid-integration voltages not measured"
  quit 1
end
if latchvolts < 0
  echo "ERROR: mid-integration voltages not measured"
  quit 1
end
set window = $&window
set latchvolts = $&latchvolts
set pairvolts = $&pairvolts
echo "pmos_threshold_v = $&pmosthreshold"
echo "latch_hold_v = $latchvolts"
echo "pair_hold_v = $pairvolts"

* bias at mid-integration
alter vholdpairp dc = $pairvolts
alter vholdpairn dc = $pairvolts
alter vholdlatchp dc = $latchvolts
alter vholdlatchn dc = $latchvolts
op

* A failed op still opens a plot, with empty vectors.
let found = 0
let found = length(v(xquiet.latchp))
if found = 0
  echo "ERROR: operating point not found"
  quit 1
end
if abs(v(xquiet.latchp) - $latchvolts) > 1m
  echo "ERROR: operating point not found"
  quit 1
end
let tail_v = v(xquiet.tail)
let pair_ua = -(i(vholdpairp) + i(vholdlatchp)) * 1e6
echo "pair_current_ua = $&pair_ua"
echo "tail_v = $&tail_v"

* input-referred density at the gates
noise v(sensep, sensen) vdifference dec 200 10k 100G
ac dec 200 10k 100G
let f = real(frequency)
let points = 0
let points = length(noise1.onoise_spectrum)
if points <> length(f)
  echo "ERROR: noise and ac grids differ or the noise analysis failed"
  quit 1
end
let gain = mag((v(sensep) - v(sensen)) / (v(quietinp) - v(quietinn)))
let inputdensity = (noise1.onoise_spectrum / gain)^2
let x = pi * f * $window
let weight = (sin(x) / x)^2

* trapezoid integrals
* meas ac integ crashes ngspice on real vectors, so the sums are done here.
let last = length(f) - 1
let prior = last - 1
let step = f[1,$&last] - f[0,$&prior]
let weighted = inputdensity * weight
let weightedmid = (weighted[1,$&last] + weighted[0,$&prior]) / 2
let weightmid = (weight[1,$&last] + weight[0,$&prior]) / 2
let variance = -1
let bandwidth = -1
let variance = mean(step * weightedmid) * length(step)
let bandwidth = mean(step * weightmid) * length(step)
if variance <= 0
  echo "ERROR: noise integral failed"
  quit 1
end

* White noise through the window must integrate to S/(2T). A grid that
* misses that by more than 2% stops the deck.
let windowcheck = bandwidth * 2 * $window
if abs(windowcheck - 1) > 0.02
  echo "ERROR: the frequency grid misses the window integral, ratio $&windowcheck"
  quit 1
end

let gm_us = gain[0] * 1e6
let input_noise_mv = sqrt(variance) * 1e3
let integration_ns = $window * 1e9
echo "window_check = $&windowcheck"
echo "gm_us = $&gm_us"
echo "integration_ns = $&integration_ns"
echo "input_noise_mv = $&input_noise_mv"
.endc
.end
