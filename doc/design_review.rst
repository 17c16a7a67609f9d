Design review
=============

The plan was reviewed before any design work, from the specification and the plan alone: concrete cases were worked through it on paper, with no simulation, and gave the faults below. A second reading of the plan added case S1, a review of the first landing (the netlists, benches and waveforms of the first whole converter) added cases R7 to R13, a review of the built specification added cases R14 to R23, a review of the plan beyond the specification added R24 to R27, and a review of the drawn switch and of the cost of sign-off added R28 to R37. Each case is kept here with its fix and the test or run that covers it. Results name the run that made them; "not run yet" means the test does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 22 18 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - Bottom plates parked at VSS in power-down. The first conversion after EN starts from the wrong levels (1023 for an input that should read 767), and EN falling in mid-conversion pulls the floating top plates to about -0.65 V, so the sampling switch conducts back into the source and the comparator pair is overstressed.
     - high
     - Plates parked at their start levels (a halves, the plain groups 32, 8 and 2 and the fixed unit at VREF, b halves and the plain groups 16, 4 and 1 at VSS) with both sampling switches open, so no EN edge moves a top plate.
     - ``wakeup`` bench: EN dropped in mid-conversion and raised at two CLK phases, input near either end; prints the lowest top-plate voltage.
     - Lowest top plate 0.022 V at tt, 0.017 V at ss_cold, 0.018 V at ff_hot; first code 0 LSB from the settled code at all three (``signoff sim signoff/jorsa.toml wakeup``, schematic).
   * - R2
     - Thin-oxide MOS decoupling on VREF leaks 1.5 to 16 uA by gate tunnelling against the 2 uA power-down limit.
     - high
     - Thick-oxide sg13_hv MOS with cap_cmim above it, no thin-oxide decoupling on VREF or VDD, no decap cells in the logic.
     - ``powerdown`` bench, VDD and VREF currents printed apart.
     - VREF current with EN low 0.0027 uA at tt, 0.0001 uA at ss_cold, 0.175 uA at ff_hot, at either VDD (``make corners``, powerdown bench, CDAC extracted).
   * - R3
     - Drivers on VREF with inputs from VDD logic. At ff, 85 C and VDD 1.08 V each PMOS held off sees 0.12 V of forward gate drive, 1.4 to 2.8 uA in all.
     - high
     - A VDD-to-VREF level shifter ahead of each driver.
     - ``powerdown`` row at VDD 1.08 V and 1.32 V at every corner.
     - VDD and VREF together draw 0.0055 / 0.0104 uA at tt, 0.0005 / 0.0013 uA at ss_cold and 0.244 / 0.277 uA at ff_hot, supplies at 1.08 / 1.32 V (``make corners``, powerdown bench, CDAC extracted).
   * - R4
     - The clock runs in power-down. A latch clock gate and a synchroniser on the free-running clock draw about 4 uA at ff_hot.
     - high
     - Plain AND of CLK and EN at the pin, the two-flop synchroniser behind it with EN as asynchronous clear, every other register held in reset until it releases.
     - Icarus wake test (EN raised at 16 CLK phases, some within 50 ps of an edge); ``powerdown`` bench with the mapped logic on transistors.
     - Icarus wake test: 0 failures (``make logic-test``). Powerdown bench with the mapped logic on transistors and CLK running: the macro draws 1.46 uA at 1.08 V and 1.78 uA at 1.32 V at ff_hot (1.22 and 1.50 uA of it from DVDD), 0.031 / 0.054 uA at tt and 0.003 / 0.006 uA at ss_cold (``make corners``, CDAC extracted). The logic leaks three times the 0.4 uA that the plan gave it (about 20 nA a flip-flop at 85 C), so the macro keeps only 0.22 uA of margin.
   * - R5
     - The model's gain would take only the extracted CDAC's parasitics, missing about 80 fF of comparator gate and switch junction, so model and transistor codes differ by about 11 LSB near code 990.
     - high
     - The model bench measures the top-plate attenuation and its voltage dependence on the same netlist as the transistor runs.
     - ``staircase`` bench: model_difference_lsb with levels reaching about codes 50 and 970.
     - The model bench measures the whole top plate, wire load included, and the group weights in the converter's own top level at the decision instant. The staircase bench characterises the model in its own run and converts the sampled inputs with its noise off: the largest code difference is 1 LSB at tt, ss_cold and ff_hot, with a gain error of -1.80, -1.71 and -1.93 % for the model against -1.90, -1.80 and -1.95 % for the transistors (``make corners``, CDAC extracted). A first fit without the wire load and with ideal bottom-plate steps differed by 3 LSB (see the design failures).
   * - R6
     - Full scale is 2.4 V x Ct/(Ct + Cp). A 2.4 V sine clips, and staircase levels at the nominal end codes read 0 or 1023.
     - high
     - Sines at -1 dBFS, staircase levels within 0.9 of full scale, Cp at most 100 fF, gain error reported untrimmed.
     - ``sine`` and ``staircase`` benches; the staircase measurement fails on a level that reads 0 or 1023.
     - No staircase level reads 0 or 1023 at any corner; gain error -1.90 % at tt, -1.80 % at ss_cold, -1.95 % at ff_hot with the CDAC extracted (``make corners``). The extracted array adds 42 fF a side of top-plate parasitic.
   * - S1
     - A controller lowers EN after the last DONE and then reads DOUT. Every register is held in reset while EN is low, so DOUT already reads 0, a valid code for negative full scale.
     - medium
     - The port table states that DOUT clears when EN falls and must be captured while DONE is high. DOUT keeps its reset, because a register left out of reset would power up unknown.
     - Icarus wake test: DOUT and DONE are checked to clear at once when EN falls.
     - Icarus wake test: DOUT and DONE clear on every EN fall, 0 failures (``make logic-test``, row en_fall_clears_outputs).
   * - R7
     - The logic's clock-edge charge (about 1.5 pC an edge by the power budget) is drawn from the VDD of the comparator, the bootstraps' charging devices, sample_bar and the level shifters, and VDD had no on-chip decoupling. In d_cosim the logic draws nothing, so no bench could see the dip.
     - high
     - The logic and every kit cell that it drives sit on their own DVDD and DVSS pins, fed by the bench through their own 1 ohm and 1 nH. The analog VDD gets 23 pF of thick-oxide MOS and cap_cmim. supply_current_ua sums VDD, DVDD and VREF.
     - ``staircase`` bench prints vdd_dip_mv, the analog VDD's largest fall in the last nanosecond before each sampling edge and decision; ``powerdown`` bench sums the three supplies.
     - Largest VDD dip 0.65 mV at tt, 0.44 mV at ss_cold, 0.99 mV at ff_hot, against 20 mV planned (``make corners``, staircase bench, CDAC extracted). Power-down current as in R4.
   * - R8
     - The whole-converter decks run at ngspice's default reltol of 1e-3, which converges a 0.6 V floating top plate only to about 0.6 mV, half an LSB a side.
     - high
     - Compare reltol 1e-4 with the default on the tt staircase and sine, and take the tighter setting if any figure moves by more than 0.1 LSB or 0.5 dB.
     - ``signoff sim signoff/jorsa.toml staircase --corner tt`` and ``... sine --corner tt``, once as committed and once with ``reltol=1e-4`` added to the fixture's options (schematic CDAC, before the bootstrap changes of R13).
     - Both settings gave the same codes: staircase error 0.478 LSB, gain error -0.898 %, offset 0.014 LSB, sine SNDR 62.29 dB. The tighter setting took 1274 s a run against 690 s, so the default stays.
   * - R9
     - The project's stress rows held sg13_lv devices to 1.65 V, but the kit's model cards give 1.6 V on every terminal pair, gate to bulk among them, and the switch sees about 2.4 V gate to bulk in track.
     - medium
     - Rows at 1.6 V for the gate stress, the relief device and every terminal pair of every device. Gate to bulk of the three NMOS on the boosted gate (xswitch, xinput, xfollow) is waived while their channels are on, because the inverted channel, not the bulk, then faces the gate and the oxide sees only the gate-source and gate-drain voltages, which the rows hold.
     - ``bootstrap`` bench at every corner, rows bootstrap_gate_stress, bootstrap_relief_stress and bootstrap_terminal_stress; the waived figure is printed as waived_gate_bulk_v.
     - Largest gate voltage 1.30 / 1.30 / 1.43 V, largest terminal pair 1.55 / 1.60 / 1.53 V at tt / ss_cold / ff_hot; waived gate to bulk 2.29 / 2.20 / 2.37 V (``signoff sim signoff/jorsa.toml bootstrap --corner tt,ss_cold,ff_hot``, schematic).
   * - R10
     - The sampling switch droops 2.19 mV in 134 ns of hold at ff_hot, about one LSB a side, and the sine had run at tt only.
     - medium
     - Run the sine at all three corners, and mend the switch if ff_hot falls below 56 dB or the droop sets the worst spur.
     - ``make corners``: sine at tt, ss_cold and ff_hot.
     - SNDR 60.24 dB at tt, 61.94 dB at ss_cold, 59.64 dB at ff_hot (CDAC extracted). At ff_hot the largest spurs sit in bins 7 and 11 at -64 dBc, not on harmonics of the 3-cycle input, whose bins 9 and 15 are at -71 and -70 dBc, so the droop sets no spur and the switch was not changed. The droop is the switch's subthreshold current with its gate at VSS (54.8 nA at ff_hot from an operating point, which predicts 2.23 mV).
   * - R11
     - wakeup prints lowest_top_v, the guard against R1's top plates pulled below ground, but no row judged it.
     - medium
     - Row wake_top_plates: at least -0.1 V. Below about -0.3 V the sampling switch's drain junction conducts and bleeds the held charge; at -0.1 V that junction's current is far below the hold droop.
     - ``wakeup`` bench at every corner.
     - Lowest top plate 0.025 V at tt, 0.024 V at ss_cold, 0.043 V at ff_hot (``make corners``, CDAC extracted).
   * - R12
     - down_p and down_n were captured in two flip-flops from cmp and its complement, so a comparator that has not resolved at the capture edge could set both or neither.
     - medium
     - One latch holds each decision, and both sides are decoded from it with a decided mask (down_p = decided & decision, down_n = decided & ~decision). Since R26 the latch is open only for its decision's low phase and is closed and still when the mask rises after it, and the mask is a read-once function of the Gray counter, so neither side gets a runt. flow/check_decode.py checks on the routed netlist that both sides of each bit come from one latch on cmp and that every net behind them moves in one sense only; flow/write_spice.py fails with it.
     - Gate-level Icarus test of the routed netlist (``make logic-test``) with flip-flop and latch models that resolve an unknown or moving D to a seeded random level, separately in each cell, and the comparator held unknown or switched 10 ps either side of the edge that closes the latch.
     - split_decision_failures 0 on seeds 1 to 12 with the latches (236 to 259 unresolved decisions a run); the same test on a mapping with a second latch on ~cmp for down_n gives 80 to 92 on seeds 1 to 3 and fails. The two-flop logic before gave 79 to 98. On transistors at tt (a check deck of the mapped flip-flop logic, not committed) the side that must stay low peaked below 17 mV.
   * - R13
     - The stress-relief device saw 1.70 to 1.72 V for about 100 ps at the hold edge, and the pedestal spread 5.3 mV over the input.
     - medium
     - Three recorded attempts (doc/failures.md). The peak came from xdischarge pulling the relief node down while the boot capacitor still held the gate up, not from the delay to bottom_on. Kept: xrelief in an isolated p-well tied to its source, and xdischarge halved to 1 um.
     - ``bootstrap`` bench at every corner, row bootstrap_relief_stress.
     - Relief device 1.538 / 1.598 / 1.483 V at tt / ss_cold / ff_hot, Ron at most 53.6 ohm; the pedestal spread grew to 7.2 mV at tt and 8.8 mV at ff_hot (``signoff sim signoff/jorsa.toml bootstrap --corner tt,ss_cold,ff_hot``, schematic).
   * - R14
     - The clock was defined at the CLK port, so the flow's tree put its buffers and a dummy load on the raw CLK ahead of the pin's clock gate, and they toggled in power-down. The powerdown bench ran Yosys's pre-placement netlist, which has no tree, and read 1.46 and 1.78 uA at ff_hot (1.08 and 1.32 V). On the routed netlist the macro draws 13.43 uA at ff_hot and 1.32 V.
     - high
     - The clock gate (CLK AND EN) is a dont-touch kit cell in the mapping and the clock, with cmpclk behind it, is defined on its output. flow/check_clock_gate.py counts the cells on the raw CLK, and run_flow.sh prints clk_loads and fails unless the gate is the only one. ``make flow`` writes the routed netlist (tree, dummy loads, tie cells and each net's routed capacitance) as SPICE on the kit's cells, and the powerdown and power benches simulate it. With the tree behind the gate the routed logic still read 2.37 uA at ff_hot and 1.32 V, so its ports are left unbuffered and the tree is built from buf_1 (171 cells instead of 203).
     - ``make flow``; ``powerdown`` at every corner and both supplies (``signoff sim signoff/jorsa.toml powerdown --corner ff_hot``, which sets 1.08 and 1.32 V itself, and ``--corner ss_cold,tt,ff_hot --at vdd=1.2``); ``power --corner tt``; tests/test_check_clock_gate.py.
     - clk_loads 1 (6 before). Power-down current 1.550 and 1.892 uA at ff_hot (1.08 and 1.32 V), 0.0035, 0.036 and 1.704 uA at ss_cold, tt and ff_hot at 1.2 V, routed logic on transistors with the CDAC extracted. Slack 0.611 ns set-up and 0.121 ns hold. Power 0.283 mW at tt (0.313 mW before), of which OpenSTA gives the logic 0.221 mW; the same logic simulated on transistors draws 0.132 mW. Those runs used the routed logic with the earlier bootstrap. On the final netlist, with the switch of R15 drawn, CI's sign-off run gives 0.034 and 0.073 uA at tt, 0.0031 and 0.0093 uA at ss_cold and 1.594 and 2.020 uA at ff_hot (1.08 and 1.32 V), so the row was missed at ff_hot and 1.32 V by gate tunnelling in the widened relief devices (doc/failures.md). After three recorded attempts xrelief is narrowed to 40 um, and the row is met: 1.580 and 1.974 uA at ff_hot, 1.08 and 1.32 V (``signoff sim signoff/jorsa.toml powerdown --corner ff_hot --at vdd=1.08,1.32``, switch and CDAC extracted).
   * - R15
     - With the input at 1.25 V the stress-relief device's drain-source voltage reached 1.643 V at ss, -40 C and 1.32 V, over the kit's 1.6 V for sg13_lv, and the sampling switch's falling gate passed the input plus 0.4 V over its grounded bulk (1.56 to 1.61 V on the extracted switch at every corner). The stress rows held no margin, and the bootstrap bench drove the input only from 0 to 1.2 V.
     - high
     - The switch sits in an isolated p-well of its own, tied to IN in track by xwelltrack and taken to VSS from bottom_on by xwellhold, and is narrowed from 30 to 20 um. xrelief is 40/0.25 um, with xpreset holding the relief node at VDD in track, xdischarge 1 um and the boot capacitor 34 x 34 um. xrelief was first 60 um wide, and was narrowed to cut its gate tunnelling in power-down (the third attempt in doc/failures.md). The bench drives the input from -0.05 to 1.25 V, the absolute maximum that the datasheet states, and the three stress rows hold 1.55 V.
     - ``bootstrap`` bench at tt, ss_cold and ff_hot (``signoff sim signoff/jorsa.toml bootstrap --corner tt,ss_cold,ff_hot -j 1``), at the crossings (``signoff sim crossings/jorsa_crossings.toml bootstrap --corner ...``) and over 20 seeds at ss_cold_high (``--samples 20``), switch extracted; ``signoff run signoff/bootstrap.toml``.
     - Worst terminal pair 1.402 V at tt, 1.485 V at ss_cold and 1.430 V at ff_hot; 1.501 V at ss_cold_high, 1.436 V at ff_cold_high, 1.463 V at ss_cold_bcs, 1.398 V at ss_hot_low, 1.311 V at ff_hot_low and 1.430 V at ff_hot_wcs; 1.498 to 1.502 V over the 20 seeds at ss_cold_high. Ron 40.0, 52.4 and 38.8 ohm at tt, ss_cold and ff_hot (before 35.8, 53.6 and 30.6 ohm on the schematic). bootstrap.toml: DRC and LVS clean and switch_ron 52.4 ohm at ss_cold, SIGNOFF PASS. With xrelief narrowed to 40 um the relief device peaks at 1.445, 1.525 and 1.354 V at tt, ss_cold and ff_hot, 1.542 V at ss_cold_high and 1.538 to 1.545 V over the 20 seeds there, Ron is 38.4, 49.3 and 37.5 ohm, and every other crossing corner stays at or below 1.507 V (the same commands).
   * - R16
     - The wake rows could not see a stale sample: the input was the same before and after each power-down, and the parked plates return the floating top plates to the sampled input, so a first conversion that never tracked still read 0 LSB.
     - medium
     - The wakeup bench now steps the input while EN is low, from code 970 to 50 in a 5 us power-down and back to 970 in a power-down that starts in mid-conversion, and judges the first code after each rise against the last code of the same EN-high stretch, which has settled at the new input.
     - ``wakeup`` bench at every corner; once, outside CI, tests/faults/first_sample_skipped.patch on a copy (SAMPLE held low through the first conversion after EN rises).
     - First code 1 LSB from the settled code at tt, 0 LSB at ff_hot and at ss_cold, lowest top plate 0.025 V at tt, 0.043 V at ff_hot and 0.024 V at ss_cold, first code 205.8 to 205.9 ns after EN rises (``signoff sim signoff/jorsa.toml wakeup --corner tt``, ``--corner ff_hot``, ``--corner ss_cold``, schematic with the CDAC extracted). On the patched copy wake_error is missed at 938 LSB at tt (same command).
   * - R17
     - The split-halves fault changed three lines in two files, which is a redesign rather than a slip. A one-token slip (DN8 typed as DP8 on one side's b-half driver) halves the MSB step.
     - medium
     - The planted fault is now that slip, ``xdrvp DP8 DP8 DP7 ...`` on the P side's 128b driver (tests/faults/split_wiring_slip.patch), aimed at cm_drop, the shortest bench whose row sees it.
     - The ``[[fault]]`` entry in signoff/jorsa.toml, rerun by ``signoff run`` at every corner.
     - cm_drop 219.25 mV on the patched copy against 72.77 mV on the project at tt (``signoff sim signoff/jorsa.toml cmdrop --corner tt``, schematic with the CDAC extracted), so cm_drop catches it.
   * - R18
     - The model's weight run pulsed each logic output for 20 ns at a 25 ns pitch, so every reading before a step came 4.5 ns after the previous pulse had returned, while the drivers and VREF still settled. The readings before the steps wandered by up to 0.42 mV at ss_cold, which put 2.4 % between the 64a and 64b halves, and the model took those weights as the array's own: its DNL at tt seed 15 was 0.717 LSB. The model's seeded records held tt only.
     - high
     - Every reading of a held plate comes at least 40 ns after the last bottom-plate edge, in the weight run and in the switch run's second window, and the split halves are judged on the differential steps, where the plates' common drift during settling cancels. ``make model`` runs the model bench over the 20 fixed seeds at tt, ss_cold and ff_hot.
     - ``test_weight_readings_come_long_after_every_edge``, ``test_switch_readings_come_long_after_every_bottom_plate_edge`` and ``test_the_pitch_that_read_4_5_ns_after_a_return_edge_is_caught`` (tests/test_model.py); the model bench at tt seed 15 (``model/bench.py`` with that seed's mismatch models, as ``signoff sim`` picks no single seed); ``make model``.
     - At tt seed 15 the readings before the steps agree within 5.0 uV and the differential steps of the halves within 0.027 %. The model at that seed gives DNL 0.357 and INL 0.447 LSB (0.717 and 0.658 before), SNDR 59.42 dB (58.08 before) and SFDR near Nyquist 67.70 dB (64.79 before), and at tt seed 16 DNL 0.357 and INL 0.437 LSB (0.424 and 0.720 before). Model, CDAC extracted, switch as schematic before it was drawn. On the final netlist, with the switch drawn and extracted, CI's sign-off run of the model bench over the 20 fixed seeds at tt gives DNL 0.230 to 0.435 LSB and INL 0.265 to 0.484 LSB (worst both at seed 3; seed 15 now 0.306 and 0.321 LSB), SNDR 59.26 to 60.09 dB and SFDR near Nyquist 67.7 to 74.9 dB, against DNL 0.240 to 0.717 LSB and INL 0.257 to 0.720 LSB in the last record before the fix; at the nominal seed SNDR is 59.80, 59.74 and 59.29 dB and SFDR near Nyquist 70.5, 68.1 and 67.3 dB at tt, ss_cold and ff_hot (8192 points; the earlier 65536-point record gave 59.75, 58.82 and 58.92 dB and 71.5, 67.1 and 64.9 dB). The seeds at ss_cold and ff_hot are open in signoff/pending.
   * - R19
     - The switch run read the pedestal 8 ns after the hold edge of the same slot in which a 100 uA test current had measured the on-resistance. With the boot capacitor at a tenth of its size the plate was still 256 mV above its input when it was read, so the planted fault was caught through that artefact rather than through the switch's physics.
     - medium
     - The pedestal has a 200 ns slot of its own with no test current. An ideal switch brings each plate to its input and opens 100 ns before the hold edge, so the lift left by the on-resistance slot cannot carry over, and the real switch alone then tracks and holds. The characterisation stops if a plate is more than 50 uV from its input just before the hold edge.
     - ``test_no_test_current_flows_in_a_pedestal_slot``, ``test_a_plate_off_its_input_at_the_hold_edge_fails``, ``test_the_ideal_precharge_is_open_while_the_real_switch_alone_holds_the_plate`` and ``test_a_2_kohm_switch_gives_no_pedestal`` (a 2 kohm resistor for each switch, tests/cases/synthetic_frontend.sp); the boot-capacitor fault (tests/faults/boot_capacitor_tenth.patch) through ``signoff run``.
     - The 2 kohm case reads 0 within 0.1 mV. The healthy pedestals at tt moved by at most 10 uV. With the fault the plate is within 40 uV of its input at the hold edge, the fitted on-resistance is 3.1 kohm at 1.2 V, and sndr_fs10 falls to 48.5 dB at tt (model bench on a patched copy, switch as schematic before it was drawn). On the drawn switch with the 40 um relief device, CI's fault run catches it at ss_cold, where the fitted on-resistance is 2.9 kohm and sndr_fs10 49.6 dB, while at tt and ff_hot the on-resistance is 320 and 137 ohm and sndr_fs10 59.9 and 58.5 dB.
   * - R20
     - The model took its comparator offset from the comparator's own offset bench. At a mismatch seed that deck draws another comparator than the converter's, so at 14 of 20 seeds the model's offset was more than 1 LSB from the transistors' staircase, and the DNL row judged a model that was not the converter at that seed.
     - medium
     - The offset is the differential input at which the first decision of a conversion turns in the converter's own top level at that seed, found by bisection, less the difference of the model's pedestals there. ``make mc`` characterises each seed's model on that seed's netlist, converts the same inputs with its noise off, and records the largest code difference and both offsets and gains beside the transistors', failed seeds too.
     - The threshold tests in tests/test_model.py (``test_threshold_lies_between_the_decisions_that_differ`` and the five after it); ``signoff sim signoff/jorsa.toml staircase --corner tt --samples 2 -j 2``; ``make mc``.
     - Seed 1: offset -0.38 LSB on transistors and -0.63 LSB in the model, gain -1.897 and -1.853 %, codes within 1 LSB. Seed 2: 1.44 and 1.53 LSB, -1.909 and -1.814 %, within 1 LSB (tt, switch as schematic before it was drawn). The 20-seed record is open in signoff/pending.
   * - R21
     - The transistor SNDR test accepted 55 to 68 dB, so it passed with the signal counted twice (63.4 dB) or the noise counted twice (57.4 dB).
     - low
     - The test compares with a least-squares sine fit of the same quantised samples in the time domain, within 0.3 dB, with and without a tone of known power. The fit showed that both SNDR measures counted rfft's Nyquist bin twice; it is now counted once.
     - ``test_sndr_of_an_ideal_quantizer`` (tests/test_adc_measure.py) and tests/test_analysis_nyquist.py.
     - Pass (``make test``).
   * - R22
     - The datasheet generator judged each row against its limit itself ("met", "not met").
     - medium
     - Each record run keeps the sign-off run's own row lines in a report beside its figures, and the datasheet copies each row's status from the report of the run it names. A row that run did not judge prints its figure and limit with "no verdict in that run"; a missing or garbled report fails the generator.
     - tests/test_datasheet.py and tests/test_record.py; ``make datasheet``.
     - Pass (``make test``).
   * - R23
     - d_cosim prints "XSPICE time is behind vtime" at input steps (about 3 ps), and no bench surfaced it.
     - low
     - Every converter bench's measurement counts those lines in the run's log and prints their number (xspice_behind_count) and the largest gap (xspice_behind_max_ps); a line without its two times fails the measurement.
     - tests/test_adc_measure.py; every converter bench.
     - Pass (``make test``). The wakeup runs at tt, ss_cold and ff_hot printed xspice_behind_count 0 (``signoff sim signoff/jorsa.toml wakeup``).
   * - R24
     - Eight channels, the next channel selected while the present one converts. The open sampling switch then faces the next channel's input and the held plate droops by up to 0.8 LSB a side by the last decision, a 1.7 LSB spread against the 0.5 LSB crosstalk target.
     - high
     - The converted channel stays connected until its last decision; its select falls on the rising edge of cycle 14 and the next rises on the falling edge.
     - Crosstalk bench of the eight-channel macro at ff_hot, with the next channel at either rail.
     - Not run yet: the eight-channel macro is not built.
   * - R25
     - Gated logic supply, EN rising after a long power-down. Isolation cells released by EN pass the core's outputs while its rail still ramps, and a runt on DP8 or DONE moves a floating top plate or hands out a false code.
     - high
     - Isolation enable and the core's reset clear from EN and a delayed EN on the always-on DVDD, the delay longer than the header's turn-on at ss_cold.
     - Wake bench with the header, the gated rail and the mapped core on transistors.
     - Not run yet: the gated logic supply has not landed (signoff/pending, gated_logic_supply).
   * - R26
     - Clock gates per group cost about as much as the flip-flops' clocks that they save, which leaves the logic near 150 to 200 uW.
     - medium
     - Fewer clocked sinks: the mask decoded from the counter, decisions in latches, DOUT behind one gate.
     - Power bench with gate-level activity.
     - Logic 68.6 uW at tt, of which 19.6 uW clock tree and gates, 39.7 uW flip-flops and latches and 9.2 uW other gates, against 243.4 uW (39.4, 183.8 and 20.2 uW) for the 37 flip-flops before, both with the activity of the same gate-level run (64 conversions of the power deck's sine, ``flow/logic_power.sh``). Total 134.1 uW with the analog part's 65.5 uW (``signoff sim signoff/jorsa.toml power --corner tt -j 1``, CDAC and switch extracted). Slack 0.43 ns setup and 0.12 ns hold, the latches 2.22 ns of borrow to spare (``make flow``). With the comparator and the widened drivers drawn and extracted, CI on d698772 gives 69.5 uW analog and 138.1 uW in all.
   * - R27
     - Drawing the switch and comparator would drop the inter-block wire estimates with them, which moves the gain by about 2 LSB near code 970 and the model with it.
     - medium
     - The inter-block estimates stay until a top level is drawn; only the share inside a drawn block leaves.
     - gain_error_pct and the fitted top-plate capacitance recorded before and after each block lands.
     - The estimates stay in ip/jorsa_adc.sp; neither drawn block held any of them. At tt the staircase's gain error went from -1.565 % (switch and CDAC extracted, CI on ecd92ad) to -1.608 % with the comparator and its level shifter extracted, and stayed -1.608 % with the drivers extracted as well; the model's fitted top-plate capacitance went from 3548 to 3551 fF and stayed there (``signoff sim signoff/jorsa.toml staircase model --corner tt --samples 0``, and the same with a copy of the configuration without the drivers' layout key). At ss_cold the gain error went from -1.507 % to -1.553 % and the capacitance from 3854 to 3858 fF with both blocks. No staircase code moved by more than 1 LSB from commit 3ef8340's.
   * - R28
     - The isolated p-wells of the sampling switch and the relief device have no junctions in any simulated netlist, although the kit's isolbox is in every header's diode library. About 60 to 97 fF of p-well junction is missing from each well.
     - medium
     - jorsa_bootstrap brings both wells out as ports (SWITCH_WELL, RELIEF), labelled on metal, and the wrapper jorsa_sampler (ip/jorsa_sampler.sp) hangs the kit's isolbox on each at the drawn sizes (13.3 x 8.5 um and 11 x 11.5 um). The top level, the bootstrap bench and the model's characterisation use the wrapper. Magic still extracts no isolbox, which is why the junctions sit one level above the drawn cell.
     - Bootstrap bench and model bench at tt, ss_cold and ff_hot before and after (design failures, "Isolated wells without their junctions").
     - Pedestal spread 10.98 to 12.29 mV at tt, 9.97 to 11.20 mV at ss_cold and 12.50 to 14.03 mV at ff_hot; relief peak 1.445 to 1.410, 1.525 to 1.506 and 1.354 to 1.304 V; Ron 38.4 to 39.6, 49.3 to 51.2 and 37.5 to 38.5 ohm; model SFDR near Nyquist 67.18 to 66.78, 66.40 to 65.67 and 64.53 to 63.17 dB, SNDR near fs/10 59.35 to 59.32, 59.45 to 59.16 and 58.71 to 58.43 dB (extracted CDAC and switch, the bench with one switch on a buf_2 as it then stood). The open row isolated_well_junction left signoff/pending.
   * - R29
     - OpenSTA's logic power (221 uW) took its activity from the ports only, where the same routed logic on transistors drew 132 uW.
     - medium
     - Activity from a gate-level simulation of the routed netlist (tests/logic/jorsa_power_tb.sv, every cell pin annotated), and the two figures reconciled.
     - ``flow/logic_power.sh`` and ``signoff sim benches/records.toml power_routed --corner tt -j 1``.
     - At tt, the routed logic on transistors draws 45.2 uW in the whole converter (``power_routed``, at reltol 1e-4, see the design failures), OpenSTA gives 68.6 uW with the gate-level activity and 49.3 uW without the default internal-power groups that it counts on top of the conditional ones. The logic before gives 132.6 uW on transistors (the same deck on its netlist), 243.4 uW and 148.8 uW. OpenSTA's own figure is 52 % and 84 % high, nearly all of it the double count of the flip-flops' clock-pin energy, and without it the two agree within 9 % and 12 %. The row keeps OpenSTA's own figure, which errs high.
   * - R30
     - layout/kit_rules.py counted the p+ taps inside the isolated wells as substrate ties for LU.b.
     - low
     - Taps under nBuLay no longer count as substrate ties, and N+ inside an isolated well must reach a tap of that same well.
     - tests/test_kit_rules.py: a tap inside an isolated well that must not count, the same tap outside, which must.
     - Pass (``make test``); the old script fails both new tests. ``make layout`` passes on the CDAC and the switch.
   * - R31
     - The stress rows came from a bench that drove one switch from a buf_2 on VDD. In the converter a buf_4 on DVDD drives both switches and 10 fF, and there the relief device peaked at 1.552 V (P) and 1.550 V (N) at ss, -40 C, 1.32 V, over the 1.55 V rows.
     - medium
     - The bootstrap bench drives both switches as the converter does, each input at its absolute maximum in turn, and the wells' junctions of R28 slow the relief node.
     - benches/converter_stress.sp (four conversions of the whole converter at each input's absolute maximum) at ss_cold and ss_cold_high, recorded, beside the bootstrap bench at the same corners.
     - With the wells, in the converter 1.502 V (P) and 1.498 V (N) at ss_cold and 1.524 and 1.520 V at ss, -40 C, 1.32 V; the bench reads 1.506 and 1.518 V there (``signoff sim crossings/jorsa_crossings.toml converter_stress`` and ``bootstrap --corner ss_cold,ss_cold_high``, extracted). Both sides hold 1.55 V.
   * - R32
     - DVDD was never simulated apart from VDD, though it is a pin of its own with the same range.
     - low
     - Every corner carries dvdd; the fixture feeds DVDD, CLK and EN from it, and the logic's bridges and the measurement read logic levels at half of it. The powerdown row sweeps vdd at each corner with DVDD at the corner's dvdd, which puts VDD at 1.08 V under DVDD at 1.32 V at ff_hot. That case showed the comparator's outputs at VDD driving a buf_1 on DVDD partly on (2.396 uA against 2 uA), and the outputs now reach DVDD through a level shifter of their own (ip/jorsa_comparator_shifter.sp).
     - Four crossings with DVDD at one end of the range and VDD at the other, both ways, at ss, -40 C and ff, 85 C (crossings/jorsa_crossings.toml), for the bootstrap and wakeup benches; the powerdown row at ff_hot.
     - Bootstrap: relief peak at most 1.516 V, Ron at most 51.5 ohm, every row held (``signoff sim crossings/jorsa_crossings.toml bootstrap --corner ss_cold_dvdd_high,ss_cold_dvdd_low,ff_hot_dvdd_high,ff_hot_dvdd_low``, extracted). Wakeup: first code 205.76 to 205.86 ns, at most 1 LSB from the settled code, lowest top plate 0.030 V (``signoff sim crossings/jorsa_crossings.toml wakeup`` at the same corners, extracted, on the final netlist). Power-down at ff_hot with the shifter: 1.891 uA at VDD 1.08 V and 1.978 uA at 1.32 V.
   * - R33
     - The model took the comparator offset at the first decision's common mode only, while the plain groups decide up to about 80 mV lower.
     - low
     - Five seeds measured at four common modes each in one session; the shift reached 0.67 LSB, so the model's offset now follows the top plates' common mode with a slope for each seed, from the first decision's threshold at two plate common modes (0.6 and 0.52 V) in the converter's own netlist. With it the model's DNL reached 0.897 LSB at tt seed 20, over the 0.8 LSB row, and a longer latch pair in the comparator did not bring it back (design failures, "DNL over 0.8 LSB at some seeds"). The plain groups 16, 4 and 1 now rise on the lower side while 32, 8 and 2 fall on the higher side, which halves the common mode's excursion over a conversion.
     - Offset bench's fixture at 0.595, 0.56, 0.52 and 0.51 V, seeds 1 to 5 at tt and ss_cold (design failures, "Comparator offset moves with the common mode"); ``test_offset_that_falls_with_the_common_mode_only_raises_codes``.
     - Shifts from 0.595 to 0.51 V between -1.575 and +0.744 mV (-0.67 to +0.32 LSB); seeds 2 and 3 move by more than 0.25 LSB at both corners. With the alternating plain groups the CM drop is 37.2 mV at every corner and the model's DNL over the 20 tt seeds at most 0.615 LSB (seed 20), INL 0.551 LSB (``signoff sim signoff/jorsa.toml model --corner tt --samples 20``, CDAC and switch extracted); make model's three corners are in doc/corners.md.
   * - R36
     - Power-down at ff_hot and 1.32 V with mismatch: 1.974 uA on the nominal netlist, and over 2 uA at most seeds.
     - high
     - The gated logic supply of the next work cuts the logic's leakage out. Until then the miss is listed in signoff/pending.
     - powerdown bench over the 20 fixed seeds at ff_hot and 1.32 V (``make mc``).
     - 2.002 to 2.053 uA, every one of the 20 seeds over 2 uA, worst seed 12 (``make mc``: ``signoff sim signoff/jorsa.toml powerdown --corner ff_hot -j 8 --samples 20 --at vdd=1.32``, CDAC and switch extracted with the wells, routed logic on transistors, on the final netlist with the comparator's level shifter). The nominal netlist reads 1.991 uA. The item stays in signoff/pending until the gated logic supply lands.
   * - R34
     - Sign-off cost more than CI can hold: 5237 s of wall time on 8 cores on commit 947b9c9 and about 545 core-minutes of benches on 3ef8340, with characterisations cached and shared between benches.
     - high
     - Each model parameter from the converter's own netlist in one run with no cache; the power bench's logic in d_cosim with OpenSTA's figure for the logic; power-down averaged over 200 ns once settled; the comparator's offset search halved to its row's resolution; the boot-capacitor fault caught by bootstrap_ron.
     - .ci/run prints its wall time and the core-minutes of every bench and planted fault (benches/cost.py): at most 30 minutes and 150 core-minutes.
     - 106.7 core-minutes for the benches and faults of signoff/jorsa.toml (35.1 for 23 characterisations at 1.53 a run, 30.5 for three staircases) and 1157 s on a clean clone of commit ecd92ad (``signoff run signoff/jorsa.toml -j 6``, no core holding two runs, ``benches/cost.py``), against about 545 core-minutes and 4874 s on 3ef8340. ``.ci/run`` on that clean clone took 1586 s beside other work; CI's own run of 8f7ec85 took 986 s. The table is in the README's section Cost. ci_wall_time left signoff/pending.
   * - R37
     - The staircase at ss_cold and fixed seed 2 stopped on "Timestep too small" at the internal gate node of a thick-oxide decoupling device, so make mc could not give its 20-seed record.
     - medium
     - DVDD decoupled, which moved the stop from seed 2 to seed 16; MIM-only decoupling ran seed 16 through at 37 % more iterations in every converter deck and was not kept; the thick-oxide devices now have 20 fingers of 50 um in place of 100 of 10 um, which makes the pole of their gate resistance 25 times slower at the same capacitance (design failures, "DVDD rang at every logic edge" and "Staircase stopped at seed 16").
     - Staircase over 20 fixed seeds at ss_cold (``make mc``), every seed finishing.
     - 19 of 20 seeds ran through, each seed's model within 1 LSB of its transistors, code error 0.588 to 0.840 LSB (``signoff sim signoff/jorsa.toml staircase --corner ss_cold -j 8 --samples 20``, CDAC and switch extracted). Seed 16 stopped at 3.325 us at xdecvref4's gate node. With 20-finger devices seed 16 alone runs through all 32 levels, within 1 LSB of its model (make mc's deck of that seed, run by hand). make mc over the 20 seeds waits for the next netlist, so the item stays in signoff/pending.
   * - R35
     - The model's SFDR near Nyquist at ff_hot was never set beside the transistors'. Without the wells, 64 samples at 31/64 fs gave 66.9 dB on transistors against the model's 64.5 dB.
     - medium
     - The same comparison on the final netlist, with the wells of R28, and a like-for-like check of the model on the transistors' own samples: the model's testbench starts its sine at a given phase, so it converts the same 64 inputs as the transistor deck.
     - benches/sine_nyquist.sp (64 conversions of a -1 dBFS sine over 31 cycles, recorded by ``make corners``) and the model at ff_hot.
     - Transistors: SNDR 57.37 dB, SFDR 61.33 dB, the third harmonic the largest spur (``signoff sim benches/records.toml sine_nyquist --corner ff_hot``, CDAC and switch extracted with the wells, before the comparator's level shifter went in). Model at ff_hot, 8192 points: SFDR 64.93 dB. The model, started at the deck's phase (11.8 degrees in its own time) with its noise off, converts the same 64 samples within 1 LSB of the transistors at every sample, and its own 64-point SFDR reads 63.42, 64.51 and 66.10 dB at 11.7, 11.8 and 11.9 degrees, so a 64-sample record cannot decide 1 dB. A fit of the transistors' held plates at the first decision against the model's pedestal and tracking leaves a sampling instant that moves with the input (64 ps/V^2), which alone puts the third harmonic near -71 dBc. Neither view is shown wrong at that level. On the final netlist, with the comparator's level shifter, the longer latch pair, the alternating plain groups and DVDD's decoupling, the transistors give SNDR 57.83 dB and SFDR 62.54 dB (the same command on commit b492ecd, extracted). The stretch row keeps its pending line with the transistors' figure beside the model's.
