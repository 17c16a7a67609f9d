* Whole-converter fixture: supplies, clock, source impedance and output pins. The deck gives
* EN, the input sources, the run length and the view of the logic.

.include ../ip/jorsa_adc.sp
.param vdd=1.2 vref=1.2 dvdd=1.2
.param vcm={vref/2} lsb={2*vref/1024}

* supplies through the bench's 1 ohm and 1 nH
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd_wire 1
lvdd vdd_wire VDD 1n
vvref vref_source 0 {vref}
rvref vref_source vref_wire 1
lvref vref_wire VREF 1n
vdvdd dvdd_source 0 {dvdd}
rdvdd dvdd_source dvdd_wire 1
ldvdd dvdd_wire DVDD 1n

* ngspice's default trapezoidal steps. Gear steps with a looser charge tolerance ran faster
* but stopped on "timestep too small" in the middle of a comparator decision (staircase at
* ss_cold, sine at tt); trapezoidal steps ran both through. See the design failures.
.options method=trap klu
* KLU in place of the default sparse solver: with the mapped logic on transistors the
* powerdown deck at ss_cold spent 35 times longer factoring than at tt and timed out.

* 80 MHz clock, rising edges at multiples of 12.5 ns
vclk CLK 0 pulse(0 {dvdd} 0 100p 100p 6.15n 12.5n)

* input through 200 ohm per side
rinp sinp INP 200
rinn sinn INN 200

xadc INP INN CLK EN DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE VDD VREF 0 DVDD 0
+ jorsa_adc

* output pins
cdout9 DOUT9 0 50f
cdout8 DOUT8 0 50f
cdout7 DOUT7 0 50f
cdout6 DOUT6 0 50f
cdout5 DOUT5 0 50f
cdout4 DOUT4 0 50f
cdout3 DOUT3 0 50f
cdout2 DOUT2 0 50f
cdout1 DOUT1 0 50f
cdout0 DOUT0 0 50f
cdone DONE 0 50f

.save v(DONE) v(DOUT9) v(DOUT8) v(DOUT7) v(DOUT6) v(DOUT5) v(DOUT4) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)
+ v(xadc.SAMPLE) v(xadc.CMPCLK) v(xadc.TOPP) v(xadc.TOPN) v(sinp) v(sinn) v(EN) v(VDD)

* The top plates float while EN is low (both sampling switches open), so the operating point
* has no DC path to them. A .nodeset there left the sine deck's operating point failing (gmin
* and source stepping both gave NaN); the initial condition pins them at VCM for the operating
* point instead. EN rises at 20 ns and the first sample overwrites it.
* The comparator's SR latch is symmetric, and the operating point can land on its metastable
* point, where both outputs sit near VDD/2 and every cell behind them draws crowbar current.
* Noise would tip it in silicon; the initial condition starts it in one state.
.ic v(xadc.TOPP)={vcm} v(xadc.TOPN)={vcm}
.ic v(xadc.CMPOUT)=0 v(xadc.CMPOUTB)={vdd}
* The isolated wells of the sampling switches have no DC path but their off transistors and
* junctions. At ss_cold and VDD 1.08 V gmin stepping carried the switch's well 1 V below VSS,
* where the kit's p-well to deep n-well diode overflowed (-6e75 A) and the operating point
* came out with VDD at 0 V. In power-down xwellhold and xdischarge hold both wells at VSS,
* so the node set starts them there; it seeds the operating point and holds nothing.
.nodeset v(xadc.xbsp.switch_well)=0 v(xadc.xbsn.switch_well)=0
.nodeset v(xadc.xbsp.relief)=0 v(xadc.xbsn.relief)=0
