* ---------------------------------------------------------------
* cmfb.spice  switched-capacitor common-mode feedback
* ---------------------------------------------------------------
* Sense capacitors hold vcm - vbn between the output common mode and the
* cmfb gate. The refresh capacitors are charged to vcm - vbn in hold and
* shared with the sense capacitors in sampling, when the outputs sit at
* reset, so the hold load carries only the sense capacitors.
* Every switch is a small transmission gate. The refresh capacitors float
* between phases, so any channel charge left on them shifts the output
* common mode, and the PMOS half cancels most of the NMOS charge.

.subckt cmfb outp outn cmfb vcm vbn p1 p1b p2 p2b avdd avss

* ---------------------------------------------------------------- sense capacitors
xcsensep  outp  cmfb  cap_cmim  w=16.28u  l=16.28u   ; 400 fF, divider 0.7 against the sink gates
xcsensen  outn  cmfb  cap_cmim  w=16.28u  l=16.28u   ; as xcsensep

* ---------------------------------------------------------------- refresh capacitors
xcrefp    rop   rgp   cap_cmim  w=11.5u   l=11.5u    ; 200 fF, one third of an error left each cycle
xcrefn    ron   rgn   cap_cmim  w=11.5u   l=11.5u    ; as xcrefp

* ---------------------------------------------------------------- charge in hold
xsrvp     rop   p1    vcm   avss  sg13_hv_nmos  w=0.5u  l=0.45u   ; 200 fF in 20 ns needs only kohms
xtrvp     rop   p1b   vcm   avdd  sg13_hv_pmos  w=1u    l=0.40u   ; twice the NMOS width, charge cancel
xsrvn     ron   p1    vcm   avss  sg13_hv_nmos  w=0.5u  l=0.45u
xtrvn     ron   p1b   vcm   avdd  sg13_hv_pmos  w=1u    l=0.40u
xsrbp     rgp   p1    vbn   avss  sg13_hv_nmos  w=0.5u  l=0.45u
xtrbp     rgp   p1b   vbn   avdd  sg13_hv_pmos  w=1u    l=0.40u
xsrbn     rgn   p1    vbn   avss  sg13_hv_nmos  w=0.5u  l=0.45u
xtrbn     rgn   p1b   vbn   avdd  sg13_hv_pmos  w=1u    l=0.40u

* ---------------------------------------------------------------- share in sampling
xssop     rop   p2    outp  avss  sg13_hv_nmos  w=0.5u  l=0.45u   ; outputs at reset, near vcm
xtsop     rop   p2b   outp  avdd  sg13_hv_pmos  w=1u    l=0.40u
xsson     ron   p2    outn  avss  sg13_hv_nmos  w=0.5u  l=0.45u
xtson     ron   p2b   outn  avdd  sg13_hv_pmos  w=1u    l=0.40u
xssgp     rgp   p2    cmfb  avss  sg13_hv_nmos  w=0.5u  l=0.45u
xtsgp     rgp   p2b   cmfb  avdd  sg13_hv_pmos  w=1u    l=0.40u
xssgn     rgn   p2    cmfb  avss  sg13_hv_nmos  w=0.5u  l=0.45u
xtsgn     rgn   p2b   cmfb  avdd  sg13_hv_pmos  w=1u    l=0.40u

.ends cmfb
