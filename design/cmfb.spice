* ---------------------------------------------------------------
* cmfb.spice  switched-capacitor common-mode feedback
* ---------------------------------------------------------------
* Sense capacitors hold vcm - vbn between the output common mode and the
* cmfb gate. The refresh capacitors are charged to vcm - vbn in hold and
* shared with the sense capacitors in sampling, when the outputs sit at
* reset, so the hold load carries only the sense capacitors.
* Channel charge left on the floating plates shifts the output common
* mode one for one, so the switches at 1.5 V are transmission gates and
* the switches at vbn (about 1.06 V, where a PMOS barely conducts) are
* NMOS with half-size dummies on the opposite phase.

.subckt cmfb outp outn cmfb vcm vbn p1 p1b p2 p2b avdd avss

* ---------------------------------------------------------------- sense capacitors
xcsensep  outp  cmfb  cap_cmim  w=16.28u  l=16.28u   ; 400 fF, divider 0.7 against the sink gates
xcsensen  outn  cmfb  cap_cmim  w=16.28u  l=16.28u   ; as xcsensep

* ---------------------------------------------------------------- refresh capacitors
xcrefp    rop   rgp   cap_cmim  w=11.5u   l=11.5u    ; 200 fF, one third of an error left each cycle
xcrefn    ron   rgn   cap_cmim  w=11.5u   l=11.5u    ; as xcrefp

* ---------------------------------------------------------------- charge in hold
xsrvp     rop   p1    vcm   avss  sg13_hv_nmos  w=0.5u  l=0.45u   ; 200 fF in 20 ns needs only kohms
xtrvp     rop   p1b   vcm   avdd  sg13_hv_pmos  w=1u    l=0.40u   ; twice the NMOS, cancels its charge at 1.5 V
xsrvn     ron   p1    vcm   avss  sg13_hv_nmos  w=0.5u  l=0.45u
xtrvn     ron   p1b   vcm   avdd  sg13_hv_pmos  w=1u    l=0.40u
xsrbp     rgp   p1    vbn   avss  sg13_hv_nmos  w=0.6u  l=0.45u   ; twice the dummy width
xsrbn     rgn   p1    vbn   avss  sg13_hv_nmos  w=0.6u  l=0.45u
xdrbp     rgp   p1b   rgp   avss  sg13_hv_nmos  w=0.3u  l=0.45u   ; dummy, takes the charge xsrbp leaves
xdrbn     rgn   p1b   rgn   avss  sg13_hv_nmos  w=0.3u  l=0.45u

* ---------------------------------------------------------------- share in sampling
xssop     rop   p2    outp  avss  sg13_hv_nmos  w=0.5u  l=0.45u   ; outputs at reset, near vcm
xtsop     rop   p2b   outp  avdd  sg13_hv_pmos  w=1u    l=0.40u
xsson     ron   p2    outn  avss  sg13_hv_nmos  w=0.5u  l=0.45u
xtson     ron   p2b   outn  avdd  sg13_hv_pmos  w=1u    l=0.40u
xssgp     rgp   p2    cmfb  avss  sg13_hv_nmos  w=0.6u  l=0.45u
xssgn     rgn   p2    cmfb  avss  sg13_hv_nmos  w=0.6u  l=0.45u
xdsg      cmfb  p2b   cmfb  avss  sg13_hv_nmos  w=0.6u  l=0.45u   ; dummy for both, half of each lands here

.ends cmfb
