Jorsa bottom-plate drivers: the 128-unit groups' settling after a decision
.param vdd=1.2 dvdd=1.2 vref=1.2
.options method=gear reltol=1e-4

* supplies, each through the bench's 1 ohm and 1 nH
vsupply vdd_source 0 dc {vdd}
rsupply vdd_source vdd_r 1
lsupply vdd_r vdd 1n
vlogic dvdd_source 0 dc {dvdd}
rlogic dvdd_source dvdd_r 1
llogic dvdd_r dvdd 1n
vreference vref_source 0 dc {vref}
rreference vref_source vref_r 1
lreference vref_r vref 1n
vground vss 0 dc 0

* on-chip decoupling, as in the top level
xdecvref1 vss vref vss vss sg13_hv_nmos w=1000u l=2u ng=100 as=340p ad=340p ps=2068u pd=2068u
xdecvref2 vss vref vss vss sg13_hv_nmos w=1000u l=2u ng=100 as=340p ad=340p ps=2068u pd=2068u
xdecvref3 vss vref vss vss sg13_hv_nmos w=1000u l=2u ng=100 as=340p ad=340p ps=2068u pd=2068u
xdecvref4 vss vref vss vss sg13_hv_nmos w=1000u l=2u ng=100 as=340p ad=340p ps=2068u pd=2068u
xmimvref1 vref vss cap_cmim w=45u l=45u
xmimvref2 vref vss cap_cmim w=45u l=45u
xmimvref3 vref vss cap_cmim w=45u l=45u
xmimvref4 vref vss cap_cmim w=45u l=45u
xdecvdd1 vss vdd vss vss sg13_hv_nmos w=1000u l=2u ng=100 as=340p ad=340p ps=2068u pd=2068u
xdecvdd2 vss vdd vss vss sg13_hv_nmos w=1000u l=2u ng=100 as=340p ad=340p ps=2068u pd=2068u
xmimvdd1 vdd vss cap_cmim w=45u l=45u
xmimvdd2 vdd vss cap_cmim w=45u l=45u
xdecdvdd1 vss dvdd vss vss sg13_hv_nmos w=1000u l=2u ng=100 as=340p ad=340p ps=2068u pd=2068u
xdecdvdd2 vss dvdd vss vss sg13_hv_nmos w=1000u l=2u ng=100 as=340p ad=340p ps=2068u pd=2068u
xmimdvdd1 dvdd vss cap_cmim w=45u l=45u
xmimdvdd2 dvdd vss cap_cmim w=45u l=45u

* controls of the 128 groups
* DP8 rises at 10 ns and returns at 50 ns, then DN8 rises at 90 ns. Each
* comes from a kit buffer on DVDD with its estimated wire, as in the top level.
vdp8 dp8_l 0 dc 0 pwl(0 0 10n 0 10.1n {dvdd} 50n {dvdd} 50.1n 0)
vdn8 dn8_l 0 dc 0 pwl(0 0 90n 0 90.1n {dvdd})
xbdp8 DP8 dp8_l dvdd vss sg13g2_buf_1
xbdn8 DN8 dn8_l dvdd vss sg13g2_buf_1
cwdp8 DP8 vss 10f
cwdn8 DN8 vss 10f

* both sides' drivers, wired as in the top level, the other groups parked
xdrvp DP8 DN8 vss vss vss vss vss vss vss vss vss vss
+ BP128A BP128B BP64A BP64B BP32A BP32B BP32 BP16 BP8 BP4 BP2 BP1 vdd vref vss jorsa_drivers
xdrvn DN8 DP8 vss vss vss vss vss vss vss vss vss vss
+ BN128A BN128B BN64A BN64B BN32A BN32B BN32 BN16 BN8 BN4 BN2 BN1 vdd vref vss jorsa_drivers

* array, with the wire estimates that the top level keeps
xcdac TOPP TOPN BP128A BP128B BP64A BP64B BP32A BP32B BP32 BP16 BP8 BP4 BP2 BP1
+ BN128A BN128B BN64A BN64B BN32A BN32B BN32 BN16 BN8 BN4 BN2 BN1 vref vss jorsa_cdac
cwbp128a BP128A vss 5f
cwbp128b BP128B vss 5f
cwbn128a BN128A vss 5f
cwbn128b BN128B vss 5f
cwtopp TOPP vss 15f
cwtopn TOPN vss 15f

* The held top plates only need a DC level for the operating point. At 1 Gohm
* they drift by about 5 uV over a settling window.
vcm cm 0 dc 0.6
rholdp TOPP cm 1g
rholdn TOPN cm 1g

.control
set num_threads=1
save v(TOPP) v(TOPN) v(DP8) v(DN8) v(vref_source) v(dvdd_source)
tran 5p 130n 0 10p

let reference = -1
let logic = -1
meas tran reference find v(vref_source) at=1n > /dev/null
meas tran logic find v(dvdd_source) at=1n > /dev/null
if reference < 0
  echo "ERROR: reference not measured"
  quit 1
end
if logic < 0
  echo "ERROR: logic supply not measured"
  quit 1
end

* 0.25 LSB of the differential top plates, an LSB being VREF/512
let band = 0.25 * reference / 512
let half = logic / 2
let difference = v(TOPP) - v(TOPN)

* DP8's decision, then DN8's, each read against the level it settles to
let settled = vector(2)
let steps = vector(2)
let spreads = vector(2)
let event = 0
while event < 2
  let edge = -1
  if event = 0
    meas tran edge when v(DP8)=$&half rise=1 > /dev/null
  else
    meas tran edge when v(DN8)=$&half rise=1 > /dev/null
  end
  if edge < 0
    echo "ERROR: control edge $&event not found"
    quit 1
  end

  * The level is taken 30 to 38 ns after the edge, and must hold still there.
  let start = edge - 1n
  let window = edge + 30n
  let stop = edge + 38n
  let before = -10
  let final = -10
  let highest = -10
  let lowest = 10
  meas tran before avg difference from=$&start to=$&edge > /dev/null
  meas tran final avg difference from=$&window to=$&stop > /dev/null
  meas tran highest max difference from=$&window to=$&stop > /dev/null
  meas tran lowest min difference from=$&window to=$&stop > /dev/null
  if highest < lowest
    echo "ERROR: settled level $&event not measured"
    quit 1
  end
  let spreads[event] = (highest - lowest) / band
  let steps[event] = final - before

  * last time the error leaves the band
  let error = abs(difference - final)
  let leaves = -1
  meas tran leaves when error=$&band fall=last from=$&edge to=$&stop > /dev/null
  if leaves < edge
    echo "ERROR: settling $&event not measured"
    quit 1
  end
  let settled[event] = leaves - edge
  let event = event + 1
end

let step_dp8_mv = 1000 * steps[0]
let step_dn8_mv = 1000 * steps[1]
let settle_dp8_ns = 1e9 * settled[0]
let settle_dn8_ns = 1e9 * settled[1]
let final_spread_lsb = 0.25 * vecmax(spreads)
echo "step_dp8_mv = $&step_dp8_mv"
echo "step_dn8_mv = $&step_dn8_mv"
echo "settle_dp8_ns = $&settle_dp8_ns"
echo "settle_dn8_ns = $&settle_dn8_ns"
echo "final_spread_lsb = $&final_spread_lsb"

* A level that still moves by a tenth of the band is no settled level, and then
* no settling time is given.
if vecmax(spreads) > 0.1
  echo "ERROR: the top plates still move by $&final_spread_lsb LSB 30 ns after the edge"
  quit 1
end
let settle_ns = 1e9 * vecmax(settled)
echo "settle_ns = $&settle_ns"
.endc
.end
