* ---------------------------------------------------------------
* rousha.spice  sample-and-hold top level with wire loads
* ---------------------------------------------------------------
* rousha_open is the whole circuit with its op-amp outputs split from the
* output nets and its floating nodes brought out, so that loop and noise
* testbenches can break the loop and tie the nodes that float at DC.
* rousha closes it. Every capacitor here is an estimated wire load, not a
* device, and goes away net by net once a block is drawn and extracted.

.subckt rousha_open inp inn outp outn p1n p1nb vcm iref clk avdd avss
+ aoutp aoutn sump sumn cmfb csp csn

* ---------------------------------------------------------------- blocks
xbias     iref vbp vbpc vbn vbnc avdd avss                                     bias
xota      sump sumn aoutp aoutn cmfb vbp vbpc vbn vbnc avdd avss               ota
xcmfb     outp outn cmfb vcm vbn p1 p1b p2 p2b avdd avss                       cmfb
xsampler  inp inn sump sumn outp outn csp csn vcm p1 p1b p2 p2b p2e p2eb avdd avss  sampler
xclkgen   clk p1 p1b p2 p2b p2e p2eb p1n p1nb avdd avss                        clkgen

* ---------------------------------------------------------------- wire loads, estimates
* summing nodes, shielded runs from the array to the pair
cwsump    sump   avss  100f
cwsumn    sumn   avss  100f
* outputs, op-amp to S2, S4 and the pins
cwoutp    outp   avss  100f
cwoutn    outn   avss  100f
* bias and cmfb gate lines
cwcmfb    cmfb   avss  20f
cwvbp     vbp    avss  30f
cwvbpc    vbpc   avss  30f
cwvbn     vbn    avss  30f
cwvbnc    vbnc   avss  30f
* clock lines, clkgen to the switch rows
cwp1      p1     avss  60f
cwp1b     p1b    avss  60f
cwp2      p2     avss  60f
cwp2b     p2b    avss  60f
cwp2e     p2e    avss  60f
cwp2eb    p2eb   avss  60f

.ends rousha_open

.subckt rousha inp inn outp outn p1n p1nb vcm iref clk avdd avss
xcore     inp inn outp outn p1n p1nb vcm iref clk avdd avss
+         outp outn sump sumn cmfb csp csn                                      rousha_open
.ends rousha
