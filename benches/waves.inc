* Waveforms that benches/adc_measure.py reads

* Solver settings of the decks that run the logic in d_cosim (see the design failures).
* ngspice cuts trtol from its usual 7 to 1 in any deck with XSPICE 'A' devices unless xtrtol
* sets it, and with that and abstol at 1 pA the staircase at ss_cold outran its 40 minutes in
* CI. trtol 2 and abstol 100 pA gave the same codes as before in the staircase at every corner
* and in the sine at tt; the first 0.62 us of the staircase at ss_cold took 100 s in place of
* 218 s. trtol 3 and 7 stopped on "timestep too small" in the sine or the staircase.
.options abstol=1e-10

.control
set num_threads=1
set xtrtol=2
run
let done = v(DONE)
let dout9 = v(DOUT9)
let dout8 = v(DOUT8)
let dout7 = v(DOUT7)
let dout6 = v(DOUT6)
let dout5 = v(DOUT5)
let dout4 = v(DOUT4)
let dout3 = v(DOUT3)
let dout2 = v(DOUT2)
let dout1 = v(DOUT1)
let dout0 = v(DOUT0)
let sample = v(xadc.SAMPLE)
let cmpclk = v(xadc.CMPCLK)
let topp = v(xadc.TOPP)
let topn = v(xadc.TOPN)
let vin = v(sinp) - v(sinn)
let en = v(EN)
let vdda = v(VDD)
set wr_singlescale
set wr_vecnames
wrdata waves.txt done dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 sample cmpclk topp topn vin en vdda
.endc
