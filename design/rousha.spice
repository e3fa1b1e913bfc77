* ---------------------------------------------------------------
* rousha.spice  sample-and-hold top level with wire loads
* ---------------------------------------------------------------
* rousha_open is the whole circuit with its op-amp outputs split from the
* output nets and its floating nodes brought out, so that loop and noise
* testbenches can break the loop and tie the nodes that float at DC.
* rousha closes it. Every capacitor here is an estimated wire load between
* blocks or out to the next stage, not a device. The wiring inside
* sha_core comes from its extracted layout.

.subckt rousha_open inp inn outp outn p1n p1nb p1d p1db vcm iref clk avdd avss
+ aoutp aoutn sump sumn cmfb csp csn

* ---------------------------------------------------------------- blocks
xbias     iref vbp vbpc vbn vbnc avdd avss                                     bias
xcore     inp inn outp outn aoutp aoutn sump sumn cmfb csp csn vcm
+         vbp vbpc vbn vbnc p1 p1b p2 p2b p2e p2eb avdd avss                   sha_core
xclkgen   clk p1 p1b p2 p2b p2e p2eb p1n p1nb p1d p1db avdd avss               clkgen

* ---------------------------------------------------------------- wire loads between blocks, estimates
* Metal2 and Metal3 are taken at about 0.17 fF/um and 0.18 fF/um, the
* kit's routing estimates for minimum-width lines among neighbours.
* bias lines, bias to sha_core
cwvbp     vbp    avss  30f    $ about 180 um of Metal2
cwvbpc    vbpc   avss  30f    $ about 180 um of Metal2
cwvbn     vbn    avss  30f    $ about 180 um of Metal2
cwvbnc    vbnc   avss  30f    $ about 180 um of Metal2
* clock lines, clkgen to the switch rows
cwp1      p1     avss  60f    $ about 350 um of Metal2
cwp1b     p1b    avss  60f    $ about 350 um of Metal2
cwp2      p2     avss  60f    $ about 350 um of Metal2
cwp2b     p2b    avss  60f    $ about 350 um of Metal2
cwp2e     p2e    avss  60f    $ about 350 um of Metal2
cwp2eb    p2eb   avss  60f    $ about 350 um of Metal2
* next-stage clock lines, clkgen past sha_core to the next stage's switches
cwp1n     p1n    avss  70f    $ about 400 um of Metal3
cwp1nb    p1nb   avss  70f    $ about 400 um of Metal3
cwp1d     p1d    avss  70f    $ about 400 um of Metal3
cwp1db    p1db   avss  70f    $ about 400 um of Metal3
* vcm, pin to sha_core and on to the next stage's vcm switches
cwvcm     vcm    avss  50f    $ about 500 um of 2 um Metal3 at 0.1 fF/um

.ends rousha_open

.subckt rousha inp inn outp outn p1n p1nb p1d p1db vcm iref clk avdd avss
xtop      inp inn outp outn p1n p1nb p1d p1db vcm iref clk avdd avss
+         outp outn sump sumn cmfb csp csn                                      rousha_open
.ends rousha
