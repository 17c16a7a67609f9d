# Jorsa

Jorsa is a 10-bit, 5 MS/s differential SAR ADC hard macro on IHP SG13G2 at 1.2 V. It digitises the laser-bias, photodiode and temperature monitor voltages of an optical-link transceiver and powers down between bursts. Full scale is 2.4 V differential peak to peak, set by a 1.2 V bench reference.

The converter uses monotonic capacitor switching (Liu et al., "A 10-bit 50-MS/s SAR ADC with a monotonic capacitor switching procedure", IEEE JSSC 45(4), 2010). Its three largest capacitors are split in halves, as in the divided-capacitor DAC of the UIS thesis on a 28 nm SAR (Design of an Analog to Digital Converter in a 28 nm CMOS Process, section 3.3.1). On every decision the higher side's a half falls while the lower side's b half rises, so only the six small groups move the comparator's common mode. Of those, the 32, 8 and 2 fall on the higher side and the 16, 4 and 1 rise on the lower side, so the common mode walks down and back by at most 37.2 mV over a conversion, where letting all six fall took it down 72.8 mV. With DN8 typed as DP8 on the P side's 128b driver, the planted fault, it falls 183.7 mV (`signoff sim signoff/jorsa.toml cmdrop --corner tt`, CDAC and switch extracted, on the project and on a patched copy).

## Block diagram

```
          +----------------+  TOPP  +-----------------------+
INP -200R-| bootstrap (P)  |---+----| CDAC P, 512 x 6.3 fF  |<-- BP[11:0] <-- drivers P <--+
          +----------------+   |    +-----------------------+                             |
                               +----> comparator --> CMPOUT --> kit buffer --+            |
                               +---->  StrongARM                              |            |
          +----------------+   |    +-----------------------+                 v            |
INN -200R-| bootstrap (N)  |---+----| CDAC N, 512 x 6.3 fF  |<-- BN[11:0]   SAR logic ---->+
          +----------------+  TOPN  +-----------------------+   <-- drivers N <-- down_p, down_n
                 ^ SAMPLE                                         CLK, EN --> logic --> DOUT[9:0], DONE
VREF --> drivers' supply and 46 pF of thick-oxide and MIM decoupling; VDD: 23 pF of the same
DVDD, DVSS --> the logic and every kit cell that it drives
```

The input is sampled on the top plates. The first decision needs no switching. Each later decision moves one group: for the split groups (128, 64 and 32 units, each as halves a and b) both sides move, for the six plain groups only one side moves, the higher side's 32, 8 or 2 falling and the lower side's 16, 4 or 1 rising. While tracking, the a halves, the plain groups 32, 8 and 2 and the fixed unit sit at VREF, and the b halves and the plain groups 16, 4 and 1 at VSS.

| Block | File | Notes |
|---|---|---|
| Bootstrapped switch | `ip/jorsa_bootstrap.sp`, `layout/jorsa_bootstrap.py` | one per side, 20 um switch in an isolated p-well that follows the input in track, 1.7 pF MIM boot capacitor, 40 um stress-relief device in an isolated p-well of its own; drawn by a klayout.db script and simulated extracted |
| Switch with its wells | `ip/jorsa_sampler.sp` | the drawn switch with the kit's isolbox junctions on its two isolated wells, at the drawn sizes, since Magic extracts no isolbox; the top level, the bootstrap bench and the model use it |
| CDAC | `ip/jorsa_cdac.sp`, `layout/jorsa_cdac.py` | both sides, 2 x 512 unit cap_cmim, each its own instance; schematic typed out by `ip/gen_cdac.py`, drawn by a klayout.db script and simulated extracted |
| Drivers | `ip/jorsa_drivers.sp`, `layout/jorsa_drivers.py` | one side: 12 inverters on VREF, each behind a VDD-to-VREF level shifter, sized for the extracted array's bottom-plate parasitics; drawn by a klayout.db script as a row of 6 um slices whose outputs leave the block's upper edge at the array's 1 um bus pitch and in its bus order, B128A outermost, so the N side takes the block mirrored; simulated extracted |
| Comparator | `ip/jorsa_comparator.sp`, `layout/jorsa_comparator.py` | StrongARM latch, NMOS input pair of 5/0.4 um, latch NMOS of 3/0.26 um, SR latch; drawn mirrored about one axis, the pair in common centroid on two rows of 1.25 um fingers with dummies at both ends, and simulated extracted |
| Comparator level shifter | `ip/jorsa_comparator_shifter.sp`, `layout/jorsa_comparator_shifter.py` | brings the comparator's outputs from VDD to DVDD, where the logic's kit cells take them, because the two supplies may sit at opposite ends of their range; drawn and simulated extracted |
| Top level | `ip/jorsa_adc.sp` | blocks, kit cells between logic and analog, VREF and VDD decoupling, estimated wire loads outside the array |
| Conversion control | `rtl/jorsa_sar.sv` | Gray-code cycle counter, a latch for each decision, split-half decode, EN sequencing, DOUT and DONE; placed and routed on sg13g2_stdcell by `make flow` for the powerdown and power benches, run through d_cosim elsewhere (`rtl/jorsa_logic_cosim.sp`) |

## Conversion control

The logic spends most of its power in clock pins, so it is built to clock as few of them as it can. At 80 MHz a flip-flop's clock pin costs about 2 uW whether its data moves or not, and each SAR decision is written only once a conversion. Only the 4-bit cycle counter, SAMPLE and DONE are clocked in every cycle. Everything else is either decoded from the counter or clocked behind a kit gate that passes one edge a conversion.

| Clock sinks | Before | Now | Toggling in every cycle |
|---|---|---|---|
| Counter, SAMPLE, DONE, comparator phase | 7 flip-flops | 6 flip-flops | yes |
| Reset synchroniser | 2 flip-flops | 2 flip-flops behind an OR with ready | no, held high once ready |
| Decided mask | 9 flip-flops | none, decoded from the counter | |
| Decisions | 9 flip-flops | 9 latches, each open for one low phase a conversion | no |
| DOUT | 10 flip-flops | 10 flip-flops behind an OR gate | no, one edge a conversion |

The counter runs in Gray code, holding the code of cycle + 1, so exactly one bit moves at each edge and the reset state (cycle 15) is zero. The mask of decided bits is then a read-once function of the counter bits and ready (for example, bit 0's mask is `ready & step[3] & ~step[2] & ~step[1]`, high in cycles 13 and 14). A single moving input reaches such a function by one path, so a mask moves at most once an edge and leaves no runt on a bottom-plate control. `flow/check_decode.py` checks this on the routed netlist: every net behind a DP or DN port must be reached from each register in one sense only, both sides of a bit must come from one latch that takes cmp, and ready low (or the counter at zero) must hold every control low whatever the other inputs do.

Decision k is made while CLK is low in cycle 12 - k. Its latch is open for exactly that low phase (a NOR2B of the gated clock and the counter's decode), so it closes on the same rising edge that used to capture the decision in a flip-flop, and its mask rises after that edge with the latch already still. DOUT's flip-flops sit behind an OR of the gated clock and a hold signal, which the counter lowers during cycle 13, so they see the one rising edge that ends the LSB's decision. The ORs hold their clock high while their enable moves, which only happens after a rising edge, and OpenSTA times both kinds of gate with its clock-gating checks. The pin's AND of CLK and EN stays the only load on CLK, and the reset structure is unchanged: EN clears the synchroniser, whose output holds every other register in reset.

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | analog in | 0 to 1.2 V each around a 0.6 V common mode, driven through 200 ohm per side |
| VREF | supply | bench reference, 1.2 V at every corner |
| VDD, VSS | supply | analog, 1.08 to 1.32 V, decoupled on chip |
| DVDD, DVSS | supply | the logic and the kit cells that it drives, same range as VDD, kept apart so that the logic's clock-edge current does not bounce the comparator, bootstraps and level shifters |
| CLK | in | 80 MHz; one conversion is 16 cycles |
| EN | in | high to convert, low for power-down; asynchronous |
| DOUT[9:0] | out | offset binary, 0 at negative full scale; valid while DONE is high |
| DONE | out | high for one cycle when DOUT holds a new code |

DOUT clears as soon as EN falls, because every register is held in reset in power-down. A controller must therefore capture DOUT while DONE is high, before it lowers EN: a DOUT of 0 read after EN fell is the reset value, not a reading. The first DONE comes 16 to 17 clock edges (about 206 ns) after EN rises.

## Results

The CDAC, the bootstrapped switch, the comparator with its level shifter and the drivers are drawn, and every bench that holds them simulates their extracted layouts. The logic runs in d_cosim except in the powerdown bench and the power record, which run its routed netlist on transistors. The model is characterised at each corner and seed on that same netlist. 

`doc/datasheet.md` and the sections Corners and Crossings of `doc/corners.md` still hold records made before the switch was drawn (see `signoff/pending`); the sections Model and Mismatch there were made on the final netlist. The table below gives the figures on the final netlist and names the run behind each. "CI" is `signoff run signoff/jorsa.toml` as `.ci/run` ran it on a clean clone of commit d698772, with the comparator, its level shifter and the drivers drawn and extracted and the logic of 6 flip-flops, whose run folders hold every corner's figures. "make model" and "make mc" are the records of those targets in `doc/corners.md`, made on commit 8f7ec85, whose decoupling devices had 100 fingers where they now have 20 of the same capacitance.

| Figure | Limit | tt | ss_cold | ff_hot | Source and run |
|---|---|---|---|---|---|
| SNDR near fs/10, -1 dBFS, 8192 points | at least 56 dB | 59.51 dB | 59.64 dB | 58.59 dB | model, CI (model, nominal) |
| SNDR near fs/10, worst of 20 fixed mismatch seeds | at least 56 dB | 58.10 dB | 58.13 dB | 57.57 dB | model, make model, before the comparator and drivers were drawn |
| DNL, worst of 20 fixed mismatch seeds | at most 0.8 LSB | 0.641 LSB (seed 2) | 0.539 LSB | 0.640 LSB | model; tt from CI, ss_cold and ff_hot from make model before the comparator and drivers were drawn |
| INL, worst of 20 seeds (stretch) | at most 0.8 LSB | 0.537 LSB (seed 7) | 0.604 LSB | 0.569 LSB | model; tt from CI, ss_cold and ff_hot from make model before the comparator and drivers were drawn |
| SFDR near Nyquist, 8192 points (stretch) | at least 66 dB | 67.88 dB | 66.93 dB | 64.15 dB, not met | model, CI (model, nominal) |
| SNDR and SFDR near Nyquist, 65536 points | reported | 59.21 / 66.80 dB | 59.37 / 66.04 dB | 58.50 / 64.88 dB | model, make model (`model_long`), before the comparator and drivers were drawn |
| Model against transistors, largest code difference over the staircase | at most 1 LSB | 1 LSB | 1 LSB | 1 LSB | model and extracted, CI (staircase) |
| The same over 20 fixed mismatch seeds at ss_cold | at most 1 LSB | | 1 LSB at 19 seeds | | make mc; seed 16 stopped there, and runs through with the 20-finger decoupling (`signoff/pending`) |
| Staircase code error, 32 levels | at most 1.5 LSB | 0.550 LSB | 0.519 LSB | 0.971 LSB | extracted, CI (staircase); 0.588 to 0.840 LSB over the 19 seeds of make mc before the comparator and drivers were drawn |
| Gain error, untrimmed, transistors | reported | -1.608 % | -1.553 % | -1.664 % | the same staircase runs (-1.565, -1.507 and -1.592 % before the comparator and drivers were drawn) |
| Sine SNDR, 32 samples over 3 cycles, -1 dBFS | at least 56 dB, judged at tt | 59.34 dB | | | extracted, CI (sine) |
| Sine near Nyquist, 64 samples over 31 cycles, SNDR / SFDR | reported | | | 57.83 / 62.54 dB | extracted, `signoff sim benches/records.toml sine_nyquist --corner ff_hot` on commit b492ecd |
| Comparator common-mode drop | at most 120 mV | 37.16 mV | 37.18 mV | 37.16 mV | extracted, CI (cmdrop) |
| Power at 5 MS/s: analog (VDD, VREF, DVDD kit cells) + routed logic | at most 0.4 mW, judged at tt | 0.0695 + 0.0686 = 0.138 mW | | | extracted, and OpenSTA with gate-level activity, CI (power) |
| Power-down current, VDD + DVDD + VREF, VDD at 1.08 / 1.32 V, DVDD at the corner's | at most 2 uA | 0.030 / 0.044 uA | 0.0023 / 0.0045 uA | 1.430 / 1.513 uA | extracted, routed logic on transistors, CI (powerdown) |
| The same at ff_hot and 1.32 V, 20 fixed mismatch seeds | at most 2 uA | | | 2.002 to 2.053 uA on the logic with 37 flip-flops, not met | make mc (`signoff/pending`) |
| First code after EN rises | at most 400 ns | 205.8 ns | 205.9 ns | 205.8 ns | extracted, CI (wakeup) |
| First code against the settled code | at most 2 LSB | 0 LSB | 0 LSB | 1 LSB | the same wakeup runs |
| Lowest top-plate voltage, EN dropped mid-conversion | at least -0.1 V | 0.032 V | 0.027 V | 0.045 V | the same wakeup runs |
| Comparator decision time for 1 mV | at most 2.5 ns | 0.691 ns | 1.390 ns | 0.494 ns | extracted, CI (comparator) |
| Comparator noise, rms | at most 0.8 mV | 0.254 mV | 0.166 mV | 0.357 mV | extracted, CI (comparator_noise) |
| Comparator offset, worst of 20 seeds | at most 20 mV | 9.95 mV | | | extracted, CI (comparator_offset) |
| Cells on the raw CLK, routed logic | exactly 1 | 1 | | | routed layout, `make flow` |
| Sampling switch Ron, 0 to 1.2 V | at most 60 ohm | 39.6 ohm | 51.2 ohm | 38.5 ohm | extracted, both sides driven as in the converter, CI (bootstrap) |
| Stress-relief device drain-source peak, input -0.05 to 1.25 V | at most 1.55 V | 1.410 V | 1.506 V | 1.303 V | the same bootstrap runs; 1.518 V at ss, -40 C and 1.32 V (`signoff sim crossings/jorsa_crossings.toml bootstrap --corner ss_cold_high`, extracted). The whole converter reads 1.502 and 1.524 V at ss_cold and at that crossing (`signoff sim crossings/jorsa_crossings.toml converter_stress --corner ss_cold,ss_cold_high`, extracted) |
| Largest terminal pair, boosted-gate gate to bulk waived, input -0.05 to 1.25 V | at most 1.55 V | 1.410 V | 1.506 V | 1.431 V | the same bootstrap runs |
| Ron of the drawn switch alone | at most 60 ohm | | 51.2 ohm | | extracted, `signoff run signoff/bootstrap.toml` |
| CDAC worst group weight error | at most 0.1 LSB | 0.054 LSB | 0.049 LSB | 0.059 LSB | extracted, `signoff run signoff/cdac.toml` |
| Drivers: a 128-unit decision settled to 0.25 LSB of the top plates | at most 4 ns | 2.228 ns | 3.194 ns | 1.980 ns | extracted, `signoff run signoff/drivers.toml` (1.482, 1.472 and 1.100 ns on the schematic, `signoff sim signoff/drivers.toml drivers --corner tt,ss_cold,ff_hot --schematic`) |
| Routed logic: setup and hold slack, worst of the slow and fast Liberty corners, 5 % derate, the decision latches by the borrow they have left | at least 0 ns | 0.429 and 0.117 ns (latches 2.22 ns) | | | routed layout, `make flow` |
| Routed logic: router DRC and antenna violations | 0 | 0 | | | routed layout, `make flow` |
| Logic bench around the model, reset test, wake and EN-fall tests, routed-logic tests | 0 failures | 0 | | | RTL and gate level, `make logic-test` |

Against the staircase codes of commit 3ef8340, no code moved by more than 1 LSB at any of the three corners (CI's staircase runs). With the comparator drawn, seven of the lower levels at ff_hot moved down by 1 LSB, which doubled the code error there (0.488 to 0.971 LSB), and the model, characterised on the same extracted netlist, follows within 1 LSB (its own code error 0.725 LSB). The extracted comparator reads 0.25 mV of offset at ff_hot without mismatch, and the two top plates' fitted voltage coefficients differ more than before. Eight of the 32 codes of the short sine at tt moved by 1 LSB, all outward, as the gain moved, and its SNDR went from 62.58 to 59.34 dB.

DVDD, and with it SAMPLE, has the same range as VDD, and four crossings set the two at opposite ends both ways round, at ss, -40 C and at ff, 85 C (`signoff sim crossings/jorsa_crossings.toml bootstrap --corner ss_cold_dvdd_high,ss_cold_dvdd_low,ff_hot_dvdd_high,ff_hot_dvdd_low`, extracted). Every bootstrap row holds at all four.

| Crossing | VDD / DVDD (V) | Relief peak (V) | Largest terminal pair (V) | Largest gate voltage (V) | Ron (ohm) |
|---|---|---|---|---|---|
| ss_cold_dvdd_high | 1.08 / 1.32 | 1.506 | 1.506 | 1.415 | 51.1 |
| ss_cold_dvdd_low | 1.32 / 1.08 | 1.516 | 1.516 | 1.379 | 31.7 |
| ff_hot_dvdd_high | 1.08 / 1.32 | 1.287 | 1.391 | 1.391 | 51.5 |
| ff_hot_dvdd_low | 1.32 / 1.08 | 1.300 | 1.407 | 1.407 | 38.5 |

The drawn comparator (`doc/plots/comparator_layout.png`) is mirrored about the axis between its two sides. Its input pair sits in two rows, each input on two fingers of one row and two of the other, across the axis, with a dummy at both ends of each row. The latch is drawn in columns, each NMOS under its own PMOS with their drains joined straight up on Metal1, and the integration MIMs sit either side of the pair. The table sets its own rows on the schematic beside the extracted layout, each pair of figures from `signoff sim signoff/jorsa.toml comparator comparator_noise --corner tt,ss_cold,ff_hot -j 2` with and without `--schematic`, and from `signoff sim signoff/jorsa.toml comparator_offset --corner tt --samples 20 -j 2` for the offset. The layout's decisions are slower mainly because the pair's 1.25 um fingers conduct about 30 % less than the schematic's single 5 um devices at ss_cold (doc/failures.md). `signoff run signoff/comparator.toml` holds the drawn comparator to the same 2.5 ns at ss_cold.

| Figure | Limit | tt, schematic / extracted | ss_cold | ff_hot |
|---|---|---|---|---|
| Decision time for 1 mV | at most 2.5 ns | 0.581 / 0.691 ns | 1.072 / 1.390 ns | 0.435 / 0.494 ns |
| Input-referred noise, rms | at most 0.8 mV | 0.275 / 0.254 mV | 0.182 / 0.166 mV | 0.385 / 0.356 mV |
| Integration window | reported | 0.243 / 0.327 ns | 0.581 / 0.888 ns | 0.135 / 0.172 ns |
| Offset, worst of 20 fixed seeds | at most 20 mV | 11.65 / 9.95 mV | | |
| Offset, spread of the same 20 seeds (mean and sigma) | reported | 0.91 and 5.78 / -1.06 and 3.96 mV | | |
| Offset without mismatch | reported | -0.05 / 0.05 mV | -0.05 / 0.05 mV | 0.05 / 0.25 mV |

The last row is the offset bench's deck from those runs with the kit's mismatch libraries swapped for the plain corners, run by ngspice alone, at the deck's 0.1 mV resolution. Each seed draws other devices in the two netlists, because the layout's pair has four instances a side.

The power is 134 uW against the specification's 400 uW, 65.5 uW of it analog and 68.6 uW the routed logic by OpenSTA. The logic's figure now takes its activity from a gate-level run of the routed netlist, and splits into 19.6 uW for the clock tree and its gates, 39.7 uW for the flip-flops and latches and 9.2 uW for the other gates. The same method gives the 37 flip-flops of the logic before 243.4 uW (39.4, 183.8 and 20.2 uW). OpenSTA counts a flop's clock-pin energy about twice on this kit (see the datasheet's power section), and without that the logic takes 49.3 uW, against 148.8 uW before. On transistors, the routed logic in the whole converter draws 45.2 uW, and 132.6 uW before (`signoff sim benches/records.toml power_routed --corner tt -j 1`, and the same deck on the netlist before), so OpenSTA without the double count is 9 % and 12 % above the transistors. The Walden figure of merit is 32 fJ per conversion step with the model's 9.709 effective bits at tt (doc/corners.md).

On the logic before, the macro drew 1.974 uA in power-down at ff_hot and 1.32 V against the 2 uA limit. The routed logic's leakage took 1.345 uA of it, VREF 0.175 uA and VDD 0.185 uA, most of that gate tunnelling in the two stress-relief devices. With those devices at 60 um the macro drew 2.020 uA, and three recorded attempts led to the 40 um ones (doc/failures.md). The routed logic alone, on transistors with EN low and CLK running at ff_hot and 1.32 V, now draws 0.870 uA against 1.350 uA before (a deck of the logic alone, not committed), and the whole macro 1.513 uA against 1.991 uA before (CI's powerdown at ff_hot, VDD 1.32 V): the routed logic 0.869 uA, the other kit cells on DVDD 0.270 uA, VREF 0.196 uA and VDD 0.178 uA.

Four planted faults are `[[fault]]` entries, each of which `signoff run` must see caught. The first is DN8 typed as DP8 on one side's 128b driver, which cm_drop catches (183.7 mV against 120 mV). The second is a boot capacitor drawn at a tenth of its size in both the schematic and the layout, which bootstrap_ron catches at every corner (659, 3385 and 197 ohm at tt, ss_cold and ff_hot, `signoff sim signoff/jorsa.toml bootstrap` on the patched copy, extracted). The third is two SAR bits' drivers exchanged, which logic_bench catches with 223 failed checks. The fourth is a unit left open in the layout, which the CDAC's LVS catches. `signoff/pending` lists what is still open.

## Setup and tests

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, KLayout's Python module, the IHP SG13G2 kit under `PDK_ROOT` and the sign-off command `signoff`. Three commands set it up, route the logic and run its tests:

```
make setup     # Python for the scripts, the Verilated logic for d_cosim, the model's testbench
make flow      # the routed logic, its SPICE on kit cells for the powerdown bench, and OpenSTA's inputs
make test      # script tests, the Icarus logic tests (wake, around the model, routed netlist)
```

| Target | What it runs |
|---|---|
| `make sim CORNER=tt` | the whole converter with the 32-level staircase and the short sine, codes printed |
| `make layout` | draws the CDAC, the bootstrapped switch, the comparator and its level shifter and the drivers into `build/layout/` and measures the LU.a, LU.b and wide-metal spacing rules on each |
| `make pex` | `signoff run signoff/cdac.toml`, `signoff/bootstrap.toml`, `signoff/comparator.toml` and `signoff/drivers.toml`: DRC, LVS, C-only extraction, the weight row of the drawn array, the Ron row of the drawn switch, the decision-time row of the drawn comparator and the settling row of the drawn drivers |
| `make corners` | every converter bench, the power, bootstrap and comparator benches, the flow and the logic tests at tt, ss_cold and ff_hot, the power with the routed logic on transistors at tt and the whole-converter sine near Nyquist at ff_hot (`benches/records.toml`), written into `doc/corners.md` |
| `make mc SEEDS=20` | the whole-converter staircase at ss_cold on fixed mismatch seeds, each seed's model characterised on that seed's netlist and converting the same inputs, and the power-down current at ff_hot and 1.32 V over the same seeds, written into `doc/corners.md` |
| `make model` | the model's long records at tt, ss_cold and ff_hot (65536-point FFTs, a 524288-sample histogram, `model/records.toml`) and the sign-off model bench on 20 fixed seeds at each of the three corners, written into `doc/corners.md`. A seed's characterisation and model run take about 80 s on one core at tt |
| `make flow` | the logic through the kit's OpenROAD flow into `build/flow`, then its slack at the slow and fast corners, its route violations and the cells on the raw CLK, which must be the pin's clock gate alone. A decision latch's setup slack is the borrow it has left before it closes, because OpenSTA reports a borrowing latch at zero. It writes the routed netlist as SPICE on the kit's cells with each net's routed capacitance (`build/flow/jorsa_logic.sp`); `make logic` runs `make logic-test` after it. The flow's own `make lvs` fails as installed and is not run |
| `make crossings` | the blocks' shortest benches at the crossings of the supply, temperature and process ranges (`crossings/jorsa_crossings.toml`), written into `doc/corners.md` |
| `make datasheet` | `doc/datasheet.md` and its plots in `doc/plots/`, from the records that `make corners`, `make mc` and `make model` leave in `build/record`; it stops and names the target to run for any record that is missing |

`.ci/run` installs what CI uses, builds everything (`make setup`, `make layout`, `make flow`), runs `make test` and then `signoff run` on each configuration in `signoff/`, and prints each one's wall time, then the core-minutes of every bench and planted fault (`benches/cost.py`, from the run folders' file times) and its own wall time.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it. `signoff run signoff/jorsa.toml` runs every bench at the corners tt, ss_cold and ff_hot, with the CDAC, the bootstrapped switch, the comparator with its level shifter and the drivers extracted from their layouts, and holds each figure to the locked rows. `signoff run signoff/cdac.toml` checks the drawn array alone (DRC, LVS, extraction and its group weights), `signoff run signoff/bootstrap.toml` the drawn switch alone (DRC, LVS, extraction and its Ron at ss_cold), `signoff run signoff/comparator.toml` the drawn comparator and level shifter (DRC, LVS, extraction and the decision time at ss_cold), and `signoff run signoff/drivers.toml` the drawn drivers (DRC, LVS, extraction and a 128-unit decision's settling on the extracted array at every corner, about 2 core-minutes). Only a last line of SIGNOFF PASS is signed off. Whatever is not met or not built is listed, with its reason, in `signoff/pending`, which CI prints.

### Cost

CI may take 30 minutes of wall time on 8 cores and 150 core-minutes for the benches and planted faults of every configuration together, so that a machine with 2 cores still finishes within CI's two hours. `.ci/run` prints both at its end, the core-minutes taken from each run folder's file times by `benches/cost.py`.

| Bench or fault, after | Runs | Core-minutes a run | Core-minutes |
|---|---|---|---|
| model (characterisation and records) | 23 | 1.53 | 35.1 |
| staircase | 3 | 10.17 | 30.5 |
| wakeup | 3 | 3.28 | 9.8 |
| sine | 1 | 8.74 | 8.7 |
| powerdown | 6 | 1.30 | 7.8 |
| cmdrop | 3 | 0.84 | 2.5 |
| power (logic in d_cosim, OpenSTA for the logic) | 1 | 2.03 | 2.0 |
| comparator_offset | 20 | 0.10 | 2.0 |
| bootstrap | 3 | 0.42 | 1.3 |
| flow | 1 | 1.19 | 1.2 |
| comparator | 3 | 0.27 | 0.8 |
| comparator_noise, logic | 4 | | 0.1 |
| fault: split halves wired alike (cmdrop) | 3 | 1.03 | 3.1 |
| fault: boot capacitor at a tenth (bootstrap) | 3 | 0.51 | 1.5 |
| fault: bit order swapped (logic) | 1 | 0.05 | 0.1 |
| signoff/jorsa.toml in all | | | 106.7 |

These come from `signoff run signoff/jorsa.toml -j 6` on a clean clone of commit ecd92ad, with two runs of other work beside it, so that no core held more than one run, timed by `benches/cost.py` on its run folders. It took 1157 s. The bootstrap and CDAC configurations add about 1.5 core-minutes. `.ci/run` on the same clean clone took 1586 s and printed 181.7 core-minutes, but it ran beside three other jobs with up to 12 runs on the 8 cores, which stretches every run's file times. CI's own run of commit 8f7ec85 took 986 s in all, of which 735 s for the benches of signoff/jorsa.toml and 93 s for its faults; with at most eight runs at once that is at most 110 core-minutes. With the comparator, its level shifter and the drivers drawn and extracted in every converter bench and the logic of 6 flip-flops, `.ci/run` on a clean clone of commit 591aa0d, with nothing else running, took 1092 s and printed 106.1 core-minutes for the benches and faults of all five configurations; on d698772, with one or two runs of other work beside it, it had taken 1358 s and printed 142.5.

The figures before come from a clean-clone run of 3ef8340 with eight runs at once, timed the same way. Its benches took about 545 core-minutes and 4874 s, and its planted faults about 2390 s after them.

| Bench or fault, before | Runs | Core-minutes a run | Core-minutes |
|---|---|---|---|
| model (characterisation and records) | 23 | 11.4 | 262 |
| staircase | 3 | 26.5 | 80 |
| powerdown | 6 | 10.5 | 63 |
| power (routed logic on transistors) | 1 | 45 | 45 |
| wakeup | 3 | 11.7 | 35 |
| sine | 1 | 26 | 26 |
| comparator_offset | 20 | 0.9 | 18 |
| cmdrop | 3 | 2.3 | 7 |
| fault: boot capacitor at a tenth (model) | 3 | 22 | 67 |
| fault: split halves wired alike (cmdrop) | 3 | 3 | 9 |

Most of the cut came from four changes. The model's characterisation runs the converter's own netlist once, with AC and DC operating points for the capacitances and leakage and one transient for the switch, the weights and the offset, where it ran a switch deck and three whole-converter decks. The power bench runs the logic in d_cosim and takes the logic's power from OpenSTA, as the specification's row says, while the routed logic on transistors moved to a record of `make corners`. The powerdown bench averages over 200 ns once its currents have settled, where it simulated 1.2 us. The boot-capacitor fault is caught by the switch's own Ron row instead of three model runs. DVDD's decoupling also took about a quarter of the time points out of every converter deck.

The characterisation's decks at tt seed 15, before and after:

| Deck | Simulated | Time points | Newton iterations | CPU |
|---|---|---|---|---|
| before: switch (track, hold, Ron) | 3.5 us | 9884 | 29066 | |
| before: group weights, whole converter | 1.69 us | 10084 | 31281 | |
| before: offset, coarse search, whole converter | 0.5 us | 6251 | 24929 | |
| before: offset, fine search, whole converter | 1.0 us | 12996 | 51892 | |
| before: noise (.noise and a short transient) | 4 ns | 2018 | | |
| before, all decks | 6.7 us | 41233 | 137168 | about 300 s wall on an idle core |
| after: converter (operating points, switch, weights, both offset bisections) | 4.378 us | 9546 | 37837 | 86.6 s |
| after: noise | 4 ns | 2019 | 5300 | 2.6 s |

The figures after are ngspice's own counts in the run's command.log (`make model`, that is `signoff sim signoff/jorsa.toml model --corner tt,ss_cold,ff_hot -j 8 --samples 20`, seed 15 at tt, eight runs on eight cores). The counts before come from the same seed's decks on commit 3ef8340; their CPU seconds were read on a loaded machine and are left out, and the 300 s is one whole characterisation timed on an idle core on that commit.

## Simulation notes

- The logic is the subcircuit `jorsa_logic`, with two views. The converter benches and the power bench run it through ngspice's d_cosim with Verilator (`rtl/jorsa_logic_cosim.sp`); the Verilator shim reads each port bit with a plain `int` shift, so the logic has one 3-bit input vector and one 31-bit output vector. The powerdown bench runs the routed netlist on transistors (`build/flow/jorsa_logic.sp`, written by `make flow`), because a behavioural view draws no current. It holds the clock tree's buffers, the tie cells and each net's routed capacitance to DVSS, and its cells draw DVDD through the 0 V source `vlogic`, so a bench can read the logic's own current. The fillers hold no devices.
- The power bench takes the logic's power from OpenSTA on the routed netlist (`flow/logic_power.sh`). The activity comes from Icarus running that same netlist on the kit's gate models, with our flip-flop and latch models, around the ideal model (`tests/logic/jorsa_power_tb.sv`, 64 conversions of the power deck's sine, every cell pin dumped). The bench fails if the routed logic gets a code wrong there or a pin has no activity. OpenSTA runs twice, on the typical Liberty and on a copy without the default internal-power groups that it counts on top of the conditional ones (`flow/conditional_power.py`). The first gives the row's `logic_mw` and the second `logic_conditional_mw`. The same converter with the routed logic on transistors is a record of `make corners` (`power_routed` in `benches/records.toml`), which prints the simulated logic power beside both.
- The model (`model/jorsa_adc_model.sv`) is a timed real-number SystemVerilog converter around the same `rtl/jorsa_sar.sv`. Its parameters come from `model/characterise.py`, which runs the converter's own top level at the bench's corner and seed, with the logic's outputs driven by sources on DVDD, so that a mismatch seed draws the same devices as the staircase deck. AC and DC operating points with the top plates held by the bench give each plate's capacitance over the input range and the open switch's leakage. In the same run one transient then gives every other one of seven input levels a short track with a test current for the on-resistance and every level a track without it for the pedestal, steps each logic output once at mid-scale for the group weights at the decision instant, and ends with two bisections for the plate difference at which the comparator's first decision turns, at the first decision's common mode and 80 mV below it. The model takes the first as its offset and the slope between the two as the offset's dependence on the common mode. The noise is the comparator's `.noise` estimate on the noise bench's own deck. Every bench characterises at its own corner and seed, in about 85 s of CPU at tt, and keeps nothing for another. The model runs in Verilator for its records (0.25 s for 8192 conversions) and in Icarus inside the self-checking logic bench.
- Whole-converter decks use trapezoidal integration and the KLU solver. Gear integration with a loosened charge tolerance stopped on "timestep too small" in the middle of a comparator decision, and the default sparse solver timed out on the powerdown deck at ss_cold (see the design failures).
- The drivers bench (`benches/drivers.sp`) runs both sides' drivers, wired and supplied as in the top level, on the extracted array, and reads the differential top plates after DP8 and then DN8 rises. The settled level is read 30 to 38 ns after each edge, and the deck gives no figure if the plates still move there.
- The decks run at ngspice's default reltol. A tt staircase and sine at reltol 1e-4 gave exactly the same codes as at the default, and took twice as long (R8 in the design review). The record of the power with the routed logic on transistors runs at 1e-4, because at the default it stopped on a switch well's diode (see the design failures).
- ngspice cuts its truncation-error factor trtol from 7 to 1 in any deck with an XSPICE 'A' device, so the decks with the logic in d_cosim set it to 2 through `xtrtol`, and abstol to 100 pA, in `benches/cosim.inc`. trtol 3 and 7 stopped on "timestep too small" (see the design failures). They step at most 2 ns, which takes about a quarter of the time points out of a power-down, and the staircase at tt and ss_cold gave every code as before with it and the DVDD decoupling.
- DVDD carries 23 pF of thick-oxide decoupling like VDD. Without it the kit cells' edges rang DVDD near 16 GHz behind the bench's 1 nH, which both moved DVDD by up to 81 mV with the routed logic on transistors and set the converter decks' step.
- The top plates float while EN is low, so the converter fixture starts them at the common mode with an initial condition, and starts the comparator's SR latch in one state.
- ngspice devices are silent in a transient, so the comparator noise is an estimate from `.noise` at the integration-phase bias, weighted over the integration window.

## Repository

| Path | Contents |
|---|---|
| `ip/` | one subcircuit a file, and the CDAC's generator |
| `rtl/` | the conversion control, its d_cosim wrapper and d_cosim view |
| `flow/` | synthesis onto sg13g2_stdcell, the OpenROAD flow of the logic, its checks of the routed netlist, the writer of its SPICE netlist, and its timing and power scripts |
| `layout/` | the klayout.db scripts of the CDAC, the bootstrapped switch, the comparator and its level shifter and the drivers, the layers, PCell placement and plain shapes that the last four share (`kit_drawing.py`), their kit-rule measurements and the script that pictures them |
| `benches/` | ngspice decks, the fixture they share, the measurement scripts and the record script |
| `crossings/` | the configuration of the crossing corners, run outside CI |
| `tests/` | pytest tests of the scripts, the Icarus logic tests, planted faults |
| `signoff/` | `jorsa.toml`, `cdac.toml`, `bootstrap.toml`, `comparator.toml`, `drivers.toml`, the locked rows and corners, `pending` |
| `doc/` | design review, design failures, corners and mismatch records, plots |
