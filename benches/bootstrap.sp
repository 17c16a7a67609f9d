Jorsa bootstrapped sampling switch: boosted Ron, device stress, tracking error

.include ../ip/jorsa_sampler.sp
.param vdd=1.2
.options method=gear reltol=1e-4

* supplies
vsupply vdd_source 0 dc {vdd}
rsupply vdd_source vdd_r 1
lsupply vdd_r vdd 1n
vground vss 0 dc 0

* SAMPLE: 50 ns track, 150 ns hold, first track at 150 ns
vclock clock 0 dc 0 pulse(0 {vdd} 150n 100p 100p 49.9n 200n)
xdriver sample clock vdd vss sg13g2_buf_2

* input through 200 ohm, stepped in mid-hold
* Cycles 0 to 2 track 1.2 V, 0 V and 1.2 V, each after a full-scale step.
* Cycle 3 samples 0.9 V, then the input falls to 0 V for the rest of the
* hold. Cycles 4 to 16 track 0 to 1.2 V in 0.1 V steps. Cycles 17 to 19
* track the absolute maximum input, 1.25 V, -0.05 V and 1.25 V, each held
* while the input sits at the other end.
vinput in_source 0 dc 0 pwl(0 1.2 275n 1.2 275.1n 0 475n 0 475.1n 1.2 675n 1.2 675.1n 0.9
+ 805n 0.9 805.1n 0 1075n 0 1075.1n 0.1 1275n 0.1 1275.1n 0.2 1475n 0.2 1475.1n 0.3
+ 1675n 0.3 1675.1n 0.4 1875n 0.4 1875.1n 0.5 2075n 0.5 2075.1n 0.6 2275n 0.6 2275.1n 0.7
+ 2475n 0.7 2475.1n 0.8 2675n 0.8 2675.1n 0.9 2875n 0.9 2875.1n 1.0 3075n 1.0 3075.1n 1.1
+ 3275n 1.1 3275.1n 1.2 3475n 1.2 3475.1n 1.25 3675n 1.25 3675.1n -0.05 3875n -0.05
+ 3875.1n 1.25)
rinput in_source in 200

* Ron test current, 100 uA into the top plate from 30 to 42 ns of each
* staircase track window
itest 0 out dc 0 pulse(0 100u 980n 100p 100p 11.9n 200n)

xdut in out sample vdd vss jorsa_sampler

* top plate
* A plain capacitor stands for the CDAC here: 3.24 pF of array and 60 fF
* of comparator gate and wiring.
cplate out vss 3.3p

.control
set num_threads=1
tran 50p 4.12u

* device stress over the whole run
* The run holds and tracks at both ends of the absolute maximum input.
* Taken from the raw time points, which resolve the 100 ps peaks at the
* hold edge better than the 50 ps grid below.
set devices = ( xinvn xinvp xlate1n xlate1p xlate2n xlate2p xswitch xcharge xbottom xrelief xdischarge xconnect xinput xrelease xstart xfollow xpreset xwelltrack xwellhold )
set drains = ( xdut.xbootstrap.sample_bar xdut.xbootstrap.sample_bar xdut.xbootstrap.sample_late xdut.xbootstrap.sample_late xdut.xbootstrap.bottom_on xdut.xbootstrap.bottom_on out xdut.xbootstrap.boost_top xdut.xbootstrap.boost_bottom xdut.xbootstrap.gate xdut.relief xdut.xbootstrap.gate xdut.xbootstrap.boost_bottom xdut.xbootstrap.pass_gate xdut.xbootstrap.pass_gate xdut.xbootstrap.pass_gate xdut.relief in xdut.switch_well )
set gates = ( sample sample xdut.xbootstrap.sample_bar xdut.xbootstrap.sample_bar xdut.xbootstrap.sample_late xdut.xbootstrap.sample_late xdut.xbootstrap.gate xdut.xbootstrap.gate xdut.xbootstrap.bottom_on vdd xdut.xbootstrap.sample_bar xdut.xbootstrap.pass_gate xdut.xbootstrap.gate sample sample xdut.xbootstrap.gate xdut.xbootstrap.sample_bar xdut.xbootstrap.gate xdut.xbootstrap.bottom_on )
set sources = ( vss vdd vss vdd vss vdd in vdd vss xdut.relief vss xdut.xbootstrap.boost_top in vdd xdut.xbootstrap.boost_bottom xdut.xbootstrap.boost_bottom vdd xdut.switch_well vss )
set bulks = ( vss vdd vss vdd vss vdd xdut.switch_well xdut.xbootstrap.boost_top vss xdut.relief vss xdut.xbootstrap.boost_top vss vdd vss vss vdd xdut.switch_well vss )

* waived: gate to bulk of the NMOS on the boosted gate while their channels are on
* xinput and xfollow take the boosted gate over a bulk at VSS. While a
* channel is inverted it, not the bulk, faces the gate, and the oxide sees only the
* gate-source and gate-drain voltages counted below. A channel counts as on while
* the gate is 0.4 V above the lower of its drain and source.
let waived_gate_bulk_v = 0
let max_gate_v = 0
let max_terminal_v = 0
let checked = 0
let n = 1
while n <= 19
  unlet drain gate source bulk vgs vgd vds vgb vdb vsb oxide worst
  let drain = v($drains[$&n])
  let gate = v($gates[$&n])
  let source = v($sources[$&n])
  let bulk = v($bulks[$&n])
  let vgs = vecmax(abs(gate - source))
  let vgd = vecmax(abs(gate - drain))
  let vds = vecmax(abs(drain - source))
  let vgb = vecmax(abs(gate - bulk))
  let vdb = vecmax(abs(drain - bulk))
  let vsb = vecmax(abs(source - bulk))
  if $gates[$&n] eq xdut.xbootstrap.gate
    if $bulks[$&n] eq vss
      unlet channel_low channel_on boosted
      let channel_low = (drain + source - abs(drain - source)) / 2
      let channel_on = (gate - channel_low) gt 0.4
      let boosted = abs(gate - bulk)
      let vgb = vecmax(boosted * (1 - channel_on))
      let waived = vecmax(boosted * channel_on)
      if waived > waived_gate_bulk_v
        let waived_gate_bulk_v = waived
      end
    end
  end
  echo stress $devices[$&n] vgs $&vgs vgd $&vgd vds $&vds vgb $&vgb vdb $&vdb vsb $&vsb
  let pairs = vector(6)
  let pairs[0] = vgs
  let pairs[1] = vgd
  let pairs[2] = vds
  let pairs[3] = vgb
  let pairs[4] = vdb
  let pairs[5] = vsb
  let oxide = (vgs + vgd + abs(vgs - vgd)) / 2
  let worst = vecmax(pairs)
  if oxide > max_gate_v
    let max_gate_v = oxide
  end
  if worst > max_terminal_v
    let max_terminal_v = worst
  end
  let checked = checked + 1 + 0 * (vgs + vgd + vds + vgb + vdb + vsb)
  let n = n + 1
end
if checked < 19
  echo Error: stress taken on only $&checked of 19 devices
end
let relief_vds_v = vecmax(abs(v(xdut.xbootstrap.gate) - v(xdut.relief)))
print relief_vds_v
print max_gate_v
print max_terminal_v
print waived_gate_bulk_v

linearize v(out) v(in) v(in_source) v(xdut.xbootstrap.gate)
let step = 50p

* boosted Ron over the staircase
* Ron comes from the transient, late in each track window, as the step
* that the test current makes in V(OUT) - V(IN). A DC sweep would lose the
* boot charge (the capacitor is open at DC) and solve the floating gate
* from leakage.
let difference = v(out) - v(in)
let ron = vector(13)
let pedestal = vector(13)
let levels = 0
let k = 0
while k < 13
  unlet level_ron level_pedestal
  let start = 950n + 200n * k
  let before = floor((start + 28n) / step + 0.5)
  let during = floor((start + 41n) / step + 0.5)
  let held = floor((start + 70n) / step + 0.5)
  let level_ron = (difference[during] - difference[before]) / 100u
  let level_pedestal = 1000 * (v(out)[held] - v(in_source)[held])
  let ron[k] = level_ron
  let pedestal[k] = level_pedestal
  let level = 0.1 * k
  echo input $&level V: Ron $&level_ron ohm, pedestal $&level_pedestal mV
  let levels = levels + 1 + 0 * (level_ron + level_pedestal)
  let k = k + 1
end
if levels < 13
  echo Error: Ron and pedestal taken at only $&levels of 13 levels
end
let ron_ohm = vecmax(ron)
print ron_ohm

* tracking error after the full-scale steps, just before the hold edge
let fall_end = floor(399.95n / step + 0.5)
let rise_end = floor(599.95n / step + 0.5)
let fall_error = abs(v(out)[fall_end] - v(in_source)[fall_end])
let rise_error = abs(v(out)[rise_end] - v(in_source)[rise_end])
let track_error_mv = 500 * (fall_error + rise_error + abs(fall_error - rise_error))
print track_error_mv

* gate drive in track, at 0 V and 1.2 V
let boost_low = v(xdut.xbootstrap.gate)[fall_end] - v(in)[fall_end]
let boost_high = v(xdut.xbootstrap.gate)[rise_end] - v(in)[rise_end]
let boost_v = (boost_low + boost_high - abs(boost_low - boost_high)) / 2
print boost_v

* held value against the input, 20 ns into hold
let pedestal_mv = vecmax(abs(pedestal))
let pedestal_spread_mv = vecmax(pedestal) - vecmin(pedestal)
print pedestal_mv
print pedestal_spread_mv

* hold leakage: 0.9 V held, input at 0 V from 805 ns to 950 ns
let leak_start = floor(815n / step + 0.5)
let leak_end = floor(949n / step + 0.5)
let hold_droop_mv = 1000 * abs(v(out)[leak_end] - v(out)[leak_start])
print hold_droop_mv
.endc

.end
