* ---------------------------------------------------------------
* next_stage.spice  next-stage sampling switch and 2 pF load
* ---------------------------------------------------------------
* The switch is complementary (p1n, p1nb), so the high side of the swing
* reaches the capacitor at ss_3v0_m40 as well.

xlnp     outp    p1n     loadp   0      sg13_hv_nmos  w=10u  l=0.45u  ng=2
xlpp     outp    p1nb    loadp   avdd   sg13_hv_pmos  w=22u  l=0.40u  ng=4
xlnn     outn    p1n     loadn   0      sg13_hv_nmos  w=10u  l=0.45u  ng=2
xlpn     outn    p1nb    loadn   avdd   sg13_hv_pmos  w=22u  l=0.40u  ng=4
xclp     loadp   0       cap_cmim  w=36.46u  l=36.46u
xcln     loadn   0       cap_cmim  w=36.46u  l=36.46u
