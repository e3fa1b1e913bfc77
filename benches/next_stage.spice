* ---------------------------------------------------------------
* next_stage.spice  next-stage sampling switch and 2 pF load
* ---------------------------------------------------------------
* The switch is complementary (p1n, p1nb), so the high side of the swing
* reaches the capacitor at ss_3v0_m40 as well. It is sized to carry a
* 2 V step onto 2 pF within the hold phase at ss_3v0_85 and no larger,
* because its channel charge kicks the output at the sampling edge.

xlnp     outp    p1n     loadp   0      sg13_hv_nmos  w=6u   l=0.45u
xlpp     outp    p1nb    loadp   avdd   sg13_hv_pmos  w=14u  l=0.40u
xlnn     outn    p1n     loadn   0      sg13_hv_nmos  w=6u   l=0.45u
xlpn     outn    p1nb    loadn   avdd   sg13_hv_pmos  w=14u  l=0.40u
xclp     loadp   0       cap_cmim  w=36.46u  l=36.46u
xcln     loadn   0       cap_cmim  w=36.46u  l=36.46u

* The next stage holds its capacitors while p1n is low. These noiseless
* ties only give them a DC level for the operating point.
rkeepp   loadp   vcm     1g  noisy=0
rkeepn   loadn   vcm     1g  noisy=0
