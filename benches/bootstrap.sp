Jorsa bootstrapped sampling switches as the top level drives them: boosted Ron, device stress, tracking error

.include ../ip/jorsa_sampler.sp
.param vdd=1.2 dvdd=1.2
.options method=gear reltol=1e-4

* supplies
vsupply vdd_source 0 dc {vdd}
rsupply vdd_source vdd_r 1
lsupply vdd_r vdd 1n
vlogic dvdd_source 0 dc {dvdd}
rlogic dvdd_source dvdd_r 1
llogic dvdd_r dvdd 1n
vground vss 0 dc 0

* SAMPLE: 50 ns track, 150 ns hold, first track at 150 ns
* As in the top level, one buf_4 on DVDD drives both switches and 10 fF of wire.
vclock clock 0 dc 0 pulse(0 {dvdd} 150n 100p 100p 49.9n 200n)
xdriver sample clock dvdd vss sg13g2_buf_4
cwire sample vss 10f

* inputs through 200 ohm, stepped in mid-hold
* Cycles 0 to 2 track 1.2 V, 0 V and 1.2 V on the P side, each after a
* full-scale step. Cycle 3 samples 0.9 V, then the input falls to 0 V for
* the rest of the hold. Cycles 4 to 16 track 0 to 1.2 V in 0.1 V steps.
* Cycles 17 to 19 track the absolute maximum input, 1.25 V, -0.05 V and
* 1.25 V, each held while the input sits at the other end. The N side takes
* 1.2 V less the P side's input, so it sees every case the other way round.
vinputp in_p_source 0 dc 0 pwl(0 1.2 275n 1.2 275.1n 0 475n 0 475.1n 1.2 675n 1.2 675.1n 0.9
+ 805n 0.9 805.1n 0 1075n 0 1075.1n 0.1 1275n 0.1 1275.1n 0.2 1475n 0.2 1475.1n 0.3
+ 1675n 0.3 1675.1n 0.4 1875n 0.4 1875.1n 0.5 2075n 0.5 2075.1n 0.6 2275n 0.6 2275.1n 0.7
+ 2475n 0.7 2475.1n 0.8 2675n 0.8 2675.1n 0.9 2875n 0.9 2875.1n 1.0 3075n 1.0 3075.1n 1.1
+ 3275n 1.1 3275.1n 1.2 3475n 1.2 3475.1n 1.25 3675n 1.25 3675.1n -0.05 3875n -0.05
+ 3875.1n 1.25)
binputn in_n_source 0 v=1.2-v(in_p_source)
rinputp in_p_source in_p 200
rinputn in_n_source in_n 200

* Ron test current, 100 uA into each top plate from 30 to 42 ns of each
* staircase track window
itestp 0 out_p dc 0 pulse(0 100u 980n 100p 100p 11.9n 200n)
itestn 0 out_n dc 0 pulse(0 100u 980n 100p 100p 11.9n 200n)

xswitchp in_p out_p sample vdd vss jorsa_sampler
xswitchn in_n out_n sample vdd vss jorsa_sampler

* top plates
* A plain capacitor stands for each side's CDAC here: 3.24 pF of array and
* 60 fF of comparator gate and wiring.
cplatep out_p vss 3.3p
cplaten out_n vss 3.3p

.control
set num_threads=1
* Steps of at most 0.5 ns, as in the converter benches. ngspice would otherwise
* cap the step at the 50 ps print step, which takes about three times as long.
* The step control still resolves the hold edge: at ss_cold and at ss, -40 C
* and 1.32 V the relief peaks read within 1 mV of a run held to 50 ps steps,
* and Ron and the pedestals within 0.01 ohm and 0.01 mV.
tran 50p 4.12u 0 0.5n

* device stress over the whole run, on both sides
* The run holds and tracks at both ends of the absolute maximum input.
* Taken from the raw time points, which resolve the 100 ps peaks at the
* hold edge better than the 50 ps grid below.
set devices = ( xinvn xinvp xlate1n xlate1p xlate2n xlate2p xswitch xcharge xbottom xrelief xdischarge xconnect xinput xrelease xstart xfollow xpreset xwelltrack xwellhold )

* waived: gate to bulk of the NMOS on the boosted gate while their channels are on
* xinput and xfollow take the boosted gate over a bulk at VSS. While a
* channel is inverted it, not the bulk, faces the gate, and the oxide sees only the
* gate-source and gate-drain voltages counted below. A channel counts as on while
* the gate is 0.4 V above the lower of its drain and source.
let waived_gate_bulk_v = 0
let max_gate_v = 0
let max_terminal_v = 0
let relief_peaks = vector(2)
let checked = 0
let side_index = 0
foreach side p n
  set boosted_gate = xswitch{$side}.xbootstrap.gate
  set drains = ( xswitch{$side}.xbootstrap.sample_bar xswitch{$side}.xbootstrap.sample_bar xswitch{$side}.xbootstrap.sample_late xswitch{$side}.xbootstrap.sample_late xswitch{$side}.xbootstrap.bottom_on xswitch{$side}.xbootstrap.bottom_on out_{$side} xswitch{$side}.xbootstrap.boost_top xswitch{$side}.xbootstrap.boost_bottom xswitch{$side}.xbootstrap.gate xswitch{$side}.relief xswitch{$side}.xbootstrap.gate xswitch{$side}.xbootstrap.boost_bottom xswitch{$side}.xbootstrap.pass_gate xswitch{$side}.xbootstrap.pass_gate xswitch{$side}.xbootstrap.pass_gate xswitch{$side}.relief in_{$side} xswitch{$side}.switch_well )
  set gates = ( sample sample xswitch{$side}.xbootstrap.sample_bar xswitch{$side}.xbootstrap.sample_bar xswitch{$side}.xbootstrap.sample_late xswitch{$side}.xbootstrap.sample_late xswitch{$side}.xbootstrap.gate xswitch{$side}.xbootstrap.gate xswitch{$side}.xbootstrap.bottom_on vdd xswitch{$side}.xbootstrap.sample_bar xswitch{$side}.xbootstrap.pass_gate xswitch{$side}.xbootstrap.gate sample sample xswitch{$side}.xbootstrap.gate xswitch{$side}.xbootstrap.sample_bar xswitch{$side}.xbootstrap.gate xswitch{$side}.xbootstrap.bottom_on )
  set sources = ( vss vdd vss vdd vss vdd in_{$side} vdd vss xswitch{$side}.relief vss xswitch{$side}.xbootstrap.boost_top in_{$side} vdd xswitch{$side}.xbootstrap.boost_bottom xswitch{$side}.xbootstrap.boost_bottom vdd xswitch{$side}.switch_well vss )
  set bulks = ( vss vdd vss vdd vss vdd xswitch{$side}.switch_well xswitch{$side}.xbootstrap.boost_top vss xswitch{$side}.relief vss xswitch{$side}.xbootstrap.boost_top vss vdd vss vss vdd xswitch{$side}.switch_well vss )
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
    if $gates[$&n] eq $boosted_gate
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
    echo stress $side $devices[$&n] vgs $&vgs vgd $&vgd vds $&vds vgb $&vgb vdb $&vdb vsb $&vsb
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
  set relief = xswitch{$side}.relief
  let relief_peaks[side_index] = vecmax(abs(v($boosted_gate) - v($relief)))
  let side_index = side_index + 1
end
if checked < 38
  echo Error: stress taken on only $&checked of 38 devices
end
let relief_vds_p_v = relief_peaks[0]
let relief_vds_n_v = relief_peaks[1]
let relief_vds_v = vecmax(relief_peaks)
print relief_vds_p_v
print relief_vds_n_v
print relief_vds_v
print max_gate_v
print max_terminal_v
print waived_gate_bulk_v

linearize v(out_p) v(out_n) v(in_p) v(in_n) v(in_p_source) v(in_n_source) v(xswitchp.xbootstrap.gate) v(xswitchn.xbootstrap.gate)
let step = 50p

* boosted Ron over the staircase, both sides
* Ron comes from the transient, late in each track window, as the step
* that the test current makes in V(OUT) - V(IN). A DC sweep would lose the
* boot charge (the capacitor is open at DC) and solve the floating gate
* from leakage. The N side's levels run from 1.2 V down.
let difference_p = v(out_p) - v(in_p)
let difference_n = v(out_n) - v(in_n)
let ron = vector(26)
let pedestal_p = vector(13)
let pedestal_n = vector(13)
let levels = 0
let k = 0
while k < 13
  unlet ron_p ron_n level_p level_n
  let start = 950n + 200n * k
  let before = floor((start + 28n) / step + 0.5)
  let during = floor((start + 41n) / step + 0.5)
  let held = floor((start + 70n) / step + 0.5)
  let ron_p = (difference_p[during] - difference_p[before]) / 100u
  let ron_n = (difference_n[during] - difference_n[before]) / 100u
  let level_p = 1000 * (v(out_p)[held] - v(in_p_source)[held])
  let level_n = 1000 * (v(out_n)[held] - v(in_n_source)[held])
  let ron[2 * k] = ron_p
  let ron[2 * k + 1] = ron_n
  let pedestal_p[k] = level_p
  let pedestal_n[k] = level_n
  let level = 0.1 * k
  echo input P $&level V: Ron $&ron_p and $&ron_n ohm, pedestal $&level_p and $&level_n mV
  let levels = levels + 1 + 0 * (ron_p + ron_n + level_p + level_n)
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
let errors = vector(4)
let errors[0] = abs(v(out_p)[fall_end] - v(in_p_source)[fall_end])
let errors[1] = abs(v(out_p)[rise_end] - v(in_p_source)[rise_end])
let errors[2] = abs(v(out_n)[fall_end] - v(in_n_source)[fall_end])
let errors[3] = abs(v(out_n)[rise_end] - v(in_n_source)[rise_end])
let track_error_mv = 1000 * vecmax(errors)
print track_error_mv

* gate drive in track, at 0 V and 1.2 V on each side
let boosts = vector(4)
let boosts[0] = v(xswitchp.xbootstrap.gate)[fall_end] - v(in_p)[fall_end]
let boosts[1] = v(xswitchp.xbootstrap.gate)[rise_end] - v(in_p)[rise_end]
let boosts[2] = v(xswitchn.xbootstrap.gate)[fall_end] - v(in_n)[fall_end]
let boosts[3] = v(xswitchn.xbootstrap.gate)[rise_end] - v(in_n)[rise_end]
let boost_v = vecmin(boosts)
print boost_v

* held value against the input, 20 ns into hold
let spreads = vector(2)
let spreads[0] = vecmax(pedestal_p) - vecmin(pedestal_p)
let spreads[1] = vecmax(pedestal_n) - vecmin(pedestal_n)
let largest = vector(2)
let largest[0] = vecmax(abs(pedestal_p))
let largest[1] = vecmax(abs(pedestal_n))
let pedestal_mv = vecmax(largest)
let pedestal_spread_p_mv = spreads[0]
let pedestal_spread_n_mv = spreads[1]
let pedestal_spread_mv = vecmax(spreads)
print pedestal_mv
print pedestal_spread_p_mv
print pedestal_spread_n_mv
print pedestal_spread_mv

* hold leakage from 815 ns to 949 ns
* P holds 0.9 V with its input at 0 V, N holds 0.3 V with its input at 1.2 V.
let leak_start = floor(815n / step + 0.5)
let leak_end = floor(949n / step + 0.5)
let droops = vector(2)
let droops[0] = abs(v(out_p)[leak_end] - v(out_p)[leak_start])
let droops[1] = abs(v(out_n)[leak_end] - v(out_n)[leak_start])
let hold_droop_mv = 1000 * vecmax(droops)
print hold_droop_mv
.endc

.end
