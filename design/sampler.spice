* ---------------------------------------------------------------
* sampler.spice  bottom-plate sampling network, Cs Cf S1 to S5
* ---------------------------------------------------------------
* Each capacitor is eight 500 fF cap_cmim units (w = 15.76 um, l = 21.0 um) so that
* the four can be drawn as one common-centroid array. PLUS (top plate)
* always faces the summing node, so the bottom-plate parasitic hangs on a
* driven node.

.subckt sampler inp inn sump sumn outp outn csp csn vcm p1 p1b p2 p2b p2e p2eb avdd avss

* ---------------------------------------------------------------- S1 input switches
* PMOS:NMOS = 2.25 from benches/ron.sp, the flattest even part of R over
* 1.0 to 2.0 V at both ss corners
xs1np   inp   p2    csp   avss  sg13_hv_nmos  w=40u  l=0.45u  ng=8   ; 59 ohm mid-swing at tt, 108 at ss_3v0_85
xs1pp   inp   p2b   csp   avdd  sg13_hv_pmos  w=90u  l=0.40u  ng=18  ; ratio 2.25, dR x Cs 20 ohm pF
xs1nn   inn   p2    csn   avss  sg13_hv_nmos  w=40u  l=0.45u  ng=8   ; as xs1np
xs1pn   inn   p2b   csn   avdd  sg13_hv_pmos  w=90u  l=0.40u  ng=18  ; as xs1pp

* ---------------------------------------------------------------- S2 offset-storing switches
* Opens first (p2e), so its charge is signal independent and common mode.
xs2np   outp  p2e   sumn  avss  sg13_hv_nmos  w=50u  l=0.45u  ng=10  ; 114 ohm at ss_3v0_85, budget 150
xs2pp   outp  p2eb  sumn  avdd  sg13_hv_pmos  w=30u  l=0.40u  ng=6   ; cancels part of the NMOS charge
xs2nn   outn  p2e   sump  avss  sg13_hv_nmos  w=50u  l=0.45u  ng=10  ; as xs2np
xs2pn   outn  p2eb  sump  avdd  sg13_hv_pmos  w=30u  l=0.40u  ng=6   ; as xs2pp

* ---------------------------------------------------------------- S3 feedback plate reset
xs3p    cfp   p2    vcm   avss  sg13_hv_nmos  w=20u  l=0.45u  ng=4   ; 1.5 V node, 150 ohm at tt, tau 0.6 ns with Cf
xs3n    cfn   p2    vcm   avss  sg13_hv_nmos  w=20u  l=0.45u  ng=4   ; as xs3p

* ---------------------------------------------------------------- S4 feedback close
* In the hold loop with Cf, so kept near 60 ohm to hold its pole near 1 GHz
xs4np   cfp   p1    outp  avss  sg13_hv_nmos  w=50u  l=0.45u  ng=10  ; swings 1.0 to 2.0 V
xs4pp   cfp   p1b   outp  avdd  sg13_hv_pmos  w=110u l=0.40u  ng=22  ; same ratio as S1
xs4nn   cfn   p1    outn  avss  sg13_hv_nmos  w=50u  l=0.45u  ng=10  ; as xs4np
xs4pn   cfn   p1b   outn  avdd  sg13_hv_pmos  w=110u l=0.40u  ng=22  ; as xs4pp

* ---------------------------------------------------------------- S5 input plate short
xs5n    csp   p1    csn   avss  sg13_hv_nmos  w=30u  l=0.45u  ng=6   ; vx sits near vcm
xs5p    csp   p1b   csn   avdd  sg13_hv_pmos  w=60u  l=0.40u  ng=12  ; pole with Cs/2 above 1 GHz

* ---------------------------------------------------------------- Cs, positive side
xcsp1   sumn  csp   cap_cmim  w=15.76u  l=21.0u
xcsp2   sumn  csp   cap_cmim  w=15.76u  l=21.0u
xcsp3   sumn  csp   cap_cmim  w=15.76u  l=21.0u
xcsp4   sumn  csp   cap_cmim  w=15.76u  l=21.0u
xcsp5   sumn  csp   cap_cmim  w=15.76u  l=21.0u
xcsp6   sumn  csp   cap_cmim  w=15.76u  l=21.0u
xcsp7   sumn  csp   cap_cmim  w=15.76u  l=21.0u
xcsp8   sumn  csp   cap_cmim  w=15.76u  l=21.0u

* ---------------------------------------------------------------- Cs, negative side
xcsn1   sump  csn   cap_cmim  w=15.76u  l=21.0u
xcsn2   sump  csn   cap_cmim  w=15.76u  l=21.0u
xcsn3   sump  csn   cap_cmim  w=15.76u  l=21.0u
xcsn4   sump  csn   cap_cmim  w=15.76u  l=21.0u
xcsn5   sump  csn   cap_cmim  w=15.76u  l=21.0u
xcsn6   sump  csn   cap_cmim  w=15.76u  l=21.0u
xcsn7   sump  csn   cap_cmim  w=15.76u  l=21.0u
xcsn8   sump  csn   cap_cmim  w=15.76u  l=21.0u

* ---------------------------------------------------------------- Cf, positive side
xcfp1   sumn  cfp   cap_cmim  w=15.76u  l=21.0u
xcfp2   sumn  cfp   cap_cmim  w=15.76u  l=21.0u
xcfp3   sumn  cfp   cap_cmim  w=15.76u  l=21.0u
xcfp4   sumn  cfp   cap_cmim  w=15.76u  l=21.0u
xcfp5   sumn  cfp   cap_cmim  w=15.76u  l=21.0u
xcfp6   sumn  cfp   cap_cmim  w=15.76u  l=21.0u
xcfp7   sumn  cfp   cap_cmim  w=15.76u  l=21.0u
xcfp8   sumn  cfp   cap_cmim  w=15.76u  l=21.0u

* ---------------------------------------------------------------- Cf, negative side
xcfn1   sump  cfn   cap_cmim  w=15.76u  l=21.0u
xcfn2   sump  cfn   cap_cmim  w=15.76u  l=21.0u
xcfn3   sump  cfn   cap_cmim  w=15.76u  l=21.0u
xcfn4   sump  cfn   cap_cmim  w=15.76u  l=21.0u
xcfn5   sump  cfn   cap_cmim  w=15.76u  l=21.0u
xcfn6   sump  cfn   cap_cmim  w=15.76u  l=21.0u
xcfn7   sump  cfn   cap_cmim  w=15.76u  l=21.0u
xcfn8   sump  cfn   cap_cmim  w=15.76u  l=21.0u

.ends sampler
