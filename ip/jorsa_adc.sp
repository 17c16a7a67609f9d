* Jorsa top level: front end, CDAC, drivers, comparator, supply decoupling and the SAR logic

* The logic is the subcircuit jorsa_logic, which a bench takes from one of two views: the
* d_cosim model (rtl/jorsa_logic_cosim.sp) or the routed kit cells (build/flow/jorsa_logic.sp,
* written by make flow). Every logic output reaches the analog blocks through a kit cell on
* transistors, and the comparator output is loaded by one.
*
* The logic and every kit cell that it drives sit on DVDD and DVSS, so their clock-edge current
* does not bounce the VDD of the comparator, bootstraps and level shifters.
*
* Wire loads outside the CDAC are estimates: planned route length times 0.1 fF/um (Metal2 to
* Metal4 over substrate, with neighbours), rounded up. Top plates run about 150 um from the
* array to the switch and comparator, bottom-plate nets about 40 um from driver to array, and
* logic nets about 50 um. Wiring inside the array, the switches, the comparator and its level
* shifter and the drivers comes from their extraction, and the estimates here stop at those
* blocks' edges. The drivers bring their outputs to the array's bus pitch inside the block,
* but the runs from their pins to the array and from the logic to their inputs are not drawn,
* so those estimates stay whole.

.include jorsa_sampler.sp

.subckt jorsa_adc INP INN CLK EN DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE VDD VREF VSS
+ DVDD DVSS

* logic
xlogic CLK EN CMPBUF sample_l cmpclk_l dp8_l dp7_l dp6_l dp5_l dp4_l dp3_l dp2_l dp1_l dp0_l
+ dn8_l dn7_l dn6_l dn5_l dn4_l dn3_l dn2_l dn1_l dn0_l
+ dout9_l dout8_l dout7_l dout6_l dout5_l dout4_l dout3_l dout2_l dout1_l dout0_l done_l DVDD DVSS jorsa_logic

* logic output cells (kit cells take their output first)
xbsample SAMPLE sample_l DVDD DVSS sg13g2_buf_4
xbcmpclk CMPCLK cmpclk_l DVDD DVSS sg13g2_buf_2
xbdp8 DP8 dp8_l DVDD DVSS sg13g2_buf_1
xbdp7 DP7 dp7_l DVDD DVSS sg13g2_buf_1
xbdp6 DP6 dp6_l DVDD DVSS sg13g2_buf_1
xbdp5 DP5 dp5_l DVDD DVSS sg13g2_buf_1
xbdp4 DP4 dp4_l DVDD DVSS sg13g2_buf_1
xbdp3 DP3 dp3_l DVDD DVSS sg13g2_buf_1
xbdp2 DP2 dp2_l DVDD DVSS sg13g2_buf_1
xbdp1 DP1 dp1_l DVDD DVSS sg13g2_buf_1
xbdp0 DP0 dp0_l DVDD DVSS sg13g2_buf_1
xbdn8 DN8 dn8_l DVDD DVSS sg13g2_buf_1
xbdn7 DN7 dn7_l DVDD DVSS sg13g2_buf_1
xbdn6 DN6 dn6_l DVDD DVSS sg13g2_buf_1
xbdn5 DN5 dn5_l DVDD DVSS sg13g2_buf_1
xbdn4 DN4 dn4_l DVDD DVSS sg13g2_buf_1
xbdn3 DN3 dn3_l DVDD DVSS sg13g2_buf_1
xbdn2 DN2 dn2_l DVDD DVSS sg13g2_buf_1
xbdn1 DN1 dn1_l DVDD DVSS sg13g2_buf_1
xbdn0 DN0 dn0_l DVDD DVSS sg13g2_buf_1

* output pins
xbdout9 DOUT9 dout9_l DVDD DVSS sg13g2_buf_2
xbdout8 DOUT8 dout8_l DVDD DVSS sg13g2_buf_2
xbdout7 DOUT7 dout7_l DVDD DVSS sg13g2_buf_2
xbdout6 DOUT6 dout6_l DVDD DVSS sg13g2_buf_2
xbdout5 DOUT5 dout5_l DVDD DVSS sg13g2_buf_2
xbdout4 DOUT4 dout4_l DVDD DVSS sg13g2_buf_2
xbdout3 DOUT3 dout3_l DVDD DVSS sg13g2_buf_2
xbdout2 DOUT2 dout2_l DVDD DVSS sg13g2_buf_2
xbdout1 DOUT1 dout1_l DVDD DVSS sg13g2_buf_2
xbdout0 DOUT0 dout0_l DVDD DVSS sg13g2_buf_2
xbdone DONE done_l DVDD DVSS sg13g2_buf_2

* comparator output cells
* The comparator's outputs swing to VDD, which may sit 0.24 V below DVDD, so they reach the
* logic's cells through a level shifter (a buf_1 on DVDD with its input at VDD drew 0.5 uA in
* power-down at ff_hot).
xcmpshift CMPOUT CMPOUTB cmpout_shifted cmpoutb_shifted DVDD DVSS jorsa_comparator_shifter
xbcmp CMPBUF cmpout_shifted DVDD DVSS sg13g2_buf_1
xbcmpb CMPBUFB cmpoutb_shifted DVDD DVSS sg13g2_buf_1

* sampling switches, with their isolated wells' junctions
xbsp INP TOPP SAMPLE VDD VSS jorsa_sampler
xbsn INN TOPN SAMPLE VDD VSS jorsa_sampler

* comparator
xcmp TOPP TOPN CMPCLK CMPOUT CMPOUTB VDD VSS jorsa_comparator

* CDAC
xcdac TOPP TOPN BP128A BP128B BP64A BP64B BP32A BP32B BP32 BP16 BP8 BP4 BP2 BP1
+ BN128A BN128B BN64A BN64B BN32A BN32B BN32 BN16 BN8 BN4 BN2 BN1 VREF VSS jorsa_cdac

* drivers
* On each side a split group's a half follows its own side's decision and the b half the
* other side's, so the lower side's b half rises while the higher side's a half falls. The
* plain groups 32, 8 and 2 fall on the higher side, and 16, 4 and 1 follow the other side's
* decision and rise on the lower side, so the common mode walks down and back by at most
* 37 mV over a conversion instead of falling 73 mV.
xdrvp DP8 DN8 DP7 DN7 DP6 DN6 DP5 DN4 DP3 DN2 DP1 DN0
+ BP128A BP128B BP64A BP64B BP32A BP32B BP32 BP16 BP8 BP4 BP2 BP1 VDD VREF VSS jorsa_drivers
xdrvn DN8 DP8 DN7 DP7 DN6 DP6 DN5 DP4 DN3 DP2 DN1 DP0
+ BN128A BN128B BN64A BN64B BN32A BN32B BN32 BN16 BN8 BN4 BN2 BN1 VDD VREF VSS jorsa_drivers

* reference decoupling
* Thick oxide only: thin-oxide gates on VREF would leak about 0.5 nA/um2. Short 2 um channels keep
* each device's series resistance near 37 ohm (1 GHz, typical). Gate capacitance 4.2 fF/um2 (1.2 V, typical);
* the MIM above each device adds 1.5 fF/um2, about 46 pF in all.
* 20 fingers of 50 um, not 100 of 10 um: the gate's own resistance then forms a 25 times slower
* pole with its capacitance, on which the staircase at ss_cold seed 16 stopped with 100 fingers.
* The series resistance rises from 35.1 ohm, and the capacitance (8.67 pF a device) is unchanged.
xdecvref1 VSS VREF VSS VSS sg13_hv_nmos w=1000u l=2u ng=20 as=205p ad=190p ps=1108u pd=1108u
xdecvref2 VSS VREF VSS VSS sg13_hv_nmos w=1000u l=2u ng=20 as=205p ad=190p ps=1108u pd=1108u
xdecvref3 VSS VREF VSS VSS sg13_hv_nmos w=1000u l=2u ng=20 as=205p ad=190p ps=1108u pd=1108u
xdecvref4 VSS VREF VSS VSS sg13_hv_nmos w=1000u l=2u ng=20 as=205p ad=190p ps=1108u pd=1108u
xmimvref1 VREF VSS cap_cmim w=45u l=45u
xmimvref2 VREF VSS cap_cmim w=45u l=45u
xmimvref3 VREF VSS cap_cmim w=45u l=45u
xmimvref4 VREF VSS cap_cmim w=45u l=45u

* analog supply decoupling
* The comparator, the bootstraps' charging devices, sample_bar and the level shifters' inputs
* draw a few hundred fC at each clock edge. About 23 pF (half the reference's) keeps each
* step under 20 mV; thick oxide only, as on VREF.
xdecvdd1 VSS VDD VSS VSS sg13_hv_nmos w=1000u l=2u ng=20 as=205p ad=190p ps=1108u pd=1108u
xdecvdd2 VSS VDD VSS VSS sg13_hv_nmos w=1000u l=2u ng=20 as=205p ad=190p ps=1108u pd=1108u
xmimvdd1 VDD VSS cap_cmim w=45u l=45u
xmimvdd2 VDD VSS cap_cmim w=45u l=45u

* logic supply decoupling
* The logic's clock edges come through the bench's 1 nH, and with nothing on DVDD but the cells
* it swung 46 mV down and 81 mV up at tt. About 23 pF, as on VDD, keeps it within 25 mV; thick
* oxide only, because DVDD stays up in power-down.
xdecdvdd1 DVSS DVDD DVSS DVSS sg13_hv_nmos w=1000u l=2u ng=20 as=205p ad=190p ps=1108u pd=1108u
xdecdvdd2 DVSS DVDD DVSS DVSS sg13_hv_nmos w=1000u l=2u ng=20 as=205p ad=190p ps=1108u pd=1108u
xmimdvdd1 DVDD DVSS cap_cmim w=45u l=45u
xmimdvdd2 DVDD DVSS cap_cmim w=45u l=45u

* wire loads, estimated
cwtopp TOPP VSS 15f
cwtopn TOPN VSS 15f
cwbp128a BP128A VSS 5f
cwbp128b BP128B VSS 5f
cwbp64a BP64A VSS 5f
cwbp64b BP64B VSS 5f
cwbp32a BP32A VSS 5f
cwbp32b BP32B VSS 5f
cwbp32 BP32 VSS 5f
cwbp16 BP16 VSS 5f
cwbp8 BP8 VSS 5f
cwbp4 BP4 VSS 5f
cwbp2 BP2 VSS 5f
cwbp1 BP1 VSS 5f
cwbn128a BN128A VSS 5f
cwbn128b BN128B VSS 5f
cwbn64a BN64A VSS 5f
cwbn64b BN64B VSS 5f
cwbn32a BN32A VSS 5f
cwbn32b BN32B VSS 5f
cwbn32 BN32 VSS 5f
cwbn16 BN16 VSS 5f
cwbn8 BN8 VSS 5f
cwbn4 BN4 VSS 5f
cwbn2 BN2 VSS 5f
cwbn1 BN1 VSS 5f
cwsample SAMPLE VSS 10f
cwcmpclk CMPCLK VSS 5f
cwcmpout CMPOUT VSS 5f
cwcmpoutb CMPOUTB VSS 5f
cwdp8 DP8 VSS 10f
cwdp7 DP7 VSS 10f
cwdp6 DP6 VSS 10f
cwdp5 DP5 VSS 5f
cwdp4 DP4 VSS 5f
cwdp3 DP3 VSS 5f
cwdp2 DP2 VSS 5f
cwdp1 DP1 VSS 5f
cwdp0 DP0 VSS 5f
cwdn8 DN8 VSS 10f
cwdn7 DN7 VSS 10f
cwdn6 DN6 VSS 10f
cwdn5 DN5 VSS 5f
cwdn4 DN4 VSS 5f
cwdn3 DN3 VSS 5f
cwdn2 DN2 VSS 5f
cwdn1 DN1 VSS 5f
cwdn0 DN0 VSS 5f
.ends jorsa_adc
