* ---------------------------------------------------------------
* ota.spice  folded-cascode op-amp, PMOS input
* ---------------------------------------------------------------
* Both sink halves and the nmos cascodes are copied 1:24 by the replica
* in bias.spice, so finger widths here must not change without it.

.subckt ota inp inn outp outn cmfb vbp vbpc vbn vbnc avdd avss

* ---------------------------------------------------------------- input pair
xtail  tail   vbp    avdd   avdd   sg13_hv_pmos  w=432u   l=1u     ng=48  ; 1.35 mA at tt, 48 bias-unit fingers, 9u fingers as in the replica
xinp   foldn  inp    tail   tail   sg13_hv_pmos  w=780u   l=0.4u   ng=78  ; gm/Id 10 at 0.67 mA, hold settling at ss 85 C
xinn   foldp  inn    tail   tail   sg13_hv_pmos  w=780u   l=0.4u   ng=78  ; as xinp

* ---------------------------------------------------------------- folded sinks
xsbp   foldp  vbn    avss   avss   sg13_hv_nmos  w=72u    l=1u     ng=12  ; 0.71 mA at 0.44 V overdrive, sink gm well below the pair for noise
xscp   foldp  cmfb   avss   avss   sg13_hv_nmos  w=72u    l=1u     ng=12  ; cmfb half, 0.22 pF of gate
xsbn   foldn  vbn    avss   avss   sg13_hv_nmos  w=72u    l=1u     ng=12  ; as xsbp
xscn   foldn  cmfb   avss   avss   sg13_hv_nmos  w=72u    l=1u     ng=12  ; as xscp

* ---------------------------------------------------------------- nmos cascodes
xncp   outp   vbnc   foldp  avss   sg13_hv_nmos  w=720u   l=1.5u   ng=24  ; long for gain, vdss 0.21 V leaves 0.2 V at 1.0 V out at ss 85 C
xncn   outn   vbnc   foldn  avss   sg13_hv_nmos  w=720u   l=1.5u   ng=24  ; as xncp

* ---------------------------------------------------------------- pmos loads
xpcp   outp   vbpc   srcp   avdd   sg13_hv_pmos  w=240u   l=0.5u   ng=24  ; vdss 0.27 V leaves 0.25 V at 2.0 V out at ss 85 C
xpcn   outn   vbpc   srcn   avdd   sg13_hv_pmos  w=240u   l=0.5u   ng=24  ; as xpcp
xpsp   srcp   vbp    avdd   avdd   sg13_hv_pmos  w=240u   l=1u     ng=24  ; 0.73 mA, 24 bias units, 0.4 V overdrive
xpsn   srcn   vbp    avdd   avdd   sg13_hv_pmos  w=240u   l=1u     ng=24  ; as xpsp

* ---------------------------------------------------------------- output load
xclp   outp   avss   cap_cmim      w=25u    l=25u             ; 0.94 pF, cuts the hold noise bandwidth
xcln   outn   avss   cap_cmim      w=25u    l=25u             ; as xclp

.ends ota
