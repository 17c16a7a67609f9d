* Waveforms that benches/adc_measure.py reads

.control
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
