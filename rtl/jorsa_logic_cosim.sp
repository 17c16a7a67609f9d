* Jorsa SAR logic, d_cosim view (Verilator, built into build/cosim by make setup)

* A behavioural view draws no supply current, so DVDD and DVSS only set the pins' list here.
* The bridges give the kit cells behind them 50 ps edges.

.subckt jorsa_logic CLK EN CMP SAMPLE CMPCLK DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE
+ DVDD DVSS
ain [CLK EN CMP] [clk_d en_d cmp_d] jorsa_in_bridge
alogic [en_d cmp_d clk_d] [done_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+ sample_d cmpclk_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+ dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d] jorsa_sar_cosim
aout [done_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+ sample_d cmpclk_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+ dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d]
+ [DONE DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ SAMPLE CMPCLK DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0] jorsa_out_bridge
.model jorsa_sar_cosim d_cosim simulation="$ROOT/build/cosim/jorsa_cosim.so" delay=10p
.model jorsa_in_bridge adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=10p fall_delay=10p
.model jorsa_out_bridge dac_bridge out_low=0 out_high={dvdd} t_rise=50p t_fall=50p
.ends jorsa_logic
