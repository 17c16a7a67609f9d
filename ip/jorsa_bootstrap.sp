* Bootstrapped top-plate sampling switch, one per side of the CDAC

.subckt jorsa_bootstrap IN OUT SAMPLE VDD VSS SWITCH_WELL RELIEF

* Junction areas: 0.34 um of diffusion beyond an outer gate and 0.38 um
* between two fingers, perimeters around the whole strip. With an even
* finger count the drain takes the inner strips.

* sample_bar
* small: drives only xdischarge and the delay chain
xinvn sample_bar SAMPLE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvp sample_bar SAMPLE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bottom_on, sample_bar delayed on both edges
* The bottom plate is grounded only after the gate has fallen, so the input
* is not shorted to VSS while the switch still conducts. It is released only
* after the gate is above a threshold, because a floating bottom plate is
* dragged below VSS while the capacitor charges the gate.
* long first stage with a 38 fF load: 0.3 to 1 ns over the corners. The
* load also keeps the first stage's Miller kick off sample_late.
xlate1n sample_late sample_bar VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlate1p sample_late sample_bar VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlatecap sample_late VSS cap_cmim w=5u l=5u
* short second stage for a sharp edge on the 4 um xbottom
xlate2n bottom_on sample_late VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlate2p bottom_on sample_late VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sampling switch
* minimum length: longer lv devices have a lower VT and leak more
* 20 um is enough with the well on the input, and less width means less
* injected charge and less drain junction for the falling well to couple
* onto the held plate. OUT takes the five inner drain strips.
xswitch OUT gate IN SWITCH_WELL sg13_lv_nmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u

* well of the sampling switch
* The switch sits in an isolated p-well that follows the input in track, so
* the falling gate never stands more than the boost above its bulk. With the
* bulk at VSS the gate passes VIN + 0.4 V over a depleted channel, 1.65 V at
* a 1.25 V input. xwellhold takes the well to VSS only from bottom_on, after
* the gate has fallen, and before the input can move in hold. The well is a
* port, because its junctions to the ring and the substrate hang on it in
* jorsa_sampler, where Magic need not extract them.
xwelltrack IN gate SWITCH_WELL SWITCH_WELL sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwellhold SWITCH_WELL bottom_on VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* boot capacitor
* 1.7 pF: the wide xrelief adds its drain to the boosted gate, and the
* larger capacitor gives back the boost that costs. The bottom plate goes
* on boost_bottom, where its substrate capacitance costs no boost.
xboot boost_top boost_bottom cap_cmim w=34u l=34u

* hold: charge the capacitor
* Gated by the boosted gate, so it shuts as the gate rises. Its well is on
* boost_top, which keeps the junctions reverse biased above VDD. 2 um
* recharges the top plate within 4 ns of the hold edge.
* The n-wells of xcharge and xconnect load boost_top with their substrate
* capacitance, which this schematic does not see: keep them in one small well.
xcharge boost_top gate VDD boost_top sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 4 um holds the bottom plate near VSS while the gate charges at track start
xbottom boost_bottom bottom_on VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* hold: gate pull-down with stress relief
* Gate at VDD, so xdischarge never sees the boosted gate. Its p-well is
* isolated and tied to relief, which takes away the body effect and keeps
* the boosted gate off a junction to the substrate. The well sits inside
* an n-type ring at VDD in the layout, and its junctions are in
* jorsa_sampler, as for the switch's well.
* At the hold edge xconnect still ties the gate to the boot capacitor, so
* relief settles where xrelief carries the current of xdischarge, and
* xrelief then holds the difference between the boosted gate and relief.
* Thin oxide, although its gate tunnels in hold: an hv device's higher
* threshold lets relief fall further and takes its drain junction past the
* kit's 1.6 V. The tunnelling grows with the gate's area, so 40 um is the
* narrowest that keeps the peak inside its row at ss, -40 C and 1.32 V.
* The peak rises as xrelief narrows even at the same current per um,
* because a smaller device lets relief fall faster than the gate and adds
* less load to the boosted gate. 0.25 um long for its lower VT.
xrelief gate VDD RELIEF RELIEF sg13_lv_nmos w=40u l=0.25u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* 1 um sets how fast the gate falls, and with it the pedestal's spread over
* the input. On the 40 um xrelief, 0.8 um would lower the peak by 8 mV but
* widen the spread by a seventh.
xdischarge RELIEF sample_bar VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Holds relief at VDD in track, so xrelief is off then and the charge of
* relief's wide well comes from VDD, not from the boot capacitor.
xpreset RELIEF sample_bar VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* track: capacitor across gate and input
* Only 2 um. The gate still settles in 1 to 2 ns, and a wider device drags
* the capacitor, and with it the input, while the gate is pulled down at the
* hold edge.
xconnect gate pass_gate boost_top boost_top sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 4 um: the bottom plate settles to the input within 4.5 ns of the track
* edge, mostly set by the 200 ohm source
xinput boost_bottom gate IN VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* gate of xconnect
* During track pass_gate follows boost_bottom, which gives xconnect VDD of
* drive at every input. At VDD instead it would conduct only for inputs
* above its VT, and at VDD - VT, where xstart alone leaves it, its oxide
* would see VIN + VT. xstart pulls pass_gate down at the track edge,
* xfollow on the boosted gate carries it above VDD - VT, and xrelease
* returns it to VDD for hold. At ss_cold with IN at 1.2 V pass_gate sits
* 0.12 V above VDD, well short of turning on the drain junction of xrelease.
* 2 um: overrides xfollow at the hold edge
xrelease pass_gate SAMPLE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1 um: turns xconnect on within 0.1 ns of the track edge
xstart pass_gate SAMPLE boost_bottom VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* minimum: holds a static node, and must not delay xrelease at the hold edge
xfollow pass_gate gate boost_bottom VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends jorsa_bootstrap
