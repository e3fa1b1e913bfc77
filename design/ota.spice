* ---------------------------------------------------------------
* ota.spice  folded-cascode op-amp, PMOS input
* ---------------------------------------------------------------
* Both sink halves and the nmos cascodes are copied 1:20 by the replica
* in bias.spice, so finger widths here must not change without it.

.subckt ota inp inn outp outn cmfb vbp vbpc vbn vbnc avdd avss

* ---------------------------------------------------------------- input pair
xtail  tail   vbp    avdd   avdd   sg13_hv_pmos  w=360u   l=1u     ng=40  ; 1.12 mA at tt, 36 bias units, 9u fingers as in the replica
xinp   foldn  inp    tail   tail   sg13_hv_pmos  w=650u   l=0.4u   ng=65  ; gm 5.6 mS at 0.56 mA at ss 85 C (gm/Id 10), cgg 0.64 pF
xinn   foldp  inn    tail   tail   sg13_hv_pmos  w=650u   l=0.4u   ng=65  ; as xinp

* ---------------------------------------------------------------- folded sinks
xsbp   foldp  vbn    avss   avss   sg13_hv_nmos  w=60u    l=1u     ng=10  ; 0.59 mA at 0.44 V overdrive, sink gm well below the pair for noise
xscp   foldp  cmfb   avss   avss   sg13_hv_nmos  w=60u    l=1u     ng=10  ; cmfb half, 0.18 pF of gate
xsbn   foldn  vbn    avss   avss   sg13_hv_nmos  w=60u    l=1u     ng=10  ; as xsbp
xscn   foldn  cmfb   avss   avss   sg13_hv_nmos  w=60u    l=1u     ng=10  ; as xscp

* ---------------------------------------------------------------- nmos cascodes
xncp   outp   vbnc   foldp  avss   sg13_hv_nmos  w=600u   l=1.5u   ng=20  ; long for gain, vdss 0.21 V leaves 0.2 V at 1.0 V out at ss 85 C
xncn   outn   vbnc   foldn  avss   sg13_hv_nmos  w=600u   l=1.5u   ng=20  ; as xncp

* ---------------------------------------------------------------- pmos loads
xpcp   outp   vbpc   srcp   avdd   sg13_hv_pmos  w=200u   l=0.5u   ng=20  ; vdss 0.27 V leaves 0.25 V at 2.0 V out at ss 85 C
xpcn   outn   vbpc   srcn   avdd   sg13_hv_pmos  w=200u   l=0.5u   ng=20  ; as xpcp
xpsp   srcp   vbp    avdd   avdd   sg13_hv_pmos  w=200u   l=1u     ng=20  ; 0.61 mA, 20 bias units, 0.4 V overdrive
xpsn   srcn   vbp    avdd   avdd   sg13_hv_pmos  w=200u   l=1u     ng=20  ; as xpsp

.ends ota
