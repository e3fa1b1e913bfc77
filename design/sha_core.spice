* ---------------------------------------------------------------
* sha_core.spice  drawn core: op-amp, CMFB and sampler
* ---------------------------------------------------------------
* aoutp and aoutn are the op-amp outputs, drawn as pins of their own so
* that the loop testbench can break the loop between them and the output
* nets. The level above joins them to outp and outn.

.subckt sha_core inp inn outp outn aoutp aoutn sump sumn cmfb csp csn vcm
+ vbp vbpc vbn vbnc p1 p1b p2 p2b p2e p2eb avdd avss

xota      sump sumn aoutp aoutn cmfb vbp vbpc vbn vbnc avdd avss               ota
xcmfb     outp outn cmfb vcm vbn p1 p1b p2 p2b avdd avss                       cmfb
xsampler  inp inn sump sumn outp outn csp csn vcm p1 p1b p2 p2b p2e p2eb avdd avss  sampler

.ends sha_core
