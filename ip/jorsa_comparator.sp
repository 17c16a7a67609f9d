* Jorsa StrongARM comparator with SR output latch, CLK high evaluates

* Junction areas assume 0.34 um of diffusion beyond the gate on each side of
* a single-finger device: as = ad = w*0.34u, ps = pd = 2*(w+0.34u).

.subckt jorsa_comparator INP INN CLK OUT OUTB VDD VSS

* tail
* Wide enough to drop under 50 mV in triode and leave the pair its headroom
xtail tail CLK VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair
* L = 0.4u because at 0.13u the ss, -40 C threshold (0.53 V) leaves no
* overdrive at a 0.51 V common mode. At 0.4u gm per um is as high as at
* 0.5u with 20% less gate. W = 5u gives 8 fF of gate per side in reset and
* 17 to 19 fF while evaluating.
xinputp pairp INP tail VSS sg13_lv_nmos w=5u l=0.4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xinputn pairn INN tail VSS sg13_lv_nmos w=5u l=0.4u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* integration capacitors
* About 10 fF each stretch the integration window enough to hold the noise
* under 0.4 mV rms at ff, 85 C, where it is shortest.
xintegratep pairp VSS cap_cmim w=2.5u l=2.5u
xintegraten pairn VSS cap_cmim w=2.5u l=2.5u

* regenerative latch, latchp falls when INP is higher
* The NMOS pair is 0.26 um long: their mismatch reaches the input through the pair's gain,
* which changes with the common mode, and at 0.13 um it moved the offset by up to 1.4 mV
* over a conversion, enough to add 0.4 LSB of DNL at some seeds.
xlatchnp latchp latchn pairp VSS sg13_lv_nmos w=3u l=0.26u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xlatchnn latchn latchp pairn VSS sg13_lv_nmos w=3u l=0.26u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* minimum length for regeneration speed
xlatchpp latchp latchn VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xlatchpn latchn latchp VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* precharge while CLK is low
* Small, yet the nodes are back at VDD within 0.5 ns at ss, -40 C
xprelp latchp CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpreln latchn CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xprepp pairp CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xprepn pairn CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* latch node buffers
* The SR latch loads its inputs differently in each state, which showed up
* as hysteresis above 1 mV when it sat on the latch nodes. Two inverters
* per side give the latch nodes a load that never changes. The first one is
* skewed low because at ss, -40 C the latch nodes linger near 0.53 V before
* a small input resolves.
xbufferp1n decidedp latchp VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbufferp1p decidedp latchp VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbuffern1n decidedn latchn VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuffern1p decidedn latchn VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbufferp2n setlow decidedp VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbufferp2p setlow decidedp VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuffern2n resetlow decidedn VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuffern2p resetlow decidedn VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SR latch, OUT = nand(setlow, OUTB), OUTB = nand(resetlow, OUT)
xsetp OUT setlow VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsetfeedbackp OUT OUTB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsetn OUT setlow setstack VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsetfeedbackn setstack OUTB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xresetp OUTB resetlow VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xresetfeedbackp OUTB OUT VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xresetn OUTB resetlow resetstack VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xresetfeedbackn resetstack OUT VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends jorsa_comparator
