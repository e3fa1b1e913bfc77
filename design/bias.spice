* ---------------------------------------------------------------
* bias.spice  wide-swing cascode bias with sink replica
* ---------------------------------------------------------------
* Every nmos stack here takes its gates from iref alone, so no branch can
* rest at zero current once iref flows and no start-up circuit is needed.
* vbn comes from a 1:28 replica of one op-amp half (load, half tail,
* input device, sink and cascode), so the sinks balance the pmos currents
* with cmfb at vbn.

.subckt bias iref vbp vbpc vbn vbnc avdd avss

* ---------------------------------------------------------------- reference mirror
xmra   ra     iref   avss   avss   sg13_hv_nmos  w=10u    l=2u     ng=1   ; 20 uA, bottom of self-cascoded diode
xmrc   iref   iref   ra     avss   sg13_hv_nmos  w=2.5u   l=2u     ng=1   ; quarter width, holds xmra near saturation
xmpa   pa     iref   avss   avss   sg13_hv_nmos  w=15u    l=2u     ng=1   ; 30 uA to the vbp diode
xmpc   vbp    iref   pa     avss   sg13_hv_nmos  w=3.75u  l=2u     ng=1   ; as xmrc, 1.5x
xmca   ca     iref   avss   avss   sg13_hv_nmos  w=10u    l=2u     ng=1   ; 20 uA to the vbpc diode
xmcc   vbpc   iref   ca     avss   sg13_hv_nmos  w=2.5u   l=2u     ng=1   ; as xmrc

* ---------------------------------------------------------------- pmos gates
xdps   ps     vbp    avdd   avdd   sg13_hv_pmos  w=10u    l=1u     ng=1   ; bias unit, one finger of xpsp
xdpc   vbp    vbpc   ps     avdd   sg13_hv_pmos  w=10u    l=0.5u   ng=1   ; one finger of xpcp, gives xdps the load vsd
xdpd   vbpc   vbpc   avdd   avdd   sg13_hv_pmos  w=1.7u   l=1u     ng=1   ; sets load vsd near vdss + 0.12 V

* ---------------------------------------------------------------- nmos cascode gate
xncs   ns     vbp    avdd   avdd   sg13_hv_pmos  w=10u    l=1u     ng=1   ; 30 uA from the bias unit
xncc   vbnc   vbpc   ns     avdd   sg13_hv_pmos  w=10u    l=0.5u   ng=1   ; as xdpc
xncd   vbnc   vbnc   avss   avss   sg13_hv_nmos  w=2.7u   l=3u     ng=1   ; sets sink vds near vdss + 0.15 to 0.2 V

* ---------------------------------------------------------------- sink replica
xrls   rls    vbp    avdd   avdd   sg13_hv_pmos  w=10u    l=1u     ng=1   ; load, 1:28
xrlc   vbn    vbpc   rls    avdd   sg13_hv_pmos  w=10u    l=0.5u   ng=1   ; load cascode, 1:28
xrts   rtail  vbp    avdd   avdd   sg13_hv_pmos  w=9u     l=1u     ng=1   ; half tail, 1:28
xrin   rfold  vbnc   rtail  rtail  sg13_hv_pmos  w=30u    l=0.4u   ng=3   ; input copy, gate at vbnc near vcm so xrts sees the tail vsd
xrsk   rfold  vbn    avss   avss   sg13_hv_nmos  w=6u     l=1u     ng=1   ; both sink halves of one side, 1:28
xrnc   vbn    vbnc   rfold  avss   sg13_hv_nmos  w=30u    l=1.5u   ng=1   ; nmos cascode, 1:28, sets the sink vds as in the op-amp

.ends bias
