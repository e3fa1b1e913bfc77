* ---------------------------------------------------------------
* cmfb.spice  switched-capacitor common-mode feedback
* ---------------------------------------------------------------
* Sense capacitors hold vcm - vbn between the output common mode and the
* cmfb gate. The refresh capacitors are charged to vcm - vbn in hold and
* shared with the sense capacitors in sampling, when the outputs sit at
* reset, so the hold load carries only the sense capacitors.

.subckt cmfb outp outn cmfb vcm vbn p1 p2 avss

* ---------------------------------------------------------------- sense capacitors
xcsensep  outp  cmfb  cap_cmim  w=11.5u  l=11.5u   ; 200 fF, divider 0.6 against the sink gates
xcsensen  outn  cmfb  cap_cmim  w=11.5u  l=11.5u   ; as xcsensep

* ---------------------------------------------------------------- refresh capacitors
xcrefp    rop   rgp   cap_cmim  w=8.1u   l=8.1u    ; 100 fF, one third of an error left each cycle
xcrefn    ron   rgn   cap_cmim  w=8.1u   l=8.1u    ; as xcrefp

* ---------------------------------------------------------------- charge in hold
xsrvp   rop   p1    vcm   avss  sg13_hv_nmos  w=1u  l=0.45u   ; 100 fF in 20 ns needs only kohms
xsrvn   ron   p1    vcm   avss  sg13_hv_nmos  w=1u  l=0.45u
xsrbp   rgp   p1    vbn   avss  sg13_hv_nmos  w=1u  l=0.45u
xsrbn   rgn   p1    vbn   avss  sg13_hv_nmos  w=1u  l=0.45u

* ---------------------------------------------------------------- share in sampling
xssop   rop   p2    outp  avss  sg13_hv_nmos  w=1u  l=0.45u   ; outputs at reset, near vcm
xsson   ron   p2    outn  avss  sg13_hv_nmos  w=1u  l=0.45u
xssgp   rgp   p2    cmfb  avss  sg13_hv_nmos  w=1u  l=0.45u
xssgn   rgn   p2    cmfb  avss  sg13_hv_nmos  w=1u  l=0.45u

.ends cmfb
