# Design failures

Each entry is a failure met while building Jorsa, with its cause and the fix that went in. Every figure here comes from the schematic, from the bench, or the shortened copy of a bench deck, that its entry names.

## Logic output cells wired input first

The first whole-converter run sat at code 0 with SAMPLE stuck near 0.6 V. The kit cells take their output as the first port (`X A VDD VSS`), and the top level had listed the input first, so every buffer drove its own d_cosim bridge. The instances in `ip/jorsa_adc.sp` now list the output first.

## Logic outputs wider than the d_cosim shim

The first plan of the logic had one output bit for every bottom plate (24) besides DOUT, DONE, SAMPLE and the comparator clock, 37 bits in all. The Verilator shim that ngspice's vlnggen builds tests output bits with `1 << i` on a plain int, so bits above 30 are read wrongly. The logic now sends one decision pair per step (`down_p`, `down_n`, 18 bits), and the drivers decode the split halves, which brings the vector to 31 bits.

## Operating point with floating top plates

With EN low at time zero both sampling switches are open, so the top plates have no DC path and the operating point failed through gmin and source stepping. A nodeset at the input common mode first let the staircase deck through, but the sine deck's operating point still failed (both steppings ended in NaN). The converter fixture now pins the top plates at the common mode with an initial condition, which holds them for the operating point only; EN rises at 20 ns and the first sample overwrites it. The sine deck's operating point then passed, on a 60 ns run of the same deck beside one with the nodeset, which failed.

## Comparator hysteresis above 1 mV

The first comparator drove its SR latch straight from the latch nodes. The SR latch's NAND gates load those nodes differently in each state, and the comparator bench showed a threshold that moved by more than 1 mV with the previous decision. Two inverters per side now stand between the latch nodes and the SR latch, so the latch nodes see the same load whatever the SR latch holds.

## Power-down current of 160 uA at ff_hot

The first power-down runs at ff_hot drew 66 uA at VDD 1.08 V and 160 uA at 1.32 V, all of it from VDD. Supplies split by block put 96 uA in the comparator and 64 uA in the kit cells. The operating point had settled the comparator's symmetric SR latch on its metastable point, with OUT and OUTB both at 0.63 V, so the latch and the cells behind it drew crowbar current for the whole run. In silicon noise tips the latch within nanoseconds, so the fixture now starts it in one state with an initial condition, and the current fell to 0.36 uA and 0.43 uA.

## Timestep too small in the middle of a comparator decision

To shorten the whole-converter runs the decks first used gear integration with a charge tolerance of 1 pC. The staircase at ss_cold then stopped at 2.144 us with "Timestep too small ... cause unrecorded", about 0.5 ns after the comparator clock rose, and the same deck stopped at 0.607 us once the comparator-output bridge had been given a hysteresis band. The waveforms written up to the 0.607 us stop show the comparator's latch nodes in mid-regeneration (0.41 V and 0.66 V) and nothing else moving. Raising the Newton iteration limit to 100 changed nothing; a shunt to ground on every node changed nothing; a charge tolerance of 0.3 pC passed the staircase but stopped the sine at tt at 3.819 us, in the same phase of the comparator clock. ngspice's default trapezoidal integration ran the short reproducer through, and ran the staircase at ss_cold to the same figures as the 0.3 pC run (0.407 LSB). The decks now use trapezoidal steps, with which the staircase at tt, ss_cold and ff_hot and the sine at tt ran through. The cause inside the simulator (the kit's MOS models report no failing device) was not found.

## Stress-relief device above the kit's 1.6 V

The bootstrap bench prints the drain-source voltage of the stress-relief device. It peaked at 1.70 V at tt, 1.72 V at ss_cold and 1.68 V at ff_hot for about 100 ps at the hold edge, against the 1.6 V that the kit's sg13_lv cards allow on every terminal pair (all figures here from `signoff sim signoff/jorsa.toml bootstrap --corner tt,ss_cold,ff_hot`, schematic). A thick-oxide relief device (sg13_hv_nmos, 16/0.45 um), tried first, took 2.04 V within its rating at the same Ron but widened the pedestal spread over the input range from 5.3 to 6.5 mV at tt, so it was not kept. Three further attempts followed.

1. A shorter delay to bottom_on on the hold edge only (the first stage's pull-down widened, so bottom_on rose 140 ps after SAMPLE fell at tt instead of 410 ps). The peak barely moved (1.699 V at tt), because it comes 70 ps after sample_bar rises, long before bottom_on. The pedestal spread grew (6.05 to 6.77 mV at ff_hot), so the change was reverted. The peak is set by xdischarge pulling the relief node down while the boot capacitor, through xconnect, still holds the gate up.
2. xrelief moved into an isolated p-well tied to its source (the kit's isolbox, with the n-type ring at VDD). This takes away its body effect and its drain junction to the substrate. The peak fell to 1.597, 1.643 and 1.541 V, still above 1.6 V at ss_cold.
3. As 2, with xdischarge halved to 1 um, so the relief node falls no faster than xrelief can follow. The peak is now 1.538, 1.598 and 1.483 V, within 1.6 V at every corner, with 2 mV of margin at ss_cold. Ron rose from 51.4 to 53.6 ohm at ss_cold (limit 60) and the pedestal spread from 5.3 to 7.2 mV at tt, 8.8 mV at ff_hot. This attempt is kept. The layout of an lv NMOS in an isolated well is not drawn or checked yet.

## Boosted gate against the bulk of xinput and xfollow

Once the bootstrap bench checked all six terminal pairs of every device, its largest terminal voltage was 2.20 to 2.37 V, set not only by the sampling switch (whose gate-to-bulk case was already waived) but also by xinput and xfollow, which take the same boosted gate over a bulk at VSS. Their channels are inverted whenever the gate is boosted, exactly as the switch's is, so the bench now waives gate to bulk for every NMOS on the boosted gate while its channel is on, and prints the waived figure apart (2.29 V at tt, 2.37 V at ff_hot). Every other terminal pair stays within 1.6 V: 1.55 V at tt, 1.60 V at ss_cold, 1.53 V at ff_hot.

## CDAC array: mirrored side and shield plane

The first drawing placed side N with `DCplxTrans(1, 0, True, ...)`, which mirrors about the x axis, so side N landed at negative y and the merged Metal4 shield under both sides became one plane wider than 30 um without slits (Slt.c.M4). Side N is now rotated by 180 degrees with the mirror, which mirrors it about the y axis. The shield, first written as one polygon with about a thousand holes, also gave a GDS record longer than 0x8000 bytes, so it is now written as rectangles. The via stacks of the substrate tie ring first sat outside the shield plane and gave 94 M4.c1 (Metal4 endcap over Via3) errors; the plane now covers the tie ring.

## Top-plate parasitic of the drawn array

A full Metal4 shield under the top plates gave 88 fF per side from the top plate to VSS in the extraction (`signoff sim signoff/cdac.toml weights --corner tt`, extracted). The shield is only needed where a top plate crosses a bottom-plate line, in the gaps between columns, so it was opened under the gaps between rows, which brought the figure to 70 fF. Stretching each unit's Metal5 bottom plate to 0.255 um from its neighbours, so that the top plate's fringe field ends on its own bottom plate, brought it to 42 fF. A TopMetal1 sheet in three bands was tried and gave 59 fF, so it was not kept.

## Wide-metal spacing script found no pairs

The first version of layout/kit_rules.py reported no pair of wide lines at all. A shielded `separation_check` of a layer against its own wide part hides the coincident edges, so the check now runs unshielded, and its tests include a drawn pair that must fail.

## Powerdown deck timed out at ss_cold

With the mapped logic on transistors, the powerdown bench ran through at tt and ff_hot in a few minutes but had not finished after 15 minutes at ss_cold, at either supply (`signoff sim signoff/jorsa.toml powerdown --corner tt,ss_cold,ff_hot`). A 40 ns cut of the ss_cold deck took 201 s against 25 s at tt for the same number of time points and Newton iterations (391 and 1257), and 153 s of it went to matrix factoring against 4 s at tt: at -40 C the leakage conductances are so small that the default sparse solver keeps pivoting. With `.options klu` the same cut took 16 s, with 0.6 s of factoring. The converter fixture now uses KLU; the cmdrop bench gave the same common-mode drop with either solver (72.766 against 72.768 mV at tt, extracted CDAC).

## Stock synthesis broke the side decode

The first run of the OpenROAD flow used its own synthesis (read_slang, then its ABC script). That netlist decoded down_n of bits 3 and 8 with an inverter on the mask and a plain NOR2, where the other seven bits got a NOR2B, so flow/check_decode.py rejected it. The inverter feeds other logic as well, so the mask's delay to those two bits is not the NOR2B's fixed one gate. The flow now places the netlist of flow/synth_logic.sh (SYNTH_NETLIST_FILES), which is the mapping that the gate-level test and the transistor deck already use, and run_flow.sh checks the decode again on the routed netlist, where only output buffers were added behind the AND2 and NOR2B cells.

## Model run too slow in Icarus, and its input grid drifted

The first model runs used Icarus: an 8192-point sine took 33 s with the input stepped every 0.5 ns, and 19 s with coarser steps outside tracking, too slow for the histogram. With those coarser steps the SNDR of the ideal model also fell from 60.9 to 57.6 dB, with spurs 84 bins either side of the signal: at 1 ps precision the tracking step of 12.5/8 ns rounds to 1.563 ns, so the input grid drifted against the clock and each hold edge saw the input of a slightly different instant. The testbench and model now use 10 fs precision (60.88 dB, ideal), and the model's records run in Verilator (0.25 s for 8192 points). The self-checking logic bench still runs the same model in Icarus.

## Model gain 0.5 % away from the transistors

The first characterisation stepped the array's bottom plates from ideal sources with the switches, the CDAC and the comparator on their own, and read each step after 15 ns. On the tt staircase of the previous record (`make corners`, extracted CDAC) the model's gain error was -1.51 % against the transistors' -2.01 %, and its codes differed by up to 3 LSB near the ends. Two things were missing. The top level's estimated wire load of 15 fF on each top plate (0.4 % of the total) was left out, and in the converter the comparator decides about 6.3 ns after a control moves, before the drivers and VREF have fully settled, so the real steps were 0.3 to 1.5 % short of the ideal ones, group by group. The weights are now measured in the converter's own top level and bench fixture, with the logic's outputs driven by the bench and each step read at the decision instant, and the switch run carries the same wire load. On the same staircase the model's gain error became -1.93 % and its codes differ by at most 1 LSB. Running the whole top level over every level of the switch run took 6 minutes, so the characterisation is split into a short weight run on the top level and the switch run on the blocks, which now take under 2 minutes together with the comparator benches at tt.

## Model weights depend on what else moves at ss_cold

To shorten the characterisation, the weight run once stepped the plain groups of both sides together instead of one side at a time. At tt nothing changed, but at ss_cold, where the drivers have not settled when the comparator decides, the plain groups' weights moved by up to 1.4 % and the model's SNDR near fs/10 fell from 58.8 to 56.4 dB (65536 points, `make model`). Run on the same ss_cold netlist, the shortened switch run alone (seven input levels instead of thirteen, 140 ns slots) left the SNDR at 58.8 dB. So each logic output again steps alone, as in a conversion, and only the switch run stays shortened.

## Nyquist bin counted twice in the SNDR

Both SNDR measures, the converter benches' and the model's, doubled every bin of the one-sided spectrum, the bin at half the sample rate among them, although rfft holds that bin once. Noise and spurs there were counted twice. A tone of 8 LSB that alternates sign on every sample showed it, once the test of the transistor SNDR compared against a least-squares sine fit of the same codes (tests/test_adc_measure.py). Both measures now halve that bin for a record of even length, and tests/test_analysis_nyquist.py holds the case.

## The wake rows could not see a stale sample

The wakeup bench kept the input the same before and after each power-down, and the parked plates bring the floating top plates back to the sampled input, so a first conversion that never tracked still read within 1 LSB. The bench now steps the input by 920 codes while EN is low, down during a 5 us power-down and up during a 1 us one, and judges the first code after each rise against the last code of the same EN-high stretch, which has settled at the new input.

## Stress-relief device at the input's absolute maximum

With the input driven to its absolute maximum of 1.25 V the relief device's drain-source peak reached 1.608 V at ss_cold, 0.32 ns after SAMPLE falls, where the datasheet asks for 1.55 V at most. At the hold edge xconnect still ties the gate to the boot capacitor, so the relief node settles where xrelief carries xdischarge's current, and xrelief then holds the boosted gate minus that level. Tying xdischarge to sample_late would only delay that balance, and a second relief device in series with its gate also at VDD cannot lift its source above VDD minus a threshold, so neither helps. The balance was moved instead. xrelief went from 8 to 60 um, which carries the current closer to threshold, and a 1 um PMOS (xpreset) now holds the relief node at VDD in track, so the wide device's source is charged from VDD rather than from the boot capacitor. The speed of the gate's fall sets the pedestal's spread over the input, and on the 60 um device xdischarge went from 1 to 1.5 um (at 0.6 um the spread doubles). The boot capacitor grew from 26 to 34 um a side to give back the boost that the wider drain takes from the gate. Peaks and Ron after the change are in the datasheet's bootstrap rows.

The kit's isolbox model, which the schematic used for the isolated well, had to go. The sign-off netlist reader has no isolbox device, so LVS stopped on the schematic, and Magic does not extract one either. The well is drawn, and xrelief's body is its tie, but the well's junctions are now in neither the schematic nor the extraction. Without them the relief node falls faster, which made the peak 35 mV higher on the schematic at ss_cold with 1.32 V (1.537 V against 1.502 V), so the figures err on the safe side. The junctions came back one level above the drawn switch ("Isolated wells without their junctions" below).

The extracted switch first gave 60.4 ohm at ss_cold with a 32 um boot capacitor, against 54.9 ohm on the schematic. The wiring adds 18 fF to the gate and 12 fF to boost_top, which cost 2 % of the boost. Putting the isolated well next to xcharge and xconnect shortened the gate's bus but changed little, and the 34 um capacitor brought the extracted Ron to 57.2 ohm.

## Sampling switch's gate over a grounded bulk

With its bulk at VSS, the sampling switch's falling gate passes VIN + 0.4 V at the hold edge, where the bench starts counting gate-to-bulk voltage because the channel is no longer inverted. At the 1.25 V absolute maximum that is 1.65 V, and the extracted switch read 1.56 to 1.61 V over the corners and crossings whatever the bootstrap's sizes. The switch now sits in an isolated p-well of its own. A 1 um NMOS on the boosted gate (xwelltrack) ties the well to IN in track, and another (xwellhold) pulls it to VSS from bottom_on, once the gate has fallen and before the input can move in hold. The highest terminal pair is now the relief device's drain-source voltage, 1.50 V at ss, -40 C and 1.32 V.

Without body effect the switch's Ron at ss_cold fell from 57 to 34 ohm, so the switch was narrowed from 30 to 20 um (52 ohm). A narrower switch injects less charge, and the falling well couples less onto the held plate through the drain junction. That coupling adds a pedestal that is close to linear in the input, so it mostly moves the gain. Over the lock's corners the pedestal's spread across the input was 7.7 to 9.7 mV before the change and is 8.6 to 10.2 mV after it. As with the relief well, the switch well's junctions were then in neither the schematic nor the extraction, which left out their load on the input and on xwellhold.

## Drawn switch: isolated well and top-plate tab

The first drawing of the switch broke five kit rules. The relief device's tie sat 0.5 um inside the ring, where the kit wants 1.24 um of buried layer around an isolated p-well's active (nmosi.b) and 0.39 um to the n-well (nmosi.c), so every active in the well now keeps 0.7 um inside the ring. The isolbox PCell leaves its ring without contacts by default, and one row of contacts on one side left the ring's active more than 6 um from a contact (LU.d); the ring now takes the PCell's own contact ring. Two Metal4 drops sat 0.3 um apart (M4.b), and the TopMetal1 tab of the boot capacitor enclosed its TopVia1 by 0.37 um instead of 0.42 um (TV1.d). All four were mended in the layout script, after which DRC and LVS passed.

## Clock tree on the raw CLK in power-down

The flow's clock-tree synthesis buffers the net on which the SDC defines the clock. With the clock defined on the CLK port, the routed logic had three buf_4 and a dummy load on the raw CLK ahead of the pin's AND gate, all toggling with EN low, while the powerdown bench ran Yosys's pre-placement netlist, which holds none of them. On the routed netlist the macro drew 13.4 uA at ff_hot and 1.32 V (`signoff sim signoff/jorsa.toml powerdown --corner ff_hot --at vdd=1.32`, CDAC extracted), against 1.78 uA on the pre-placement netlist. The gate is now a kit cell in the mapping (clock_gate), kept by a dont-touch, and the clock is defined on its output, so the tree starts behind it. run_flow.sh fails if CLK reaches any other cell, and the powerdown and power benches run the routed netlist that `make flow` writes, with each net's routed capacitance.

## Port and clock buffers leaking in power-down

With the tree behind the gate, the routed logic still drew 2.37 uA at ff_hot and 1.32 V, 0.5 uA more than the pre-placement netlist. The flow had added a buffer on each of the 31 output ports (buf_1, about 6 nA each at ff, 85 C and 1.32 V) and built the tree from twelve buf_4 (21 nA each with the tree idle low). Each output drives one kit cell beside it in the analog macro, so the ports are now left unbuffered, and the tree is built from buf_1. The logic's own current fell from 1.82 to 1.35 uA and the macro's from 2.37 to 1.89 uA at the same corner, and the slack at the slow corner rose from 0.52 to 0.61 ns.

## Model weights read 4.5 ns after a step returned

To shorten the characterisation, the weight run pulsed each logic output for 20 ns at a 25 ns pitch, so every reading before a step came 4.5 ns after the previous pulse had returned. The drivers and VREF were still settling then, and the readings before the steps wandered by up to 0.42 mV at ss_cold, which put 2.4 % between the 64a and 64b halves there. The model took those weights as the array's own: its DNL at tt seed 15 was 0.717 LSB. Every reading of a held plate now comes at least 40 ns after the last bottom-plate edge in both the weight run and the switch run, and a test of the probe schedules holds that gap to at least 30 ns. At tt seed 15 the readings before the steps now agree within 5 uV, the differential steps of the split halves within 0.03 %, and the DNL is 0.36 LSB (the model bench at tt seed 15, CDAC extracted).

## Pedestal read while the Ron test current decayed

The switch run read the pedestal 8 ns after the hold edge of the same slot in which a 100 uA test current had measured the on-resistance. With a healthy switch the plate had recovered, but with the boot capacitor at a tenth of its size the plate was still 256 mV above its input when it was read, and the planted fault was caught through that artefact. The pedestal now comes from a slot of its own without the test current, and the characterisation stops if a plate is more than 50 uV from its input just before the hold edge. That alone was not enough for the faulty switch. Its plate kept most of the lift from the Ron slot before, and was still 61 mV and 189 mV above inputs of 1.0 and 1.2 V after 200 ns of tracking, so the characterisation stopped and the model never ran. An ideal switch now brings the plate to its input at the start of each pedestal slot and opens 100 ns before the hold edge. The faulty switch then holds its plate within 40 uV, its pedestal reads -4.9 and -5.2 mV there, and its weak tracking reaches the model through the on-resistance of 2.7 and 3.1 kohm. With a 2 kohm resistor for each switch the pedestal reads 0 within 0.1 mV (tests/cases/synthetic_frontend.sp).

## Model offset from another draw of the comparator

The model took its comparator offset from the comparator's own offset bench. At a mismatch seed that deck draws a different comparator from the one in the converter, so at 14 of 20 seeds the model's offset was more than 1 LSB from the transistors' staircase. The offset is now the differential input at which the first decision of a conversion turns in the converter's own top level at the same seed, less the difference of the model's pedestals there, and `make mc` records the model's staircase beside the transistors' on every seed.

## Relief device's gate leakage in power-down

On the final netlist the power-down current at ff_hot and 1.32 V is 2.020 uA, against the 2 uA limit. The runs that gave 1.892 uA used the routed logic with the earlier bootstrap. VDD now draws 0.231 uA, where it drew 0.102 uA before, and the whole increase comes from the widened stress-relief device. In hold its gate sits at VDD and its channel at VSS, through xdischarge, so gate tunnelling runs across 60 x 0.25 um of thin oxide on each side. A DC operating point of one bootstrap in hold (ff, 85 C, 1.32 V, input at 0.6 V) draws 92 nA from VDD with xrelief at 60/0.25 um, 32 nA at the earlier 8/0.25 um and 167 nA at 60/0.5 um, so the leak scales with the gate area. A longer xpreset changes it by only 4 nA. The repair must keep the relief device's stress margin and shrink its gate area or the voltage across that gate in power-down. The candidates are a thick-oxide relief device and a shorter channel, and each must be rerun through the bootstrap's stress rows at the corners and crossings.

A first repair shortened xrelief to 60/0.13 um. It halved the leak, to 44 nA a side in the same operating point, but the stronger short channel let the relief node settle higher, and the relief device's drain-source peak rose to 1.565 V at ss_cold and 1.580 V at ss, -40 C and 1.32 V, over the 1.55 V row (`signoff sim signoff/jorsa.toml bootstrap --corner tt,ss_cold,ff_hot` and the crossings' ss_cold_high, extracted). That change was not kept.

A second repair made xrelief a thick-oxide device, sg13_hv_nmos 60/0.45 um in the same isolated p-well. Thick oxide does not tunnel, and the same operating point fell from 92 to 22.5 nA a side. Power-down at ff_hot then read 1.552 uA at 1.08 V and 1.882 uA at 1.32 V, of which VDD drew 0.093 uA, DVDD 1.614 uA and VREF 0.175 uA (`signoff sim signoff/jorsa.toml powerdown --corner ff_hot --at vdd=1.08,1.32`, extracted CDAC and switch, routed logic on transistors). The drawn device passed DRC and LVS (`signoff run signoff/bootstrap.toml`). With it the CM drop read 72.7 mV at tt and the converter woke at ff_hot in 205.8 ns with its first code 0 LSB off (cmdrop and wakeup benches, extracted CDAC and switch).

The stress did not hold. The kit's hv model cards allow 3.0 V from the gate to any terminal and from drain to source, but only 1.6 V across either junction, as for sg13_lv. The relief device's bulk is its source, so its drain junction takes the whole drain-source voltage. No size can keep that within 1.55 V, because relief settles about a threshold below VDD and the hv threshold (0.63 to 0.77 V in the HV-NMOS table of the process specification, more when cold) is about twice what the limit leaves. At ss_cold the boosted gate stands near 2.25 V at the 1.25 V input maximum, so relief would have to stay above 0.7 V. At 240 um the peak at ss, -40 C and 1.32 V came down only to 1.64 V (schematic), and the boost fell by 8 %. The thin-oxide devices, Ron and the gate's fall held, as the table shows for the 60 um device (`signoff sim signoff/jorsa.toml bootstrap` and the crossings' ss_cold_high, extracted). The fall is the time from SAMPLE at half VDD to the gate at half VDD with a 0 V input, and to the gate at 1.6 V with a 1.2 V input.

| Corner | Drain-source peak, thin / thick (V) | Ron (ohm) | Pedestal spread (mV) | Gate fall at 0 V and 1.2 V (ns) |
|---|---|---|---|---|
| tt | 1.402 / 1.804 | 40.0 / 37.9 | 9.28 / 10.96 | 0.26, 0.24 / 0.27, 0.32 |
| ss_cold | 1.485 / 1.866 | 52.4 / 48.2 | 8.62 / 10.39 | 0.38, 0.38 / 0.44, 0.51 |
| ff_hot | 1.299 / 1.738 | 38.8 / 36.9 | 10.16 / 11.73 | 0.22, 0.18 / 0.20, 0.24 |
| ss_cold_high | 1.501 / 1.898 | 32.1 / 30.5 | 9.19 / 10.58 | 0.25, 0.25 / 0.26, 0.30 |

The change was not kept. The process specification rates the HV-NMOS for 3.3 V from gate to source at lengths of 0.6 um and more, with a drain breakdown above 5.3 V and 12 V across its n+ to p-well junction, far above the 1.6 V junction limit of the hv cards. The rows keep the cards' value until the kit's own figures agree. The thick-oxide trial in "Stress-relief device above the kit's 1.6 V" above was judged on the 3.0 V drain-source limit alone, and its 2.04 V was over the same 1.6 V junction limit.

A third repair narrowed the thin-oxide device and its pull-down together. The idea was that relief settles where xrelief carries xdischarge's current, so the same current per um of xrelief should give the same drain-source peak at a smaller gate. It does not. On the schematic at ss, -40 C and 1.32 V the peak rose from 1.535 V at 60 um with a 1.5 um xdischarge to 1.579, 1.597 and 1.616 V at 36, 30 and 24 um with xdischarge at 0.9, 0.75 and 0.6 um. The narrower device lets relief fall faster than the gate and loads the boosted gate less, which raises the boost by up to 43 mV. Narrowing xdischarge further helps little (1.585 V at 30 um with 0.5 um) and slows the gate, which widens the pedestal's spread. A 5 x 5 um MIM from relief to VSS took the 30 um device down to 1.580 V, but it slowed the gate further as well. Of the sizes run, 40/0.25 um with a 1 um xdischarge is the narrowest that meets the row on the extracted switch, and it is kept. At 44 and 48 um (xdischarge 1.1 and 1.2 um) the pedestal's spread would grow less, by 1.0 and 0.7 mV instead of 1.4 mV on the schematic at ss, -40 C and 1.32 V, but each side would leak 5 and 10 nA more in hold, which leaves too little of the power-down margin. The same operating point in hold reads 68 nA a side against 92 nA, so the macro should draw about 48 nA less in power-down.

| Corner | Drain-source peak, 60 / 40 um (V) | Ron (ohm) | Pedestal spread (mV) | Gate fall at 0 V and 1.2 V (ns) |
|---|---|---|---|---|
| tt | 1.402 / 1.445 | 40.0 / 38.4 | 9.28 / 10.98 | 0.26, 0.24 / 0.31, 0.32 |
| ss_cold | 1.485 / 1.525 | 52.4 / 49.3 | 8.62 / 9.97 | 0.38, 0.38 / 0.45, 0.51 |
| ff_hot | 1.299 / 1.354 | 38.8 / 37.5 | 10.16 / 12.50 | 0.22, 0.18 / 0.25, 0.24 |
| ss_cold_high | 1.501 / 1.542 | 32.1 / 30.9 | 9.19 / 10.69 | 0.25, 0.25 / 0.29, 0.33 |

The 60 um figures are those of the table above, and the 40 um figures come from `signoff sim signoff/jorsa.toml bootstrap --corner tt,ss_cold,ff_hot` and the crossings' bootstrap run, extracted. Every other crossing corner stays below 1.51 V, and the largest Ron is 55.5 ohm at ss, 85 C and 1.08 V. Over 20 mismatch seeds at ss, -40 C and 1.32 V the peak reads 1.538 to 1.545 V (`signoff sim crossings/jorsa_crossings.toml bootstrap --corner ss_cold_high --samples 20`, extracted).

With the 40 um device the power-down current at ff_hot reads 1.580 uA at 1.08 V and 1.974 uA at 1.32 V, which meets the 2 uA row. At 1.32 V VDD draws 0.185 uA (0.231 uA with the 60 um device), DVDD 1.614 uA and VREF 0.175 uA, and the routed logic alone 1.345 uA (`signoff sim signoff/jorsa.toml powerdown --corner ff_hot --at vdd=1.08,1.32 -j 2`, extracted CDAC and switch, routed logic on transistors). The drawn device passes DRC and LVS (`signoff run signoff/bootstrap.toml`), where the drawn switch's Ron reads 49.3 ohm at ss_cold. The CM drop reads 72.7 mV at tt (`signoff sim signoff/jorsa.toml cmdrop --corner tt`, extracted CDAC and switch), as with the 60 um device.

The slower fall of the gate costs linearity. On the model bench (`signoff sim signoff/jorsa.toml model --corner tt` and `--corner ff_hot`, extracted CDAC and switch) the SFDR near Nyquist fell from 70.5 to 67.2 dB at tt and from 67.3 to 64.5 dB at ff_hot, under that stretch row's 66 dB, and the SNDR near fs/10 from 59.8 to 59.3 dB at tt and from 59.3 to 58.7 dB at ff_hot, with the model's pedestal spread at 10.4 and 11.5 mV. The binding rows still hold, so the 40 um device is kept, and the SFDR item at ff_hot is open again.

## Sign-off run longer than CI allows

CI stopped at its two-hour limit while the converter's sign-off run was still going. By then the run had spent about 9.5 core-hours on 23 characterisations for the model rows (three corners and 20 seeds at tt, about 25 minutes each with eight runs at once), and each corner's staircase was characterising its netlist a second time for the model agreement row. Every transient of the characterisation printed on a 50 ps grid, and ngspice caps the time step at the print step unless a maximum is given, so the long quiet stretches between edges were walked in 50 ps steps. The runs now print on the same grid and step at most 0.5 ns, as the converter benches do. A characterisation is also kept in build/characterisation under a hash of all that it reads (its own sources, the corner's header and the cells it reaches), so the staircase's model at a corner takes the model bench's parameters there instead of simulating them again.

At tt seed 1 the model bench took 8.1 minutes, and every fitted figure, the SNDR to 0.01 dB and the DNL and INL to 0.001 LSB came out as in CI's run (`signoff sim signoff/jorsa.toml model --corner tt`, extracted CDAC and switch). Run for run, the weight run's group steps at tt moved by at most 0.4 uV, the switch run's pedestals by at most 45 uV, and the first decisions of the offset runs at tt seeds 1 and 2 and at ss_cold did not change. The staircase's post script at tt, run again on CI's waveforms, reused the model bench's characterisation in 2 s and gave the same model codes. The offset's coarse run now spans 16 mV either side of zero in 8 trials, where it spanned 32 mV in 16, and the wide run follows only if the coarse one does not bracket the threshold. At tt seeds 1, 2, 8, 10 and 19 and at ss_cold, whose thresholds in CI's run lay between -11.5 and 9.25 mV, the narrow run decided every level as the wide one had and gave the same bracket.

## Staircase at ss_cold outran its time-out in CI

In CI's run of commit 232b0cc the staircase at ss_cold had not finished after its 40 minutes, so the staircase and model agreement rows gave no value there and the sign-off failed. On this machine the same run had taken 39 minutes under CI's load. The whole-converter decks with the logic in d_cosim step far more finely than their waveforms need. ngspice cuts trtol, the factor on its truncation-error estimate, from 7 to 1 in any deck that holds an XSPICE 'A' device, and abstol at 1 pA holds every device's current to a picoampere; abstol at 100 pA alone cut the Newton iterations of the run below by 28 %. The first 0.62 us of the staircase at ss_cold took 218 s, 50360 iterations and 9323 steps (ngspice's rusage, one thread, six such runs at once on the eight cores).

The d_cosim decks (staircase, sine, CM drop, wake) now set trtol to 2 through ngspice's xtrtol and abstol to 100 pA, in benches/waves.inc. The same 0.62 us took 100 s, 29407 iterations and 7432 steps, with four such runs at once. These runs were CI's own decks of 95d42e1 with only the two settings changed, each run by ngspice alone on one thread; the figures they are compared with are CI's. Every one of the staircase's 32 codes at tt, ss_cold and ff_hot and of the sine's 32 codes at tt came out as in CI's run, the sine at the same 62.71 dB; DONE moved by at most 9 ps and the top plates before each DONE by at most 24 uV. The CM drop moved by at most 4 uV at every corner, and the wake bench gave the same first-code times within 14 ps, the same first-code errors (0, 0 and 1 LSB) and the lowest top plate within 0.2 mV. Each whole staircase took about 20 minutes with eight such runs at once, where CI's took 29, 39 and 27 minutes at tt, ss_cold and ff_hot.

Looser settings were tried and not kept:

| Settings | Result |
|---|---|
| abstol 100 pA, trtol 1 | same staircase codes at tt and ss_cold; the first 0.62 us took 168 s |
| abstol 100 pA, trtol 3 | same staircase codes at every corner, same CM drop and wake figures, but the sine at tt stopped on "timestep too small" at 2.382 us, at the internal gate node of the thick-oxide decoupling device on VDD |
| abstol 100 pA, trtol 3, xmu 0.4 | the sine ran through, but one of its 32 codes moved by 1 (62.05 against 62.71 dB) |
| abstol 100 pA, trtol 7 | "timestep too small" at the same node in the staircase at tt (1.607 us) and ss_cold |
| abstol 100 pA, charge tolerance 0.1 pC | "timestep too small" in the staircase at ss_cold, and one code changed at tt |
| abstol 100 pA, charge tolerance 1 pC | "timestep too small" in the staircase at ss_cold, and ten of its codes changed at tt |
| gear integration, abstol 1 pA | 27 % more iterations than trapezoidal over the same 0.62 us |

The power and power-down benches hold no 'A' device, so ngspice keeps its trtol of 7 there, and they keep abstol at 1 pA: the power-down row reads currents of a few nanoamperes at ss_cold. The power bench at tt with abstol at 100 pA gave the same powers within 0.02 % but took 28.6 minutes with seven other runs at once, against 32 in CI's run, so it was left as it was.

The model's first-decision runs, which take the comparator's offset from the converter's own netlist, were also tried at ngspice's default reltol of 1e-3 in place of 1e-4. CI's 47 offset runs of 95d42e1 (coarse, fine and one wide run over the three corners and the 20 tt seeds) ran again with only that setting changed, in about 40 % less time. In 45 of them every level was decided alike, but in the fine runs of tt seeds 16 and 18 one decision next to the threshold turned, which moves that seed's offset by one fine step of 0.29 mV. That is as large as the step the fine run resolves, so the offset runs stay at 1e-4.

## CI's wall time against its 40 minutes

`.ci/run` is meant to finish within 40 minutes on 8 cores. Three attempts are recorded above. The first cut the characterisation's steps and reused its parameters in the staircase ("Sign-off run longer than CI allows"); `.ci/run` on a clean clone of 95d42e1 then took 5428 s. The second stepped the d_cosim decks at trtol 2 and abstol 100 pA ("Staircase at ss_cold outran its time-out in CI"); on a clean clone of 947b9c9 it took 5237 s, of which signoff/jorsa.toml took 5021 s: 3502 s of benches, where the staircases now took 19 to 21 minutes against 27 to 39, and 1519 s of planted faults. The third ran the offset's first decisions at reltol 1e-3, and was not kept because it moved two seeds' offsets by a fine step.

The rest is the work that the locked rows ask for. signoff starts the benches in the order of the rows, eight at a time. The model rows come first and need 23 characterisations, one for each corner and tt seed, since each seed's model takes its weights and offset from that seed's netlist; at 7 to 10 minutes each on one core they fill the eight cores for about 23 minutes. The power bench, one run of the routed logic on transistors that takes about 32 minutes, can only start after them, so the benches end no earlier than about 55 minutes in. The planted faults run after the benches, and the boot-capacitor fault's three characterisations of the faulty switch take another 15 to 25 minutes. Forty minutes would need fewer characterisations or a shorter power window than the rows and the specification's power figure ask for, so the item stays open with its best figure.

## DVDD rang at every logic edge, and a decoupling gate node stopped the staircase at a seed

DVDD had no decoupling on chip, because the logic gets no thin-oxide decap cells. In the converter decks the logic runs in d_cosim and draws nothing, so only the kit cells between the logic and the analog blocks hang on DVDD behind the bench's 1 ohm and 1 nH. Every edge of SAMPLE, CMPCLK or a decision rang DVDD near 16 GHz by 15 to 25 mV (a 0.15 us cut of the CM drop deck at tt, v(DVDD) read every point). With the routed logic on transistors on DVDD (a 0.35 us cut of the power deck at tt), DVDD swung from 1.154 to 1.281 V. The ringing also set the converter decks' steps: with the inductor's 1 nH shrunk to 1 pH in DVDD's feed alone, a 0.3 us cut of the same deck took 8277 Newton iterations against 11669, while shrinking VREF's or VDD's did little (11687 and 10720). DVDD now carries about 23 pF of thick-oxide MOS with cap_cmim above it, as VDD does (xdecdvdd1, xdecdvdd2, xmimdvdd1, xmimdvdd2 in ip/jorsa_adc.sp). The same cut of the power deck then held DVDD between 1.178 and 1.217 V, and the cut of the CM drop deck took 8385 iterations.

The staircase at ss_cold and fixed seed 2 had stopped at 3.170 us with "Timestep too small" at the internal gate node of the VDD decoupling device (then xdvdd2, now xdecvdd2). That node sits behind the PSP model's gate resistance of well under an ohm, on about 8 pF of gate, so it is very stiff for trapezoidal steps. The same deck with DVDD decoupled ran through 3.3 us (153251 iterations to 3.17 us before, 119396 to 3.3 us after, ngspice's rusage). Whether every seed now finishes is shown by the staircase over 20 seeds at ss_cold (make mc), not by this one run.

## Isolated wells without their junctions

The isolated p-wells of the sampling switch and of the relief device had no junctions in any simulated netlist. The open row blamed the sign-off netlist reader, but the reader knows the kit's isolbox, which sits in the diode library that every header loads. What the tool cannot do is extract an isolbox with Magic, so it refuses a drawn cell whose schematic holds one. jorsa_bootstrap now brings both wells out as ports (SWITCH_WELL and RELIEF, labelled on their Metal3 buses), and the new wrapper jorsa_sampler hangs an isolbox on each, ring at VDD and substrate at VSS. Its l and w are those of the isolbox PCells that the layout script draws and prints, 13.3 x 8.5 um for the switch's well and 11 x 11.5 um for the relief device's. The top level, the bootstrap bench and the model's switch run all use the wrapper, and the drawn switch still passes DRC and LVS (`signoff run signoff/bootstrap.toml`).

The junctions slow the relief node, so the relief peak falls by 19 to 50 mV. They also load the switch's well, which follows the input in track and falls with xwellhold at the hold edge, and the pedestal's spread over the input grows by 1.2 to 1.5 mV. The table gives the bootstrap bench as it stood then, one switch on a buf_2, before and after (`signoff sim signoff/jorsa.toml bootstrap --corner tt,ss_cold,ff_hot -j 2` and the crossings' ss_cold_high, extracted).

| Corner | Relief peak (V) | Largest terminal pair (V) | Ron (ohm) | Pedestal spread (mV) |
|---|---|---|---|---|
| tt | 1.445 / 1.410 | 1.445 / 1.410 | 38.4 / 39.6 | 10.98 / 12.29 |
| ss_cold | 1.525 / 1.506 | 1.525 / 1.506 | 49.3 / 51.2 | 9.97 / 11.20 |
| ff_hot | 1.354 / 1.304 | 1.431 / 1.420 | 37.5 / 38.5 | 12.50 / 14.03 |
| ss_cold_high | 1.542 / 1.520 | 1.542 / 1.520 | 30.9 / 31.7 | 10.69 / 11.86 |

The model takes the larger pedestal spread and loses about 1 dB of SFDR (`signoff sim signoff/jorsa.toml model --corner tt,ss_cold,ff_hot --samples 0`, extracted CDAC and switch, 8192 points).

| Corner | Pedestal spread in the model (mV) | SNDR near fs/10 (dB) | SFDR near fs/10 (dB) | SNDR near Nyquist (dB) | SFDR near Nyquist (dB) |
|---|---|---|---|---|---|
| tt | 10.41 / 11.63 | 59.35 / 59.32 | 67.50 / 66.66 | 59.33 / 59.35 | 67.18 / 66.78 |
| ss_cold | 8.74 / 9.86 | 59.45 / 59.16 | 66.19 / 65.43 | 59.51 / 59.25 | 66.40 / 65.67 |
| ff_hot | 11.54 / 13.12 | 58.71 / 58.43 | 65.70 / 64.70 | 58.56 / 57.97 | 64.53 / 63.17 |

The binding rows still hold. The stretch row's SFDR near Nyquist, already missed at ff_hot, is now missed at ss_cold as well. The wells' junctions leak too little to show in power-down: at ff_hot and 1.32 V the macro draws 1.974 uA, VDD 0.185 uA of it, as before (`signoff sim signoff/jorsa.toml powerdown --corner ff_hot --at vdd=1.32`, extracted CDAC and switch, routed logic on transistors).

## Stress judged on another drive than the converter's

The bootstrap bench drove one switch from a buf_2 on VDD, while in the converter one buf_4 on DVDD drives both switches and 10 fF of wire. Read in the converter itself, with both inputs at their absolute maximum, the relief peak at ss, -40 C and 1.32 V was 1.552 V on the P side and 1.550 V on the N side, over the 1.55 V rows, where the bench read 1.542 V. The bench now drives two switches as the converter does. SAMPLE comes from a buf_4 on DVDD at the corner's dvdd with 10 fF of wire, and the N input is 1.2 V less the P input, so each side tracks 1.25 V while the other tracks -0.05 V, and then the other way round. Each side's relief peak is printed, and the rows take the larger. The bench steps at most 0.5 ns, as the converter benches do, and takes 25 to 28 s of one core a corner against 39 to 40 s for the old single switch (ngspice alone on the runs' decks, on a shared machine).

The converter's figures come from benches/converter_stress.sp, four conversions of the whole converter with the logic in d_cosim and the CDAC and switch extracted, run by hand (`signoff sim crossings/jorsa_crossings.toml converter_stress --corner ss_cold,ss_cold_high`). The same deck with Gear steps of at most 50 ps and reltol 1e-4 read 1.551 and 1.549 V at the crossing without the wells, so the trapezoidal steps are not the cause. The bench figures below come from `signoff sim crossings/jorsa_crossings.toml bootstrap --corner ss_cold,ss_cold_high`, extracted, and each pair gives the P and N sides.

| Relief peak (V) | ss_cold | ss, -40 C, 1.32 V |
|---|---|---|
| Old bench, without the wells | 1.525 | 1.542 |
| New bench, without the wells | 1.523 / 1.523 | 1.549 / 1.549 |
| Converter, without the wells | 1.520 / 1.526 | 1.552 / 1.550 |
| Old bench, with the wells | 1.506 | 1.520 |
| New bench, with the wells | 1.506 / 1.506 | 1.518 / 1.518 |
| Converter, with the wells | 1.502 / 1.498 | 1.524 / 1.520 |

With the wells the converter holds the 1.55 V rows at both corners, with 26 mV to spare at the crossing. The bench still reads up to 6 mV below the converter there and 4 to 8 mV above it at ss_cold. A SAMPLE edge of 50 ps in place of 100 ps moved the bench's peak by 0.7 mV, and 23 pF on its VDD, as the top level's decoupling, by 0.1 mV, so neither accounts for the gap.

The bench's VDD has no decoupling, and with two switches on its 1 ohm and 1 nH the supply rings at the hold edge. The largest gate voltage rose from 1.412 to 1.431 V at ff_hot, across xlate2p, and reads 1.403 V with 23 pF on VDD. That errs on the safe side, so the bench keeps the bare supply.

## Boot-capacitor fault no longer reached the model

The planted fault that draws the boot capacitor at a tenth of its size was caught by the model's sndr_fs10 at ss_cold. With the wells' junctions the characterisation stops on the faulty switch there, because its plate is still 140 uV from the 1.2 V input before the hold edge, against the 50 uV that the switch run accepts (`signoff sim signoff/jorsa.toml model --corner ss_cold --samples 0` on the patched copy). A run that stops is an error and catches nothing, so the fault now names bootstrap_ron, which it fails at every corner: 659, 3385 and 197 ohm at tt, ss_cold and ff_hot against 60 ohm (`signoff sim signoff/jorsa.toml bootstrap` on the patched copy, extracted). That bench takes about half a minute a corner, where the model took three characterisations of 8 to 17 minutes.

## Power-down run longer than its currents need

The powerdown deck simulated 1.2 us and averaged the supply currents from 0.4 to 1.2 us, about 14 minutes a run at ff_hot in CI and 63 core-minutes over the row's six cases. To see how long the currents take to settle, a copy of the deck that also wrote the currents out was run at every corner and both supplies (`signoff sim` on that copy, `--corner ff_hot,tt,ss_cold --at vdd=1.08,1.32 -j 2`), and each current was averaged over single CLK periods. At ff_hot every current is within 0.03 % of its 0.4 to 1.2 us figure from the fifth period on. At tt DVDD falls slowly, from 1 % high at 100 ns to 0.3 % at 250 ns. At ss_cold DVDD is still falling at 1.2 us. A 300 ns run at ss_cold that saved every node showed why. The internal node of the clock gate (xclock_gate, an and2_1 with CLK on one input and EN low on the other) starts at 0.08 V from the operating point and is pumped up a little at every CLK high, to 0.36 V at 300 ns, and the DVDD current that charges it decays roughly as 1/t. The long run's own halves (0.4 to 0.8 us against 0.8 to 1.2 us) differ by 1.5 % in DVDD at ss_cold, and by 0.6 and 3.8 % in VREF, whose 0.13 nA there is only a few picoamperes above the numerical noise that the 46 pF of decoupling turns into current.

The deck now runs 400 ns and averages the 16 CLK periods from 200 to 400 ns. The time step is capped at the 1 ns tstep in both runs, so the shorter run takes exactly the long run's time points (the 300 ns run above matched it point for point), and each new figure is the long run's own waveform over the shorter window. Every figure at tt and ff_hot moved by less than 0.25 %. At ss_cold DVDD reads 3.7 % (61 pA) high, on the safe side, because the clock gate's node is charging in both windows and the earlier one sees more of it.

| Corner | VDD (V) | VDD (nA) | DVDD (nA) | VREF (nA) | Total (nA) |
|---|---|---|---|---|---|
| tt | 1.08 | 6.809 / 6.809 | 29.84 / 29.91 (+0.22 %) | 2.722 / 2.718 (-0.12 %) | 39.37 / 39.43 (+0.16 %) |
| tt | 1.32 | 21.23 / 21.23 | 29.09 / 29.15 (+0.20 %) | 2.719 / 2.716 (-0.09 %) | 53.04 / 53.09 (+0.10 %) |
| ss_cold | 1.08 | 0.9624 / 0.9624 | 1.649 / 1.710 (+3.71 %) | 0.1270 / 0.1258 (-0.98 %) | 2.738 / 2.798 (+2.19 %) |
| ss_cold | 1.32 | 3.295 / 3.295 | 1.649 / 1.711 (+3.77 %) | 0.1257 / 0.1243 (-1.08 %) | 5.070 / 5.130 (+1.20 %) |
| ff_hot | 1.08 | 98.15 / 98.15 | 2123 / 2123 | 175.0 / 175.0 (-0.01 %) | 2396 / 2396 |
| ff_hot | 1.32 | 184.7 / 184.7 | 1614 / 1614 | 175.0 / 175.0 | 1974 / 1974 |

Each cell gives the 1.2 us run and then the 400 ns run (`signoff sim signoff/jorsa.toml powerdown --corner ff_hot,tt,ss_cold --at vdd=1.08,1.32`, extracted CDAC and switch, routed logic on transistors). A change is shown where it reaches 0.01 %.

The CPU times below come from ngspice on one thread with the sign-off runs' own decks. At ff_hot and 1.32 V the 1.2 us run took 390 s alone and 417 s with the 1.08 V run beside it (which took 437 s). The 400 ns run takes 129 s alone and 139 s beside its 1.08 V partner (143 s). The row's six cases should therefore cost about a third of the 63 core-minutes they took in CI.

Two traps of ngspice's meas came up on the way. A window that ends after the run is clipped to the run, and one that starts after it reads 0, both without an error, while a failed meas leaves an existing vector as it was. The deck now checks that the transient reached 400 ns, starts each average at 1 A, and stops with an error if any is still there.

## Offset search finer than its row needs

The comparator offset bench bisected with 18 fresh transients of 36 ns and three evaluations each, down to 1.5 uV against a 20 mV row, and CI runs it 60 times (18 core-minutes). It now halves a 102.4 mV bracket 10 times, to 0.1 mV, with one evaluation per transient that is read 1.55 ns after CLK falls, while the SR latch holds it. A bracket end is tried only when the search has run into it. Every trial still starts from its own operating point, so no decision remembers the last one. Over the 20 seeds at tt and at ss_cold every offset lies within 0.051 mV of the old bench's figure, inside the new resolution (`signoff sim signoff/jorsa.toml comparator_offset --corner tt,ss_cold --samples 20`, schematic, against the same command on the old deck). In the finer runs of "Comparator offset moves with the common mode" below, the first evaluation after the operating point turns within 9 uV of where the old bench's third one did. A run at tt seed 1 took 30.7 s of CPU alone and 31.5 s beside seed 2 (26.8 s), and now takes 9.1 s alone and 9.1 s beside seed 2 (6.5 s).

## Comparator output cell at ff_hot with VDD at 1.08 V

Since the corners' dvdd was set apart from vdd, the power-down row at ff_hot with VDD at 1.08 V runs the logic at 1.32 V and reads 2.396 uA, over the 2 uA limit, where it reads 1.974 uA with VDD at 1.32 V. All of the difference is in DVDD (509 nA). xbcmpb, the kit buf_1 on DVDD behind CMPOUTB, takes an input that is high at VDD, 0.24 V below its own supply, and its input PMOS is then partly on. On its own at ff and 85 C on 1.32 V, one sg13g2_buf_1 draws 514 nA with its input at 1.08 V, against 5.9 nA at 0 V and 5.1 nA at 1.32 V (operating point, schematic). The comparator's outputs now reach DVDD through a level shifter of their own (ip/jorsa_comparator_shifter.sp): the two outputs pull down either side of a cross-coupled PMOS pair on DVDD, with no input inverter, so both outputs keep the same load. On its own it switches within 0.19 ns at ss, -40 C with VDD at 1.08 V and DVDD at 1.32 V, and with its two buffers it draws 15 nA at ff, 85 C (transient, schematic). The power-down row at ff_hot then reads 1.891 uA with VDD at 1.08 V and 1.978 uA at 1.32 V (`signoff sim signoff/jorsa.toml powerdown --corner ff_hot --at vdd=1.08,1.32`, CDAC and switch extracted, routed logic on transistors), and the comparator's noise and decision time are unchanged (0.267, 0.170 and 0.371 mV rms, and 1.10 ns at ss_cold, with the shifter as its next stage).

## Comparator offset moves with the common mode

The model takes each seed's comparator offset at the first decision's common mode, about 0.595 V on the top plates, while the plain groups decide as low as about 0.52 V (0.51 V with injection and kickback). The offset bench's fixture was run at four common modes in one ngspice session per seed, so that all four share one mismatch draw, with the bench's single evaluation per trial and 14 halvings to 6.25 uV. Its figures at 0.56 V agree with the offset bench's own to within 9 uV.

| Corner | Seed | Offset at 0.595 V (mV) | At 0.56 V | At 0.52 V | At 0.51 V | Shift, 0.595 to 0.51 V (mV) | Shift (LSB) |
|---|---|---|---|---|---|---|---|
| tt | 1 | -3.709 | -3.922 | -4.141 | -4.191 | -0.481 | -0.21 |
| tt | 2 | 7.503 | 6.891 | 6.272 | 6.128 | -1.375 | -0.59 |
| tt | 3 | -1.809 | -1.497 | -1.191 | -1.122 | +0.688 | +0.29 |
| tt | 4 | -1.966 | -1.853 | -1.741 | -1.709 | +0.256 | +0.11 |
| tt | 5 | -6.241 | -6.078 | -5.903 | -5.859 | +0.381 | +0.16 |
| ss_cold | 1 | -4.141 | -4.341 | -4.541 | -4.584 | -0.444 | -0.19 |
| ss_cold | 2 | 6.947 | 6.216 | 5.522 | 5.372 | -1.575 | -0.67 |
| ss_cold | 3 | -1.541 | -1.184 | -0.866 | -0.797 | +0.744 | +0.32 |
| ss_cold | 4 | -2.159 | -1.978 | -1.803 | -1.759 | +0.400 | +0.17 |
| ss_cold | 5 | -5.497 | -5.347 | -5.184 | -5.147 | +0.350 | +0.15 |

The offset is the differential input (INP minus INN) at which the decision turns. Seeds 2 and 3 move by more than 0.25 LSB (0.59 mV) at both corners, by up to 1.58 mV (0.67 LSB). The shifts share no common part and do not scale with the offset, so each seed has its own slope, from -8.8 to +18.5 mV/V here. A straight line through the 0.595 V and 0.51 V points meets the two middle points within 0.09 mV. The model therefore needs a common-mode coefficient for each seed, for example from the first decision's threshold found at two common modes in the converter's own netlist, applied at each decision's common mode. The model is not changed here.
## Characterisation's converter runs at the typical supplies

The characterisation's whole-converter decks included the corner's header first and then `benches/converter.inc`, whose own `.param vdd=1.2 vref=1.2 dvdd=1.2` came later. ngspice keeps the last definition of a parameter, so at ss_cold and ff_hot the weight run and the first-decision runs drove VDD and DVDD at 1.2 V, while the switch run, which does not include the fixture, ran at the corner's supply. An operating point of the ss_cold weight deck read 1.2000 V on both. The decks now restate the header's parameters after the fixture, as signoff does for its own decks, and the same operating point reads 1.0800 V. The stand-in logic's sources also swing to the corner's DVDD now, where they swung to VDD. At ss_cold the weights at the right supply differ from those at 1.2 V by up to 1.4e-4 of themselves, the a and b halves of each split group in opposite directions, and the model's SNDR and SFDR move by at most 0.08 dB and its DNL and INL by at most 0.007 LSB (model bench at ss_cold, extracted CDAC and switch).

## Characterisation longer than CI allows

One characterisation took 9 to 15 core-minutes: a 3.5 us switch run, a 1.75 us weight run and 1.3 to 1.5 us of first-decision runs, the last two on the whole converter. Nearly all time points fall in the first nanosecond after an edge, in steps of a few picoseconds, about 130 for a SAMPLE or CMPCLK edge and 90 for a logic output. The fixture's 80 MHz clock, which reaches only the stand-in logic, added about 100 points at every edge: the first 600 ns of the weight run at tt took 2834 points with it and 1942 without. The first-decision runs cost about 600 points a trial, and the coarse and fine runs took 28 trials.

Every parameter now comes from the converter's own top level at the bench's corner and seed, in one ngspice run, and the noise from the comparator noise bench's own deck. The run first holds the top plates from the bench for AC operating points at seven levels, which give the plates' capacitance, and DC ones at three low inputs, which give the open switches' leakage. One transient then gives four of the seven input levels a short track with the earlier 100 uA test current for the on-resistance, and every level a track without it for the pedestal, steps each logic output once at mid-scale, and ends with a bisection of eight trials for the comparator's threshold on its plates. The clock's edges are moved past the end of the run, and the step is capped at 10 ns in place of 0.5 ns. The transient first ran at reltol 3e-4 and now runs at 1e-4 ("Characterisation stopped at two seeds of make model" below). Each bench characterises at its own corner and seed, so the reuse in build/characterisation, against the rule that benches share no results, is gone. The planted switch with a tenth of its boot capacitor still takes the model's SNDR near fs/10 at ss_cold to 50.7 dB, where the old characterisation's figures give 49.6 dB (`signoff sim signoff/jorsa.toml model --corner ss_cold --samples 0` on the patched netlist).

| Corner | Iterations | Time points | Converter run alone | With three at once | Noise deck |
|---|---|---|---|---|---|
| tt, seed 15 | 32081 | 8119 | 72.7 s | 73.5 s | 2.5 to 3.4 s |
| ss_cold | 31070 | 7692 | 73.4 s | 81.3 s | 2.9 to 3.0 s |
| ff_hot | 33707 | 8677 | 93.2 s | 78.3 and 80.7 s | 2.5 to 4.0 s |

These are the CPU times of the ngspice processes, each run once, on this machine beside other work, which moved the time of one iteration between 2.2 and 2.8 ms whether the characterisations ran alone or three at once. The simulated time is 4.08 us. The whole model bench, with its three Verilator records, took 80 to 100 s of CPU. The old characterisation at tt seed 15 took 300 s of wall time on the same machine beside one other: 20 s for the switch run, 75 s for the weight run and 203 s for the first-decision runs.

These shortcuts were tried and not kept:

| Change | Result |
|---|---|
| Weight steps left to accumulate along two conversion paths, with no return between them | half the time points of the weight steps, but the 64 and 32 halves moved by up to 0.13 % at tt seed 15, and the model's DNL by 0.08 LSB. The drivers' settling at the decision instant depends on which plates are high |
| reltol 1e-3 for the switch slots and weight steps | half the time points of 1e-4, but at ss_cold the weights moved by up to 3e-4 of themselves and the model's SNDR near fs/10 by 0.26 dB |
| Returns of the logic outputs ramped over 5 ns | 5 % fewer time points and 14 % more iterations |
| CMPCLK falling over 3 ns in the trials | the same number of time points |
| The switch slots in a run of their own at ngspice's default reltol | 10 % fewer iterations in all, but at ss_cold the pedestals moved by up to 34 uV and the on-resistance by 1.6 %, and the model's SFDR near fs/10 by 0.18 dB |
| The on-resistance from the plate's lag behind a 7 ns ramp onto each level, in the pedestal tracks, with no test current | about a tenth fewer time points, but the ramp charges the plate from below once the switch is on. With the boot capacitor at a tenth the switch read 1.4 kohm at 1.2 V and ss_cold, and the model's SNDR near fs/10 there, 56.7 dB, no longer caught that planted fault |
| The on-resistance from one track through all seven levels, with the test current | fewer SAMPLE edges, but a switch that has been on for a while no longer shows a slow boost. With the boot capacitor at a tenth it read 407 ohm at 1.2 V and ss_cold, against 2.9 kohm in a track of its own, where 28 ns after the sampling edge the plate was still 98 mV below its input, and the model's SNDR there was 60.0 dB |

## Pedestal taken outside the converter

The switch run took the pedestal from a deck of the two switches, the array and the comparator, with the bottom plates on ideal sources, SAMPLE from a buf_4 on an ideal VDD, and the comparator's clock tied low. In the converter the pedestal is smaller at the top of the input range: at tt the switch deck gave -3.23 and -13.64 mV at 0 and 1.2 V, and the converter's own top level gives -3.10 and -12.46 mV. The transistor staircase's own conversions at tt hold their top plates, 6 ns after each hold edge, within 26 uV rms and 68 uV at most of the converter's table, against 0.50 mV rms and 1.04 mV at most of the switch deck's (`signoff sim signoff/jorsa.toml staircase --corner tt`, 32 conversions from codes 50 to 970, extracted CDAC and switch). On the same staircase, the model converted 29 of 32 levels to the transistors' codes with the converter's pedestals and 24 with the switch deck's. At a mismatch seed the switch deck also drew other devices than the converter, so the pedestal's shape over the input was another draw. The pedestal now comes from slots in the converter's own top level. The pedestal's spread fell from 10.3 to 9.3 mV at tt seed 15 and from 8.7 to 7.8 mV at ss_cold, and the model's SFDR near fs/10 rose from 69.40 to 70.13 dB and from 66.19 to 67.35 dB. Put back into the new parameters, the switch deck's pedestals alone take it to 69.49 and 66.04 dB (model bench).

## Characterisation stopped at two seeds of make model

The first make model on the final netlist (20 fixed seeds at tt, ss_cold and ff_hot, `signoff sim signoff/jorsa.toml model --corner tt,ss_cold,ff_hot -j 7 --samples 20`) lost three of its 60 seeds. At tt seed 20 and ff_hot seed 12 the characterisation's transient stopped on "Timestep too small" about 0.5 ns into a comparator decision of the offset search (at 4.210 and 4.060 us, the failing node named as the input source's branch and as the switch well's isolbox diode). Both decks ran through with the whole transient at reltol 1e-4 in place of 3e-4, at a third more CPU (85 s against 64 s). Setting 1e-4 only for the search, after the first stop, did not help, so the whole transient now runs at 1e-4. At ff_hot seed 18 the comparator's threshold lay outside the search's 16 mV either side, so the search now spans 32 mV, past the offset row's 20 mV, in one more bisection with the same 0.25 mV step.

## DNL over 0.8 LSB at some seeds, from the offset's common-mode slope

With the comparator's offset following the top plates' common mode (the model's slope of R33 in the design review), make model's first full run on the final netlist gave DNL of 0.872 LSB at tt seed 20 and at ss_cold seed 20, against the specification's 0.8 LSB, and 0.79 to 0.80 LSB at ss_cold seed 11 and ff_hot seed 20 (`signoff sim signoff/jorsa.toml model --corner tt,ss_cold,ff_hot -j 8 --samples 20`). The seeds with the largest DNL were those with the largest slope, -11 to -14 mV per V. The plain groups decide at a common mode up to 73 mV below the first decision, so such a slope moves the late decisions' thresholds by up to 1 mV against the early ones, which acts like a weight error of those bits. CI's DNL row, at tt, would have failed at seed 20.

The comparator's offset bench at tt was run at 0.595 and 0.51 V over seeds 1 to 10 with the mismatch of one group of devices at a time (mm_ok=0 on the others). The latch's NMOS pair (1.5/0.13 um) set most of the common-mode shift, up to 1.3 mV against at most 0.45 mV for the input pair and 0.2 mV for any other group. Their mismatch reaches the input through the pair's gain, which changes with the common mode, and at 0.13 um the length mismatch adds to their threshold mismatch. At 3/0.26 um the shift over the ten seeds fell from 0.68 to 0.37 mV rms (largest 1.40 to 0.72 mV), while 3/0.13 and 6/0.13 um left it at 0.60 and 0.62 mV. The latch's NMOS pair is now 3/0.26 um. The decision time at ss_cold for 1 mV is 1.07 ns (1.10 ns before), the noise 0.182 to 0.385 mV rms over the corners (0.170 to 0.371 before) and the largest offset over the 20 seeds at tt 11.65 mV (12.85 mV before) (`signoff sim signoff/jorsa.toml comparator comparator_noise --corner tt,ss_cold,ff_hot` and `comparator_offset --corner tt --samples 20`, schematic).

The longer latch pair was not enough. The next make model (`signoff sim signoff/jorsa.toml model --corner tt,ss_cold,ff_hot -j 8 --samples 20`) still gave 0.897 LSB at tt seed 20 and 0.820 LSB at ff_hot seed 20, with the same slope of -10.9 mV per V in the converter's own netlist at tt seed 20. With that seed's parameters and the slope set to zero the model gives 0.384 LSB, so the slope alone added half an LSB. Nominal runs of the offset bench with 5 mV put on one device's gate at a time showed why: the latch's NMOS pair moves the common-mode shift by 0.065 to 0.09 mV per mV of its threshold mismatch at every size tried (3/0.26, 4/0.5 and 6/0.5 um), the input pair by 0.16 to 0.24 mV per percent of its current-factor mismatch, and the latch's PMOS pair by 0.015 to 0.05 mV per mV. Over 20 seeds the shift stayed near 0.5 mV rms for each of those sizes, so a larger comparator would not have brought the worst seed inside the row.

The cure is a smaller common-mode excursion. The plain groups 16, 4 and 1 now start at VSS and rise on the lower side, as the b halves do, while 32, 8 and 2 still fall on the higher side (ip/jorsa_drivers.sp, the wiring in ip/jorsa_adc.sp, the model's bottom levels and the characterisation's steps). Each decision still moves the difference by the same step, but the common mode walks down 37.5 mV and back instead of falling 73 mV, and the late decisions sit within about 13 mV of each other. With the parameters of the failing seeds, the model alone gave 0.615 LSB at tt seed 20 (0.897 before), 0.640 LSB at ff_hot seed 20 (0.820) and 0.539 LSB at ss_cold seed 20 (0.718). The CM drop reads 37.2 mV at every corner (72.7 mV before), and 183.7 mV with the planted split-wiring slip (`signoff sim signoff/jorsa.toml cmdrop --corner tt,ss_cold,ff_hot`, CDAC and switch extracted).

## Staircase stopped at seed 16

With DVDD decoupled, make mc's staircase at ss_cold ran 19 of its 20 fixed seeds through, and each seed's model came within 1 LSB of its transistors. Seed 16 stopped at 3.325 us on "Timestep too small" at the internal gate node of the VREF decoupling device xdecvref4 (`signoff sim signoff/jorsa.toml staircase --corner ss_cold -j 8 --samples 20`, CDAC and switch extracted). It is the same stiff node behind the PSP model's gate resistance that stopped seed 2 before, now on VREF.

A second attempt took every thick-oxide MOS decoupling device out and put the same capacitance in cap_cmim alone (15 units of 45 x 45 um on VREF and 8 on each of VDD and DVDD), which has no such node. The same deck at seed 16 then ran through 3.45 us, but took 169103 Newton iterations and 47077 time points where the deck with the MOS devices had taken 119661 and 29256 to its stop at 3.325 us (ngspice's rusage, one thread). The MIM has almost no series resistance, so the bench's 1 nH rings against it undamped, where the MOS devices' channel and gate resistance damp it. Bought with a third more CPU in every converter deck, and with three times the decoupling's area, it was not kept.

A third attempt kept the thick-oxide devices and their capacitance and cut their finger count from 100 fingers of 10 um to 20 of 50 um. The stop is at the node between the PSP model's gate resistance and its gate, whose resistance grows with the square of the finger width over the device's width, so with 20 fingers that pole is 25 times slower. Each device's series resistance at 1 GHz rises from 35.1 to 37.1 ohm and its capacitance stays 8.67 pF (`.ac` of one device at tt). Seed 16 then ran through all 32 levels, with the model within 1 LSB of the transistors at every level (code error 0.597 LSB, offset -2.79 LSB, the model -2.82 LSB; make mc's seed 16 deck run by hand with the new devices, and `benches/adc_measure.py staircase --model` on it). The decoupling devices now have 20 fingers. make mc has not been rerun over the 20 seeds on this netlist.

## Power-down operating point lost VDD at ss_cold and 1.08 V

CI on commit 8f7ec85 stopped the powerdown row at ss_cold with VDD at 1.08 V: the transient gave up at 0.70 ns on "Timestep too small" at node vdd. Its operating point had VDD at 0 V with 1.08 A through the bench's 1 ohm, the sampling switches' isolated wells at -1.02 V, and the kit's p-well to deep n-well diode of the switch's isolbox carrying -6.3e75 A, an overflow, not a current. Gmin stepping had carried the floating well far below VSS on its way, where that diode's breakdown term (nbv 0.1 at -40 C) overflows. The wells have no DC path but off transistors and junctions while the operating point is found; in power-down xwellhold and xdischarge hold them at VSS. The fixture (benches/converter.inc) now sets both wells' nodes to 0 V as a .nodeset, which seeds the operating point and holds nothing: the same deck then found VDD at 1.080 V and read 0.0028 uA (`signoff sim signoff/jorsa.toml powerdown --corner ss_cold --at vdd=1.08`, schematic logic on transistors, CDAC and switch extracted).

## Comparator drawn around a routing channel

The first drawing of the comparator put the latch NMOS and the PMOS in two rows with a channel of eight Metal3 tracks between them, and every terminal reached its track on Metal2 from below or Metal4 from above. It passed DRC and LVS, but the extraction gave each latch node 10.7 fF of wiring and each integration node 7.3 fF, and the decision time for 1 mV rose from 1.07 to 1.97 ns at ss_cold and from 0.58 to 0.98 ns at tt (`signoff sim signoff/jorsa.toml comparator comparator_noise --corner tt,ss_cold,ff_hot -j 2`, with and without `--schematic`). The channel also ran CLK beside the P side's latch track only, 1.62 fF from CLK to latchp against 1.14 fF to latchn. The latch is now drawn in columns, each NMOS under its own PMOS with their drains joined straight up on Metal1 and their gates contacted in the 2.2 um between them. Only the latch's cross-coupling, CLK, the pair's drain and the SR outputs leave a column. The latch nodes now carry 3.6 fF, the integration nodes 4.8 fF, CLK couples 0.25 and 0.22 fF to the two latch nodes, and the decision time at ss_cold is 1.39 ns.

## Narrow fingers of the drawn input pair

For its common centroid the input pair is drawn in two rows of 1.25 um fingers. At ss_cold the kit's model gives 5 um of width in four such fingers 31 % less current than one 5 um device at the same bias (29.3 against 42.3 uA at 0.51 V gate and 0.5 V drain, ngspice on mos_ss at -40 C), and two 2.5 um fingers 18 % less. In the extracted comparator the pair current at mid-integration falls from 41.3 to 29.6 uA at ss_cold and the integration window grows from 0.58 to 0.89 ns. Putting single 5 um devices back into the extracted netlist gives a decision time of 1.18 ns at ss_cold, 2.5 um fingers give 1.30 ns, and the drawn ones 1.39 ns, against 1.07 ns for the schematic. The fingers therefore cost about 0.2 ns and the wiring about 0.1 ns. The layout keeps the 1.25 um fingers because they meet the 2.5 ns limit with margin. The schematic's single devices are optimistic by that much, and every bench that holds the comparator simulates the extracted netlist.

## First comparator drawings against DRC and LVS

Three faults were caught before any simulation. The poly bars of two adjacent gate contacts stood 0.14 um apart (Gat.b, 0.18 um), so the devices were moved apart. Two Metal3 input tracks ended flush with their Via2 (M3.c1), so they now run 0.15 um past it. In the channel drawing, the Metal4 bridge that takes latchn across the axis reached the innermost PMOS gate pin, which LVS reported as latchp, latchn and OUTB on one net, so the devices were moved out from the axis. The bridge went with the channel.

## Drivers too slow for the drawn array

With the first cut's sizes the drawn drivers settled a 128-unit decision to 0.25 LSB in 3.66 ns at tt and 4.31 ns at ss_cold, against the 4 ns row, where the schematic had given 1.47 and 1.88 ns (`signoff sim signoff/drivers.toml drivers --corner tt,ss_cold,ff_hot`, drivers and array extracted, and the same with `--schematic`). The extracted array puts about 900 fF of parasitic on each 128-unit bottom plate beside its 806 fF of MIM. Of that, 388 fF goes to the other half and 238 fF to VSS, because the unit plates reach to 0.255 um of their neighbours. A step on one plate therefore kicks its neighbours by up to 100 mV, and each recovers through its own driver, whose load per micron is about the same from the 128 groups down to the 16.

A copy of the ss_cold deck with the drivers' schematic beside the extracted array gave 4.41 ns. In that copy, widening only the 128 inverters made the settling slower (4.88 ns at 1.5 times, 4.70 ns at twice), and a 1 um level shifter pair beside them slower still (4.97 ns), while widening every inverter from 128 to 16 together gave 3.03 ns at 1.5 times and 2.31 ns at twice. Wider inverters leak more in power-down, and at ff_hot the level shifters already drew about 100 of the drivers' 188 nA from VREF, so the level shifter's pair and pull-downs were halved at the same ratio. The inverters from 128 to 16 are now about 1.75 times the first cut. Drawn and extracted they settle in 2.23, 3.19 and 1.98 ns at tt, ss_cold and ff_hot, and at ff_hot and 1.32 V both sides' drivers draw 196 nA from VREF and 17 nA from VDD in power-down, against 189 and 21 nA before (a copy of the deck held in power-down, decoupling left out).

## Drawn drivers: pSD between slices

With the 7 um pull-up of a 128 group, the PCells' own pSD left 0.30 um to the next slice's pair, where pSD.b asks for 0.31 um. One pSD now covers the whole VREF row.

## Decision latches left out of the mapping

The first synthesis of the latch-based logic stopped with "D latches are not supported". The list of cells kept out of the mapping held the pattern `sg13g2_dl*`, meant for the kit's delay cells, which also matched every latch. The pattern is now `sg13g2_dlygate*` (flow/synth_logic.sh).

## Verilator refused the decision latches

`make setup` stopped in vlnggen with Verilator's COMBDLY warning, which it treats as an error, on the non-blocking assignment inside `always_latch`. The latches now use a blocking assignment, which Icarus and Yosys read the same way.

## Setup missed through an open decision latch

The first routed netlist with decision latches missed setup by 0.61 ns at the slow corner and 0.11 ns at the fast one (`make flow`). cmp reaches its latch 4 ns after CLK falls, while the latch is already open, so OpenSTA let it borrow 3.35 ns and carried it on through the latch to DP and DN, where the 2 ns output delay ran out. That path cannot happen: a latch is open only while its own mask holds DP and DN low. The SDC now makes every path from a latch to DP and DN false. The mask's rise behind the closed latch is still timed from the counter, and the borrowed time is still timed into DOUT's flip-flops, with 2.16 ns to spare at the slow corner.

## Latch slack read as zero

With the latches in, `make flow` printed a setup slack of exactly 0.0000 ns at both corners. OpenSTA gives the D pin of a latch that borrows time a slack of zero, whatever the borrow it has left. flow/time_corner.tcl now takes each latch's margin as its allowed borrow less the borrow it used (2.22 ns at the slow corner, 2.24 ns at the fast one) and the worst slack of every other endpoint apart, and reports the smaller as the setup slack (0.43 ns at slow, set by cmpclk's 1 ns bound, and 0.76 ns at fast).

## Delay buffers and dummy loads in the clock tree

The same first routed netlist held 15 delay buffers and 2 dummy loads, all toggling in every cycle. The flow's CTS balanced the registers' latency against the clock gates' branches, which it treats as macros with their own insertion delay. The flow now runs CTS with `-no_insertion_delay -dont_use_dummy_load` (flow/config.mk), and the routed logic fell from 148 to 118 cells with the slack above.

## Gate-level power bench started without a reset

The first gate-level run of the power bench gave its first DONE one cycle after EN rose. EN was set low in its declaration, which makes no event at time zero, so the flip-flop models never saw their reset, the synchroniser came up unknown, and its model resolved it to 1. EN now starts unknown and falls at 1 ns, as in the other gate-level bench.

## Power with the routed logic stopped at 1.007 us

The record of the power with the new routed logic on transistors (`signoff sim benches/records.toml power_routed --corner tt -j 1`) stopped at 1.007 us on "Timestep too small" at the p-well to deep n-well diode of the P switch's well, before its window of six conversions closed. The same deck on the logic before ran through. That diode had stopped two of the characterisation's runs in the same way, and reltol 1e-4 had run them through. power_routed.sp now sets reltol 1e-4, and it ran through in about 32 minutes.

## OpenSTA counted the clock pins twice

With the activity of the gate-level run, OpenSTA gave the logic before 243.4 uW, while the same routed logic on transistors in the whole converter drew 132.6 uW. A flop with its data still drew 5.0 uW in OpenSTA's report, against 2.6 uW from its Liberty clock-pin energies (11 and 21 fJ a cycle). The kit's Liberty gives a flip-flop's CLK pin one internal-power group for each state under `when`, and one more without `when`, which the Liberty means as the default for states that no condition covers. OpenSTA weights each conditional group by the probability of its condition and adds the default group at a duty of one on top (Power::findInputInternalPower). A copy of the Liberty without those 57 default groups (flow/conditional_power.py) gives 148.8 uW before and 49.3 uW now, against 132.6 and 45.2 uW on transistors. The power bench prints both, and the row keeps OpenSTA's own figure, which errs high.
