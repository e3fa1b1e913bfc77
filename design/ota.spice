* ---------------------------------------------------------------
* ota.spice  folded-cascode op-amp, PMOS input
* ---------------------------------------------------------------
* Both sink halves and the nmos cascodes are copied 1:28 by the replica
* in bias.spice, so finger widths here must not change without it.

.subckt ota inp inn outp outn cmfb vbp vbpc vbn vbnc avdd avss

* ---------------------------------------------------------------- input pair
xtail  tail   vbp    avdd   avdd   sg13_hv_pmos  w=504u   l=1u     ng=56  ; 1.59 mA at tt, 56 bias-unit fingers, 9u fingers as in the replica
xinp   foldn  inp    tail   tail   sg13_hv_pmos  w=780u   l=0.4u   ng=78  ; gm/Id 10.6 at 0.79 mA, hold settling at ss 85 C
xinn   foldp  inn    tail   tail   sg13_hv_pmos  w=780u   l=0.4u   ng=78  ; as xinp

* ---------------------------------------------------------------- folded sinks
xsbp   foldp  vbn    avss   avss   sg13_hv_nmos  w=84u    l=1u     ng=14  ; 0.83 mA at 0.44 V overdrive, sink gm well below the pair for noise
xscp   foldp  cmfb   avss   avss   sg13_hv_nmos  w=84u    l=1u     ng=14  ; cmfb half
xsbn   foldn  vbn    avss   avss   sg13_hv_nmos  w=84u    l=1u     ng=14  ; as xsbp
xscn   foldn  cmfb   avss   avss   sg13_hv_nmos  w=84u    l=1u     ng=14  ; as xscp

* ---------------------------------------------------------------- nmos cascodes
xncp   outp   vbnc   foldp  avss   sg13_hv_nmos  w=840u   l=1.5u   ng=28  ; long for gain, vdss 0.21 V leaves 0.2 V at 1.0 V out at ss 85 C
xncn   outn   vbnc   foldn  avss   sg13_hv_nmos  w=840u   l=1.5u   ng=28  ; as xncp

* ---------------------------------------------------------------- pmos loads
xpcp   outp   vbpc   srcp   avdd   sg13_hv_pmos  w=280u   l=0.5u   ng=28  ; vdss 0.27 V leaves 0.25 V at 2.0 V out at ss 85 C
xpcn   outn   vbpc   srcn   avdd   sg13_hv_pmos  w=280u   l=0.5u   ng=28  ; as xpcp
xpsp   srcp   vbp    avdd   avdd   sg13_hv_pmos  w=280u   l=1u     ng=28  ; 0.86 mA, 28 bias units, 0.42 V overdrive
xpsn   srcn   vbp    avdd   avdd   sg13_hv_pmos  w=280u   l=1u     ng=28  ; as xpsp

* ---------------------------------------------------------------- output load
xclp   outp   avss   cap_cmim      w=25u    l=25u             ; 0.94 pF, cuts the hold noise bandwidth
xcln   outn   avss   cap_cmim      w=25u    l=25u             ; as xclp

.ends ota
